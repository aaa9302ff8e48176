# =====================================================================
# test_model.py   Measurements of the model bench
# =====================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from scrampkey import stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8


# ---------------------------------------------------------------------
# Extracted wire loads
# ---------------------------------------------------------------------

def loads(text=None):
    text = text or (CASES / "model_loads.spice").read_text()
    return model.coupling.capacitors(text.lower())


def test_wire_capacitance_sums_both_ends_inside_core_only():
    pairs = loads()
    assert model.wire_capacitance(pairs, "wl15") == pytest.approx(7.0e-15)
    assert model.wire_capacitance(pairs, "BL14") == pytest.approx(2.0e-15)
    assert model.wire_capacitance(pairs, "blb14") == pytest.approx(1.0e-15)


def test_wire_capacitance_missing_net_fails():
    with pytest.raises(model.ModelError):
        model.wire_capacitance(loads(), "wl3")


def test_wire_capacitance_garbled_value_fails():
    text = (CASES / "model_loads.spice").read_text().replace("5.0e-15", "5.0e-15x")
    with pytest.raises(model.netlist.NetlistError):
        loads(text)


def test_nominal_coupling_reads_each_node_and_fails_without_one():
    pairs = loads()
    assert model.nominal_coupling(pairs, "q") == pytest.approx(0.25e-15)
    assert model.nominal_coupling(pairs, "qb") == pytest.approx(0.5e-15)
    del pairs[("vdda", "xc15_14_qb")]
    with pytest.raises(model.ModelError):
        model.nominal_coupling(pairs, "qb")


# ---------------------------------------------------------------------
# Read path figures
# ---------------------------------------------------------------------

def edge(time, at, rising=True, width=0.1e-9):
    level = np.clip((time - at) / width + 0.5, 0.0, 1.0) * SUPPLY
    return level if rising else SUPPLY - level


def read_path_table(current=50e-6, slope=1e9, swap=False):
    time = np.linspace(0.0, 16e-9, 16001)
    columns = {
        "v(wlclk)": edge(time, 5.0e-9),
        "v(wl15)": edge(time, 5.8e-9),
        "v(sae)": edge(time, 7.5e-9),
    }
    for sense, _, _, stored in model.PAIRS:
        falling = np.clip(SUPPLY - slope * np.clip(time - 5.8e-9, 0.0, None), 0.0, SUPPLY)
        flat = np.full_like(time, SUPPLY)
        dl, dlb = (falling, flat) if stored == 0 else (flat, falling)
        if swap:
            dl, dlb = dlb, dl
        decided = edge(time, 7.7e-9 if stored == 0 else 7.8e-9, rising=False)
        outa, outb = (flat, decided) if stored == 0 else (decided, flat)
        output = edge(time, 8.0e-9 if stored == 0 else 8.3e-9, rising=bool(stored))
        columns.update({f"v(dl{sense})": dl, f"v(dlb{sense})": dlb, f"v(xsa{sense}.outa)": outa,
                        f"v(xsa{sense}.outb)": outb, f"v(q{sense})": output,
                        f"i(vbl{sense})": np.full_like(time, current)})
    vectors = list(columns)
    return np.column_stack([time] + [columns[name] for name in vectors]), vectors


def test_read_path_figures_known_answer():
    table, vectors = read_path_table()
    blocks, pairs = model.read_path_figures(table, vectors, SUPPLY)
    assert blocks["t_wl_ns"] == pytest.approx(0.8, abs=0.01)
    assert blocks["t_sae_ns"] == pytest.approx(2.5, abs=0.01)
    low, high = pairs
    assert low["i_read_ua"] == pytest.approx(50.0, rel=0.01)
    assert low["c_bl_ff"] == pytest.approx(50.0, rel=0.02)
    assert low["t_sense_ns"] == pytest.approx(0.2, abs=0.01)
    assert low["t_latch_ns"] == pytest.approx(0.3, abs=0.01)
    assert high["t_sense_ns"] == pytest.approx(0.3, abs=0.01)
    assert high["t_latch_ns"] == pytest.approx(0.5, abs=0.01)
    assert high["t_path_ns"] == pytest.approx(3.3, abs=0.01)


def test_read_path_figures_capacitance_follows_slope():
    table, vectors = read_path_table(current=50e-6, slope=0.5e9)
    _, pairs = model.read_path_figures(table, vectors, SUPPLY)
    assert pairs[0]["c_bl_ff"] == pytest.approx(100.0, rel=0.02)


def test_read_path_figures_swapped_data_lines_fail():
    table, vectors = read_path_table(swap=True)
    with pytest.raises((model.ModelError, model.waveform.WaveformError)):
        model.read_path_figures(table, vectors, SUPPLY)


# ---------------------------------------------------------------------
# Far-cell access
# ---------------------------------------------------------------------

def far_run(fall_ns, rise_ns, flip_read=None):
    reads = [read for read in stimulus.far_sequence().reads if read.time < model.FAR_STOP_NS * 1e-9]
    time = np.linspace(0.0, model.FAR_STOP_NS * 1e-9, 44001)
    q7 = np.zeros_like(time)
    for index, read in enumerate(reads):
        bit = (read.expected >> 7) & 1
        if index == flip_read:
            bit = 1 - bit
        delay = (rise_ns if bit else fall_ns) * 1e-9
        q7[time >= read.clock + delay] = bit * SUPPLY
    return time, {"v(q7)": q7}


def test_far_access_takes_the_worse_direction_in_both_orders():
    access = model.far_access(*far_run(3.0, 4.0), SUPPLY)
    assert access == pytest.approx(4.0, abs=0.02)
    access = model.far_access(*far_run(4.0, 3.0), SUPPLY)
    assert access == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("read", [0, 1, 2])
def test_far_access_with_a_wrong_read_fails(read):
    with pytest.raises(model.ModelError):
        model.far_access(*far_run(3.0, 3.0, flip_read=read), SUPPLY)


def test_far_access_without_moving_reads_fails():
    time, data = far_run(3.0, 3.0)
    data["v(q7)"][:] = 0.0
    with pytest.raises(model.ModelError):
        model.far_access(time, data, SUPPLY)


def test_far_ramp_known_answer_and_missing_vdda():
    time = np.linspace(0.0, 400e-9, 4001)
    vdda = np.clip((time - 30e-9) / 100e-9, 0.0, 1.0) * SUPPLY
    assert model.far_ramp_ns(time, {"v(xdut.vdda)": vdda}, SUPPLY) == pytest.approx(80.0, abs=0.2)
    with pytest.raises(model.ModelError):
        model.far_ramp_ns(time, {"v(vdda)": vdda}, SUPPLY)
