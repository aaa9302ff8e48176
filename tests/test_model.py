# =====================================================================
# test_model.py   Measurements of the model bench
# =====================================================================

import math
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
# Control timing
# ---------------------------------------------------------------------

def edge(time, at, rising=True, width=0.1e-9):
    level = np.clip((time - at) / width + 0.5, 0.0, 1.0) * SUPPLY
    return level if rising else SUPPLY - level


def control_table(sae_at=7.5e-9):
    time = np.linspace(0.0, 13e-9, 13001)
    columns = [edge(time, 5.0e-9), edge(time, 5.8e-9), edge(time, sae_at, width=0.25e-9)]
    return np.column_stack([time] + columns), ["v(wlclk)", "v(wl15)", "v(sae)"]


def test_control_figures_known_answer():
    table, vectors = control_table()
    figures = model.control_figures(table, vectors, SUPPLY)
    assert figures["t_wl_ns"] == pytest.approx(0.8, abs=0.005)
    assert figures["t_sae_ns"] == pytest.approx(2.5, abs=0.005)
    assert figures["sae_rise_ns"] == pytest.approx(0.2, abs=0.005)


def test_control_figures_without_sae_fail():
    table, vectors = control_table()
    table[:, 3] = 0.0
    with pytest.raises(model.waveform.WaveformError):
        model.control_figures(table, vectors, SUPPLY)


# ---------------------------------------------------------------------
# Read current and bitline capacitance
# ---------------------------------------------------------------------

def cell_log(current0=90e-6, current1=88e-6, q0=0.12, q1=1.8):
    return (f"iread0 = {current0:e}\nq0 = {q0:e}\nqb0 = 1.8\n"
            f"iread1 = {current1:e}\nq1 = {q1:e}\nqb1 = 0.11\n")


def test_read_currents_known_answer():
    currents = model.read_currents(cell_log(), SUPPLY)
    assert currents[0] == pytest.approx(90.0)
    assert currents[1] == pytest.approx(88.0)


@pytest.mark.parametrize("text", [
    cell_log(q0=1.2),
    cell_log(q1=0.3),
    cell_log(current1=-5e-6),
    cell_log().replace("iread1", "ireadx"),
    cell_log().replace("9.000000e-05", "9.0e-05x"),
])
def test_read_currents_lost_state_or_garbled_log_fails(text):
    with pytest.raises(model.ModelError):
        model.read_currents(text, SUPPLY)


def test_bitline_capacitances_known_answer_and_bad_value():
    values = model.bitline_capacitances("cbl0 = 3.1e-14\ncbl1 = 3.2e-14\n")
    assert values == {0: pytest.approx(31.0), 1: pytest.approx(32.0)}
    with pytest.raises(model.ModelError):
        model.bitline_capacitances("cbl0 = 3.1e-14\ncbl1 = -3.2e-14\n")
    with pytest.raises(model.ModelError):
        model.bitline_capacitances("cbl0 = 3.1e-14\n")


# ---------------------------------------------------------------------
# Sense amplifier at forced splits
# ---------------------------------------------------------------------

def sense_table():
    time = np.linspace(0.0, 5e-9, 5001)
    columns = {"v(sae)": edge(time, 1.0e-9)}
    # stored 0: decisions 0.30 and 0.20 ns after SAE, Q 0.25 ns later
    # stored 1: decisions 0.32 and 0.22 ns after SAE, Q 0.15 ns later
    for stored, falling, latch, times in ((0, "outb", 0.25e-9, (0.30e-9, 0.20e-9)),
                                          (1, "outa", 0.15e-9, (0.32e-9, 0.22e-9))):
        for index, delay in enumerate(times):
            name = f"{stored}_{index}"
            columns[f"v(xsa{name}.{falling})"] = edge(time, 1.0e-9 + delay, rising=False)
            columns[f"v(q{name})"] = edge(time, 1.0e-9 + delay + latch, rising=bool(stored))
    vectors = list(columns)
    return np.column_stack([time] + [columns[name] for name in vectors]), vectors


def test_sense_times_known_answer():
    table, vectors = sense_table()
    times = model.sense_times(table, vectors, SUPPLY)
    assert times[0]["decide_ns"] == pytest.approx([0.30, 0.20], abs=0.002)
    assert times[1]["decide_ns"] == pytest.approx([0.32, 0.22], abs=0.002)
    assert times[0]["t_latch_ns"] == pytest.approx(0.25, abs=0.002)
    assert times[1]["t_latch_ns"] == pytest.approx(0.15, abs=0.002)


def test_sense_times_output_that_never_moves_fails():
    table, vectors = sense_table()
    table[:, 1 + vectors.index("v(q1_0)")] = 0.0
    with pytest.raises(model.waveform.WaveformError):
        model.sense_times(table, vectors, SUPPLY)


def regeneration(split_mv, tau=0.05, t_0=0.2, swing=1800.0):
    return tau * math.log(swing / split_mv) + t_0


def test_regeneration_fit_known_answer_in_both_orders():
    points = [(100.0, regeneration(100.0)), (1800.0, regeneration(1800.0))]
    for ordered in (points, points[::-1]):
        tau, t_0 = model.regeneration_fit(ordered, 1800.0)
        assert tau == pytest.approx(0.05, rel=1e-9)
        assert t_0 == pytest.approx(0.2, rel=1e-9)


