import argparse
import dataclasses
import sys
from pathlib import Path

PERIOD = 12.5e-9
SLOW_PERIOD = 25e-9
FIRST_EDGE = 3.0e-9
SETUP = 1.0e-9
HOLD = 1.0e-9
RAMP = 100e-12
SAMPLE_BEFORE_EDGE = 0.2e-9
ROWS, COLUMNS = 16, 4
CHECKER_ROWS = (0, 5, 10, 15)
READ_EDGE = "setup"
INPUTS = ("en", "we", "row0", "row1", "row2", "row3", "col0", "col1", "din", "robust")


@dataclasses.dataclass(frozen=True)
class Cycle:
    write: bool
    row: int
    column: int
    value: int
    robust: int = 0
    enable: int = 1

    def levels(self):
        return {"en": self.enable, "we": int(self.write),
                **{f"row{bit}": self.row >> bit & 1 for bit in range(4)},
                **{f"col{bit}": self.column >> bit & 1 for bit in range(2)},
                "din": self.value if self.write else 0, "robust": self.robust}


def checker(row, column, inverse=False):
    return (row + column + inverse) % 2


def rising_edge(index, period=PERIOD):
    return FIRST_EDGE + index * period


def change_time(index, period=PERIOD, setup=SETUP, hold=HOLD, edge=None):
    """Inputs move at the edges of their legal window: after the hold time in even cycles, at the setup time in
    odd ones, or at the one edge that edge names ("setup" or "hold") in every cycle."""
    if index == 0:
        return 0.0
    if edge == "hold" or (edge is None and index % 2 == 0):
        return rising_edge(index - 1, period) + period / 2 + hold
    return rising_edge(index, period) - setup


def read_window(index, period=PERIOD, setup=SETUP):
    """The read benches move every input at the setup time, so each read's energy is taken over one period from
    its own input change to the next one, and holds its address decode, its access and its precharge."""
    start = rising_edge(index, period) - setup
    return start, start + period


def sample_time(index, period=PERIOD):
    return rising_edge(index, period) + period - SAMPLE_BEFORE_EDGE


def row_reads(row, start, inverse):
    """Eight reads of one row, each address once in each setting, alternating in value."""
    settings = (0, 1, 0, 1, 1, 0, 1, 0)
    columns = [(start + step) % COLUMNS for step in range(8)]
    return [Cycle(False, row, column, checker(row, column, inverse), robust)
            for column, robust in zip(columns, settings)]


def checkerboard_cycles():
    cycles = []
    last = None
    for inverse in (False, True):
        cycles += [Cycle(True, row, column, checker(row, column, inverse)) for row in CHECKER_ROWS for column in range(COLUMNS)]
        for row in CHECKER_ROWS:
            start = next(column for column in range(COLUMNS) if checker(row, column, inverse) != last)
            cycles += row_reads(row, start, inverse)
            last = cycles[-1].value
    return cycles


def read_cycles():
    """Row 15 of columns 0 and 1 holds 0 and 1; every other row of those columns holds the opposite.

    The first four reads move only the column. The last four swap row 15 with row 0, so all four row bits
    and both column bits change on each of them, in both settings and for both values.
    """
    return [Cycle(False, 15, 0, 0, 0), Cycle(False, 15, 1, 1, 0), Cycle(False, 15, 0, 0, 1), Cycle(False, 15, 1, 1, 1),
            Cycle(False, 0, 2, 0, 0), Cycle(False, 15, 1, 1, 0), Cycle(False, 0, 2, 0, 1), Cycle(False, 15, 1, 1, 1)]


def read_array():
    return {(row, column): (int(row != 15) if column == 0 else int(row == 15) if column == 1 else checker(row, column))
            for row in range(ROWS) for column in range(COLUMNS)}


def checkerboard_array():
    # start from the inverse of the first pattern, so every write of it must flip a cell
    return {(row, column): checker(row, column, True) for row in range(ROWS) for column in range(COLUMNS)}


# Each write flips its cell, and row and column change at every boundary. For every address bit, at least
# two boundaries on each side reach a cell (the old row in the new column, or the new row in the old
# column) that holds the other value, so a late or early address shows as a cell error or a wrong dout.
# Four writes are followed by a read of the other value, so a late we writes into the read cell.
HOLD_SEQUENCE = (
    (True, 0, 2), (False, 10, 3), (True, 5, 2), (False, 0, 0),
    (True, 10, 1), (False, 0, 2), (True, 5, 3), (False, 10, 1),
    (True, 5, 0), (False, 0, 2), (True, 15, 1), (False, 5, 0),
    (True, 10, 2), (False, 15, 1), (True, 10, 3), (False, 5, 2),
)
HOLD_READ_SETTINGS = (0, 1, 0, 1, 1, 0, 1, 0)


def hold_array():
    return {(row, column): checker(row, column) for row in range(ROWS) for column in range(COLUMNS)}


