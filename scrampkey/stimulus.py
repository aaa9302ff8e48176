# =====================================================================
# stimulus.py   Pin sequences for the whole-macro testbenches
# =====================================================================
"""Cycle-level sequences for the macro pins and the reads they expect.

A cycle is 20 ns. A, WE and D change only at the start of a cycle,
while WLCLK is low, and WLCLK is high from 2 ns to 12 ns into it, so
every input has 2 ns of setup before the WLCLK rise and 8 ns of hold
after its fall. Q is sampled 1 ns before the end of a read cycle.
"""

from dataclasses import dataclass, field

CYCLE = 20e-9
CLOCK_RISE = 2e-9
CLOCK_HIGH = 10e-9
EDGE = 200e-12
SAMPLE = 19e-9
ENABLE_START = 20e-9
WAIT_CYCLES = 32
OFF_TIME = 200e-9

# Testbenches other than the paced readout wait 16 cycles (320 ns) for
# the array supply rather than the sequencer's 32, because the idle wait
# costs simulation time in every run. The bitline precharge runs at full
# strength from DONE, which the ramp bench puts at 259 ns at worst
# (ss_hot, extracted core), after t_ready at every corner.
READY_CYCLES = 16
ROWS = 16
ADDRESSES = 32
BITS = 8


@dataclass(frozen=True)
class Read:
    time: float          # sample instant of Q
    clock: float         # WLCLK rise, 50 %
    address: int
    expected: int | None
    tag: str


@dataclass(frozen=True)
class Write:
    clock: float
    address: int
    word: int | None     # None: D is set by the deck from the cell states (reenable)
    tag: str


def checkerboard_word(address):
    """Word that puts a physical checkerboard in the array (bit i is column 2i + A0)."""
    row, half = address >> 1, address & 1
    return 0xFF if (row + half) % 2 else 0x00


def unique_word(address):
    """A different word at every address, with a different sequence on every data bit."""
    return (address * 73 + 0x5A) & 0xFF


@dataclass
class Sequence:
    """Pin events of one testbench run, built cycle by cycle."""
    enable: list = field(default_factory=lambda: [(0.0, 0)])
    cycles: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    enable_edges: list = field(default_factory=list)
    time: float = 0.0
    cycle: float = CYCLE
    clock_high: float = CLOCK_HIGH

    def enable_on(self, at=None, wait_cycles=READY_CYCLES):
        at = self.time if at is None else at
        self.enable.append((at, 1))
        self.enable_edges.append(("rise", at))
        self.time = at + wait_cycles * self.cycle

    def enable_off(self, off_time=OFF_TIME):
        self.enable.append((self.time, 0))
        self.enable_edges.append(("fall", self.time))
        self.time += off_time

    def idle(self, cycles=1):
        self.time += cycles * self.cycle

    def write(self, address, word, tag=""):
        self._check(address, word)
        clock = self.time + CLOCK_RISE
        self.cycles.append((self.time, address, 1, word))
        self.writes.append(Write(clock, address, word, tag))
        self.time += self.cycle

    def read(self, address, expected=None, tag=""):
        self._check(address, expected)
        clock = self.time + CLOCK_RISE
        self.cycles.append((self.time, address, 0, None))
        self.reads.append(Read(self.time + self.cycle - (CYCLE - SAMPLE), clock, address, expected, tag))
        self.time += self.cycle

    @staticmethod
    def _check(address, word):
        if not 0 <= address < ADDRESSES:
            raise ValueError(f"address {address} out of range")
        if word is not None and not 0 <= word < 1 << BITS:
            raise ValueError(f"word {word} out of range")

    @property
    def first_clock(self):
        """WLCLK rise of the first access, read or write."""
        clocks = [access.clock for access in self.reads + self.writes]
        if not clocks:
            raise ValueError("the sequence has no access")
        return min(clocks)

    def waveforms(self):
        """Piecewise-linear points (time, level 0 or 1) of every input pin."""
        pins = {name: [(0.0, 0)] for name in
                ["WLCLK", "WE"] + [f"A{bit}" for bit in range(5)] + [f"D{bit}" for bit in range(BITS)]}
        pins["EN"] = list(self.enable)
        for start, address, write, word in self.cycles:
            levels = {"WE": write}
            levels.update({f"A{bit}": (address >> bit) & 1 for bit in range(5)})
            if word is not None:
                levels.update({f"D{bit}": (word >> bit) & 1 for bit in range(BITS)})
            for name, level in levels.items():
                pins[name].append((start, level))
            pins["WLCLK"].append((start + CLOCK_RISE, 1))
            pins["WLCLK"].append((start + CLOCK_RISE + self.clock_high, 0))
        return {name: _edges(points) for name, points in pins.items()}