def test_regeneration_fit_predicts_a_third_split():
    points = [(50.0, regeneration(50.0, tau=0.03, t_0=0.1)), (400.0, regeneration(400.0, tau=0.03, t_0=0.1))]
    tau, t_0 = model.regeneration_fit(points, 1800.0)
    assert tau * math.log(1800.0 / 100.0) + t_0 == pytest.approx(regeneration(100.0, tau=0.03, t_0=0.1))


@pytest.mark.parametrize("points", [
    [(100.0, 0.20), (1800.0, 0.30)],
    [(100.0, 0.30), (100.0, 0.20)],
    [(0.0, 0.30), (1800.0, 0.20)],
    [(100.0, float("nan")), (1800.0, 0.20)],
    [(100.0, "0.3"), (1800.0, 0.20)],
    [(100.0, 0.30)],
])
def test_regeneration_fit_wrong_sign_or_garbled_points_fail(points):
    with pytest.raises(model.ModelError):
        model.regeneration_fit(points, 1800.0)


# ---------------------------------------------------------------------
# Sense amplifier offset
# ---------------------------------------------------------------------

def test_offset_spread_known_answer():
    offsets = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    mean, sigma = model.offset_spread(offsets - 0.25, offsets + 0.25, 64.0)
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(np.std(offsets, ddof=1))


@pytest.mark.parametrize("low, high", [
    ([-64.0, 1.0, 2.0], [-63.5, 1.5, 2.5]),
    ([1.0, 2.0, 63.5], [1.5, 2.5, 64.0]),
    ([1.0, 1.0, 1.0], [1.5, 1.5, 1.5]),
    ([1.0, 2.0, 3.0], [1.5, 1.5, 3.5]),
    ([1.0, float("nan"), 3.0], [1.5, 2.5, 3.5]),
    ([1.0], [1.5]),
])
def test_offset_spread_pinned_uniform_or_garbled_fails(low, high):
    with pytest.raises(model.ModelError):
        model.offset_spread(low, high, 64.0)


# ---------------------------------------------------------------------
# Read prediction
# ---------------------------------------------------------------------

def test_split_over_sigma_known_answer_and_bad_input():
    assert model.split_over_sigma(100.0, 14.0) == pytest.approx(7.142857, rel=1e-6)
    assert model.split_over_sigma(-20.0, 10.0) == pytest.approx(-2.0)
    for split, sigma in ((100.0, 0.0), (100.0, -8.0), (float("nan"), 8.0), ("100", 8.0)):
        with pytest.raises(model.ModelError):
            model.split_over_sigma(split, sigma)


def run_result(access_ps, split_uv, unknown=0, timed=31):
    return {"reads": 32, "wrong": 0, "unknown": unknown, "timed": timed, "violations": 0, "ones": 130,
            "access_ps": access_ps, "split_uv": split_uv}


def test_model_figures_take_the_worse_polarity_in_both_orders():
    slow, fast = run_result(3400, 900000), run_result(3100, 1200000)
    for results in ({0: slow, 1: fast}, {0: fast, 1: slow}):
        figures = model.model_figures(results, 10.0)
        assert figures["access_ns"] == pytest.approx(3.4)
        assert figures["split_mv"] == pytest.approx(900.0)
        assert figures["split_sigma"] == pytest.approx(90.0)


def test_model_figures_unknown_reads_give_no_access():
    figures = model.model_figures({0: run_result(0, 30000, unknown=32, timed=0), 1: run_result(3100, 90000)}, 10.0)
    assert figures["access_ns"] is None
    assert figures["unknown"] == 32
    assert figures["split_sigma"] == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        model.model_figures({}, 10.0)


MODEL_PARAMETERS = {"VDD_MV": "1800", "T_WL_NS": "0.8", "T_SAE_NS": "2.5", "I_READ_UA": "100",
                    "C_BL_FF": "50", "TAU_NS": "0.05", "T_0_NS": "0.2", "V_SWING_MV": "1800",
                    "T_LATCH_NS": "0.3", "SIGMA_SA_MV": "10", "K_SIGMA": "5"}


def test_model_predicts_split_and_access(tmp_path):
    # 100 uA over 1.7 ns into 50 fF is 3.4 V, so the split is clamped at VDD
    result = model.run_model(tmp_path, MODEL_PARAMETERS)
    assert result["split_uv"] == 1800000
    assert result["access_ps"] == 3000
    assert result["unknown"] == 0

    # 100 uA over 0.4 ns into 50 fF is 800 mV
    result = model.run_model(tmp_path, dict(MODEL_PARAMETERS, T_SAE_NS="1.2"))
    assert result["split_uv"] == 800000
    assert result["access_ps"] == round(1000 * (1.2 + 0.05 * math.log(1800 / 800) + 0.2 + 0.3))


def test_model_reads_unknown_under_k_sigma(tmp_path):
    # 100 uA over 0.02 ns into 50 fF is 40 mV, under 5 x 10 mV
    result = model.run_model(tmp_path, dict(MODEL_PARAMETERS, T_SAE_NS="0.82"))
    assert result["split_uv"] == 40000
    assert result["unknown"] == result["reads"] == 32
    assert result["timed"] == 0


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


def test_model_flags_a_first_read_before_done(tmp_path):
    # the testbench's first three WLCLK rises come 642, 662 and 682 ns after EN
    assert model.run_model(tmp_path, dict(MODEL_PARAMETERS, T_DONE_NS="600"))["violations"] == 0
    result = model.run_model(tmp_path, dict(MODEL_PARAMETERS, T_DONE_NS="700"))
    assert result["violations"] == 3
    assert result["unknown"] == 3