def hold_cycles():
    """The hold bench's writes and reads, with each value taken from the array as the sequence leaves it.

    robust flips after every read, the case in which it once fired sae again.
    """
    array, cycles, settings = hold_array(), [], iter(HOLD_READ_SETTINGS)
    robust = 0
    for write, row, column in HOLD_SEQUENCE:
        if write:
            array[row, column] = 1 - array[row, column]
            cycles.append(Cycle(True, row, column, array[row, column], robust))
        else:
            setting = next(settings)
            cycles.append(Cycle(False, row, column, array[row, column], setting))
            robust = 1 - setting
    return cycles


def final_array(cycles, array):
    """The array contents after the cycles' writes."""
    array = dict(array)
    for cycle in cycles:
        if cycle.write and cycle.enable:
            array[cycle.row, cycle.column] = cycle.value
    return array


def reads(cycles, period=PERIOD):
    """(cycle, sample time, robust, expected value) for every read."""
    return [(index, sample_time(index, period), cycle.robust, cycle.value) for index, cycle in enumerate(cycles) if not cycle.write and cycle.enable]


def check_alternation(cycles):
    expected = [value for *_, value in reads(cycles)]
    if any(a == b for a, b in zip(expected, expected[1:])):
        raise ValueError("two reads in a row expect the same value, so a read that leaves dout alone would pass")
    return expected


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)


def waveforms(cycles, period=PERIOD, setup=SETUP, hold=HOLD, edge=None):
    waves = {"clk": [(0.0, 0)]}
    for index in range(len(cycles)):
        rise, fall = rising_edge(index, period), rising_edge(index, period) + period / 2
        waves["clk"] += [(rise, 0), (rise + RAMP, 1), (fall, 1), (fall + RAMP, 0)]
    for name in INPUTS:
        points = [(0.0, cycles[0].levels()[name])]
        for index, cycle in enumerate(cycles[1:], start=1):
            level, previous = cycle.levels()[name], points[-1][1]
            if level != previous:
                moment = change_time(index, period, setup, hold, edge)
                points += [(moment, previous), (moment + RAMP, level)]
        waves[name] = points
    return waves


def include_text(cycles, array, generator, step, slice_path, period=PERIOD, setup=SETUP, hold=HOLD, edge=None,
                 amplifier=None):
    # The benches simulate the extracted core, which is flat, so the amplifier's nets are xsa_q and not xsa.q.
    amplifier = amplifier or f"{slice_path}.xcore.xsa_"
    expected = check_alternation(cycles)
    stop = rising_edge(len(cycles) - 1, period) + period
    lines = [f"* generated by {generator}; do not edit by hand", "",
             "* input sources, each buffered by a kit cell on the driver supply"]
    for name, points in waveforms(cycles, period, setup, hold, edge).items():
        cell = "sg13g2_buf_8" if name == "clk" else "sg13g2_buf_2"
        lines += [f"vsource_{name} source_{name} 0 pwl({pwl(points)})",
                  f"xdrive_{name} {name} source_{name} vdrive 0 {cell}"]
    lines += ["", "* array contents at power-up"]
    lines += [f".ic v({slice_path}.xarray.x{row}_{column}.q)={'{vdd}' if value else '0'} v({slice_path}.xarray.x{row}_{column}.qb)={'0' if value else '{vdd}'}"
              for (row, column), value in sorted(array.items())]
    # dout is the inverse of the output latch's qb, so the latch itself is set
    first = expected[0]
    lines += ["", "* output latch starts opposite to the first read",
              f".ic v({amplifier}q)={'0' if first else '{vdd}'} v({amplifier}qb)={'{vdd}' if first else '0'}",
              "", f".tran {step * 1e12:g}p {stop * 1e9:.4f}n", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Types out the stimulus includes of the checkerboard and read benches.")
    parser.add_argument("--folder", default=str(Path(__file__).resolve().parent.parent / "benches"))
    options = parser.parse_args(argv)
    generator = "howlatch/stimulus.py"
    # the step only bounds the largest internal step; edges are still resolved by the step control
    # The checkerboard's bound is 50 ps as in the reads. At 100 ps one step took pre_n a third of its way down at
    # ff_1p32V_m40C, and the solver found no next point.
    # the checkerboard runs the product top, whose body is xtop.xslice, and the reads the slice with a supply for each block
    Path(options.folder, "checkerboard.inc").write_text(include_text(checkerboard_cycles(), checkerboard_array(), generator, 50e-12, "xtop.xslice"))
    Path(options.folder, "read.inc").write_text(include_text(read_cycles(), read_array(), generator, 50e-12, "xslice", edge=READ_EDGE))
    Path(options.folder, "read_slow.inc").write_text(include_text(read_cycles(), read_array(), generator, 50e-12, "xslice", SLOW_PERIOD,
                                                                  edge=READ_EDGE))
    return 0


if __name__ == "__main__":
    sys.exit(main())