def _edges(points):
    """Turn level changes into PWL corners with EDGE-long transitions, 50 % at the event."""
    corners = [(0.0, points[0][1])]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        begin = time - EDGE / 2
        if begin <= corners[-1][0]:
            raise ValueError(f"events too close at {time:.4g} s")
        corners += [(begin, level), (time + EDGE / 2, new)]
        level = new
    return corners


def pwl_source(name, node, corners, high="{vdd}"):
    """One ngspice PWL voltage source line, wrapped at about 90 characters."""
    return wrapped_pwl(f"V{name} {node} 0", [f"{time * 1e9:.3f}n {high if level else '0'}" for time, level in corners])


def wrapped_pwl(head, items):
    """A PWL source `head` with its time-value `items`, wrapped at about 90 characters."""
    lines = [f"{head} pwl("]
    for item in items:
        if len(lines[-1]) + len(item) > 88:
            lines.append("+")
        lines[-1] += (" " if not lines[-1].endswith("(") else "") + item
    lines[-1] += ")"
    return "\n".join(lines)


# ---------------------------------------------------------------------
# Testbench sequences
# ---------------------------------------------------------------------

def macro_sequence():
    """Power-up, checkerboard write and read, then an address-unique write and read."""
    sequence = Sequence()
    sequence.enable_on(ENABLE_START)
    for address in range(ADDRESSES):
        sequence.write(address, checkerboard_word(address), "checkerboard")
    for address in range(ADDRESSES):
        sequence.read(address, checkerboard_word(address), "checkerboard")
    for address in range(ADDRESSES):
        sequence.write(address, unique_word(address), "unique")
    for address in range(ADDRESSES):
        sequence.read(address, unique_word(address), "unique")
    return sequence


FAR_EVEN = 30   # row 15, even columns: bit 7 is column 14
FAR_ODD = 31    # row 15, odd columns: bit 7 is column 15


def far_sequence():
    """Far cells of both mux halves write and read both values, opposite data on one DL pair."""
    sequence = Sequence()
    sequence.enable_on(ENABLE_START)
    for even, odd in ((0xFF, 0x00), (0x00, 0xFF)):
        sequence.write(FAR_EVEN, even, "far")
        sequence.write(FAR_ODD, odd, "far")
        sequence.read(FAR_EVEN, even, "far")
        sequence.read(FAR_ODD, odd, "far")
        sequence.read(FAR_EVEN, even, "far")
    return sequence


def energy_sequence(reads_every=8, cycle=CYCLE):
    """One readout paced as the sequencer paces it: 32 waiting clocks, a read every 8 clocks,
    then EN low for t_off, so that the erase is counted. WLCLK is high for half of a
    clock longer than the 20 ns one."""
    sequence = Sequence(cycle=cycle, clock_high=max(CLOCK_HIGH, cycle / 2))
    sequence.enable_on(ENABLE_START, wait_cycles=WAIT_CYCLES)
    for address in range(ADDRESSES):
        sequence.read(address, None, "key")
        sequence.idle(reads_every - 1)
    sequence.enable_off()
    return sequence


