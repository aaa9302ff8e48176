# =====================================================================
# icarus.py   Icarus runs and testbench summary lines
# =====================================================================
"""Compile and run a SystemVerilog testbench in Icarus and read its summary.

A testbench ends with one line ``NAME summary: key = value ...`` of
integers, printed once every check has run.
"""

import re
import subprocess
from pathlib import Path

RUN_TIMEOUT_S = 600

_PAIR = re.compile(r"(\w+) = (-?\d+)")


class IcarusError(RuntimeError):
    """A testbench that did not compile, did not run or printed no summary."""


def run(sources, top, folder, name, parameters=None):
    """Compile `sources` with `top` as the root, run it, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    for source in sources:
        if not Path(source).is_file():
            raise IcarusError(f"missing source {source}")

    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    command += [str(source) for source in sources]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise IcarusError(f"iverilog not found: {error}") from error
    log.write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise IcarusError(f"compilation of {name} failed, see {log}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, cwd=folder, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise IcarusError(f"vvp not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise IcarusError(f"simulation of {name} ran past {RUN_TIMEOUT_S} s") from error
    with log.open("a") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise IcarusError(f"simulation of {name} exited with {ran.returncode}, see {log}")
    return ran.stdout


def summary(text, prefix, keys):
    """The integer values of the single summary line of testbench `prefix`."""
    head = f"{prefix} summary:"
    lines = [line.strip() for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise IcarusError(f"{len(lines)} summary lines from {prefix}, one expected")
    body = lines[0][len(head):].strip()
    pairs = _PAIR.findall(body)
    if " ".join(f"{key} = {value}" for key, value in pairs) != body:
        raise IcarusError(f"summary line not understood: {lines[0]}")
    values = {key: int(value) for key, value in pairs}
    if len(values) != len(pairs):
        raise IcarusError(f"summary line repeats a key: {lines[0]}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise IcarusError(f"summary line lacks {', '.join(missing)}: {lines[0]}")
    return values
