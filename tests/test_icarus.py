# =====================================================================
# test_icarus.py   Icarus runs and testbench summary lines
# =====================================================================

import importlib.util
from pathlib import Path

import pytest

from scrampkey import icarus

BENCHES = Path(__file__).parents[1] / "benches"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq_reset = load_bench("seq_reset")

KEYS = ("seed", "checks", "failures")

# ---------------------------------------------------------------------
# Summary line
# ---------------------------------------------------------------------


def test_summary_known_answer():
    text = ("seq_tb: FAIL something\n"
            "seq_tb summary: seed = 3 checks = 182 failures = 12\n"
            "seq_tb.sv:187: $finish called at 14980000 (1ps)\n")
    assert icarus.summary(text, "seq_tb", KEYS) == {"seed": 3, "checks": 182, "failures": 12}


def test_summary_negative_value():
    values = icarus.summary("seq_tb summary: seed = -4 checks = 1 failures = 0", "seq_tb", KEYS)
    assert values["seed"] == -4


def test_summary_other_prefix_ignored():
    text = "reset_tb summary: done = 1\nseq_tb summary: seed = 1 checks = 5 failures = 0\n"
    assert icarus.summary(text, "seq_tb", KEYS)["checks"] == 5


@pytest.mark.parametrize("text", [
    "",
    "seq_tb: FAIL first readout\n",
    "seq_tb summary: seed = 1 checks = 5 failures = 0\nseq_tb summary: seed = 1 checks = 5 failures = 0\n",
    "seq_tb summary: seed = 1 checks = many failures = 0\n",
    "seq_tb summary: seed = 1 checks = 5 failures = 0.5\n",
    "seq_tb summary: seed = 1 checks = 5 failures = 0 trailing\n",
    "seq_tb summary: seed = 1 checks = 5\n",
    "seq_tb summary: seed = 1 checks = 5 failures = 0 checks = 6\n",
    "seq_tb summary: seed = 1 checks = 5 failures = x\n",
])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(icarus.IcarusError):
        icarus.summary(text, "seq_tb", KEYS)


# ---------------------------------------------------------------------
# Reset figures
# ---------------------------------------------------------------------


def test_reset_figures_known_answer():
    values = seq_reset.figures("reset_tb summary: done = 1 samples = 497 unknown_outputs = 2\n")
    assert values["unknown_outputs"] == 2


@pytest.mark.parametrize("text", [
    "reset_tb summary: done = 0 samples = 497 unknown_outputs = 0\n",
    "reset_tb summary: done = 1 samples = 0 unknown_outputs = 0\n",
    "reset_tb summary: done = 1 samples = 497 unknown_outputs = 20\n",
    "reset_tb summary: done = 1 samples = 497 unknown_outputs = -1\n",
    "reset_tb summary: done = 1 samples = 497\n",
])
def test_reset_figures_implausible_fails(text):
    with pytest.raises(icarus.IcarusError):
        seq_reset.figures(text)


# ---------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------


def test_run_passes_parameter(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top;\n  parameter int SEED = 1;\n"
                      "  initial $display(\"top summary: seed = %0d\", SEED);\nendmodule\n")
    text = icarus.run([source], "top", tmp_path / "run", "top", parameters={"SEED": 7})
    assert icarus.summary(text, "top", ("seed",)) == {"seed": 7}


def test_run_compile_error_fails(tmp_path):
    source = tmp_path / "top.sv"
    source.write_text("module top;\n  initial $display(\"x\")\nendmodule\n")
    with pytest.raises(icarus.IcarusError, match="compilation"):
        icarus.run([source], "top", tmp_path / "run", "top")


def test_run_missing_source_fails(tmp_path):
    with pytest.raises(icarus.IcarusError, match="missing"):
        icarus.run([tmp_path / "absent.sv"], "top", tmp_path / "run", "top")