def reenable_sequence():
    """Power-up key, the complement written back, EN low for t_off, and a second power-up,
    whose cell states the deck compares with the first. The written words are the
    complement of the storage-node states that the deck takes after the first EN rise,
    put on D by the deck itself, so no read cycles come between."""
    sequence = Sequence()
    sequence.enable_on(ENABLE_START)
    for address in range(ADDRESSES):
        sequence.write(address, None, "complement")
    sequence.enable_off()
    sequence.enable_on()
    return sequence


def standby_sequence():
    """Every latch set by a read of a known word, then EN low for the standby window."""
    sequence = Sequence()
    sequence.enable_on(ENABLE_START)
    sequence.write(0, 0xA5, "latch")
    sequence.read(0, 0xA5, "latch")
    sequence.enable_off(off_time=1.5e-6)
    return sequence


# Lowest sequencer clock stated for the macro, 10 MHz
SLOW_CYCLE = 100e-9


SEQUENCES = {
    "macro": macro_sequence,
    "far_rw": far_sequence,
    "energy": energy_sequence,
    "energy_slow": lambda: energy_sequence(cycle=SLOW_CYCLE),
    "reenable": reenable_sequence,
    "standby": standby_sequence,
}

# Decks that write Q - QB of every cell at the first access, and those
# that hold a fine step from the EN rise until DONE
STATES = {"macro", "energy", "energy_slow"}
STATES_FILE = "cells.data"
GRIDDED = {"macro", "energy", "energy_slow"}
STEPS_PER_RAMP = 400
# DONE is taken as risen at half the lowest VDD
DONE_LEVEL = 0.8

# Decks that loosen the tolerances once every cell has decided, and those
# that return to the default tolerances around each access. The energy
# decks keep the defaults. Loosened (deck of 0784593, schematic, tt, both
# samples) each read drew 0.1 pJ more and the readout 2.7 pJ (1.6 %) more.
LOOSENED = {"macro", "reenable"}
WINDOWED = {"macro"}

# Spans after the WLCLK rise. A write's VDDA dip peaked 1.5 to 1.8 ns after
# it at ss_cold (macro, deck of 29fbbb4, schematic) and SAE rises up to
# 4.2 ns after it (t_sae at ss_hot in the datasheet), and post.py checks
# every run.
FINE_WRITE = 2.2e-9
FINE_READ = 4.5e-9


def fine_windows(sequence):
    """Start and end of every span stepped at the default tolerances, from one edge
    time before the WLCLK rise of every access."""
    windows = [(write.clock - EDGE, write.clock + FINE_WRITE) for write in sequence.writes]
    windows += [(read.clock - EDGE, read.clock + FINE_READ) for read in sequence.reads]
    return sorted(windows)

# Nodes each testbench writes beside Q0 to Q7. far_rw runs on the
# extracted core, whose storage nodes are named xc15_14_q and so on.
PROBES = {
    "macro": ["v(xdut.vdda)", "v(xdut.sae)", "v(xdut.dl7)", "v(xdut.dlb7)", "v(xdut.done)"],
    "far_rw": ["v(xdut.vdda)", "v(xdut.sae)", "v(xdut.dl7)", "v(xdut.dlb7)", "v(xdut.wl15)",
               "v(xdut.xcore.xc15_14_q)", "v(xdut.xcore.xc15_14_qb)",
               "v(xdut.xcore.xc15_15_q)", "v(xdut.xcore.xc15_15_qb)",
               "v(xdut.xsa7.outa)", "v(xdut.xsa7.outb)", "v(xdut.xsa7.xa)", "v(xdut.xsa7.xb)",
               "v(xdut.done)"],
    "energy": ["v(xdut.vdda)", "i(vdd)", "v(xdut.done)"],
    "energy_slow": ["v(xdut.vdda)", "i(vdd)", "v(xdut.done)"],
    "reenable": ["v(xdut.vdda)", "v(xdut.xarray.xkl1.qb)", "v(xdut.xhdr.g)", "v(xdut.nb)",
                 "v(xdut.xhdr.cl)", "v(xdut.x)"],
    "standby": ["v(xdut.vdda)", "i(vdd)"],
}
