import argparse
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy

from howlatch import stimulus
from howlatch.bench import amplifier_path, command_files, standard_cells
from howlatch.ngspice import Ngspice, SimulationError
from howlatch.post import WORDLINE_OFF, read_errors
from howlatch.waves import MeasureError, crossing

ROOT = Path(__file__).resolve().parent.parent

# The lists are fixed, so every corner runs the same sixteen sequences. Negative values move the inputs
# inside the clock phase (after the rising edge, before the falling one) and show where the slice fails.
SETUP_VALUES = (-0.4e-9, -0.2e-9, -0.1e-9, 0.0, 0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9)
HOLD_VALUES = (-0.4e-9, -0.2e-9, 0.0, 0.1e-9, 0.2e-9, 0.3e-9, 0.5e-9, 1.0e-9)

SLICE = "xtop.xslice"
CONTROL_NODES = ("pre_n", "wen", "col_en")


def label(value):
    text = f"{abs(value) * 1e9:.2f}".replace(".", "p")
    return f"m{text}" if value < 0 else text


def wordline(row):
    return f"wl{row}"


def waveform_names(cycles):
    return ["clk", "dout", *CONTROL_NODES, *(wordline(row) for row in sorted({cycle.row for cycle in cycles}))]


def check_table(table, names, stop):
    """Refuse a run whose waveforms are missing, ragged, not numbers or cut short."""
    for name in ["time", *names]:
        if name not in table:
            raise MeasureError(f"the run wrote no waveform {name}")
    time = numpy.asarray(table["time"], float)
    if time.ndim != 1 or time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the time axis is not an increasing vector")
    for name in names:
        wave = numpy.asarray(table[name], float)
        if wave.shape != time.shape:
            raise MeasureError(f"{name} has {wave.size} points against {time.size} of time")
        if not numpy.all(numpy.isfinite(wave)):
            raise MeasureError(f"{name} holds a value that is not a number")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {time[-1]:g} s, before {stop:g} s")


def cell_errors(final, expected, vdd):
    """Cells whose state at the end of the run is not the expected one, or sits between the rails."""
    errors = 0
    for cell, value in expected.items():
        if cell not in final:
            raise MeasureError(f"the run wrote no final state of cell {cell}")
        level = final[cell]
        if not math.isfinite(level):
            raise MeasureError(f"cell {cell} ends on a value that is not a number")
        errors += abs(level - vdd / 2) < 0.3 * vdd or int(level > vdd / 2) != value
    return errors


def end_order(table, cycles, vdd, period=stimulus.PERIOD):
    """For each cycle, whether the selected wordline is below WORDLINE_OFF before pre_n falls, and in a write
    whether wen and col_en fall before the wordline.

    A read stops its wordline at sae and releases the column at saeb, so the column select falls after
    the wordline there by design, and only the wordline against precharge is checked.
    """
    time, half = table["time"], vdd / 2
    order = []
    for index, cycle in enumerate(cycles):
        rise = stimulus.rising_edge(index, period)
        line = table[wordline(cycle.row)]
        try:
            precharge = crossing(time, table["pre_n"], half, rising=False, after=rise)
            off = crossing(time, line, WORDLINE_OFF, rising=False, after=rise)
            window = (time > off) & (time <= precharge)
            good = off < precharge and not numpy.any(line[window] >= WORDLINE_OFF)
            if cycle.write:
                falls = crossing(time, line, half, rising=False, after=rise)
                good &= crossing(time, table["wen"], half, rising=False, after=rise) < falls
                good &= crossing(time, table["col_en"], half, rising=False, after=rise) < falls
        except MeasureError:
            # an edge that never comes breaks the order; the waveform itself was checked before
            good = False
        order.append(bool(good))
    return order


def smallest_clean(errors):
    """The smallest value of a list from which every larger value also ran without error, or None."""
    clean = None
    for value in sorted(errors, reverse=True):
        if errors[value]:
            break
        clean = value
    return clean


class Bench:
    """The hold sequence on the whole slice, one transient for each setup or hold value."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.amplifier = amplifier_path(netlist, f"{SLICE}.xcore")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cycles = stimulus.hold_cycles()
        self.expected = stimulus.final_array(self.cycles, stimulus.hold_array())
        self.stop = stimulus.rising_edge(len(self.cycles) - 1) + stimulus.PERIOD
        self.spice = Ngspice(self.folder / "hold.ngspice.log")
        self.loaded = False

    def deck(self, name, setup, hold, edge):
        # the array and the slice top are taken without their includes of the listed cells
        cells = standard_cells()
        upper = [line for source in ("array.spice", "howlatch.spice")
                 for line in (ROOT / "cells" / source).read_text().splitlines() if not line.lower().startswith(".include")]
        moment = f"{setup * 1e9:g} ns before the rising edge" if edge == "setup" else f"{hold * 1e9:g} ns after the falling edge"
        stimuli = stimulus.include_text(self.cycles, stimulus.hold_array(), "howlatch/hold.py", 100e-12, SLICE,
                                        setup=setup, hold=hold, edge=edge,
                                        amplifier=self.amplifier)
        text = "\n".join([
            f"* hold bench, inputs moved {moment}",
            f".include {self.header}", f".include {self.netlist}", f".include {cells}", *upper, "",
            "* A relative tolerance of 1e-3 is enough for logic levels and edges, as in the checkerboard.",
            ".option reltol=1e-3", "",
            "vdd vdd 0 {vdd}", "vdrive vdrive 0 {vdd}",
            "xtop clk en we row0 row1 row2 row3 col0 col1 din robust dout vdd 0 howlatch", "",
            "* dout load, a kit flip-flop input",
            "xhigh high vdrive 0 sg13g2_tiehi", "xlow low vdrive 0 sg13g2_tielo",
            "xcapture q qn low dout high vdrive 0 sg13g2_dfrbp_1", "",
            stimuli, ".end", ""])
        path = self.folder / f"hold_{name}.sp"
        path.write_text(text)
        return path

    def run(self, name, setup=stimulus.SETUP, hold=stimulus.HOLD, edge=None):
        deck = self.deck(name, setup, hold, edge)
        if self.loaded:
            self.spice.command("destroy all")
            self.spice.command("remcirc")
        self.spice.load(deck)
        self.loaded = True
        names = waveform_names(self.cycles)
        nodes = {name: name if name in ("clk", "dout") else f"{SLICE}.{name}" for name in names}
        cells = {cell: f"{SLICE}.xarray.x{cell[0]}_{cell[1]}.q" for cell in self.expected}
        # ngspice cuts a long command line, so the nodes are saved a few at a time
        saved = ["time", *(f"v({node})" for node in [*nodes.values(), *cells.values()])]
        for start in range(0, len(saved), 8):
            self.spice.command("save " + " ".join(saved[start:start + 8]))
        self.spice.command("run")
        table = {"time": self.spice.vector("time")}
        table |= {name: self.spice.vector(node) for name, node in nodes.items()}
        check_table(table, names, self.stop)
        final = {cell: float(self.spice.vector(node)[-1]) for cell, node in cells.items()}
        reads = read_errors(table["time"], table["dout"], stimulus.reads(self.cycles), self.vdd)["errors"]
        return reads, cell_errors(final, self.expected, self.vdd), all(end_order(table, self.cycles, self.vdd))


def main(argv=None):
    argparse.ArgumentParser(description="Setup and hold of the slice's inputs, from fixed lists of values.").parse_args(argv)
    try:
        folder, header, netlist = command_files()
    except KeyError as missing:
        print(f"hold: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = clock.process_time()
    errors, order, lines = {"setup": {}, "hold": {}}, {"setup": {}, "hold": {}}, ["kind,value_ns,read_errors,cell_errors,end_order_ok,cpu_s"]
    try:
        bench = Bench(folder, header, netlist)
        for kind, values in (("setup", SETUP_VALUES), ("hold", HOLD_VALUES)):
            for value in values:
                before = clock.process_time()
                reads, cells, good = bench.run(f"{kind}_{label(value)}", edge=kind, **{kind: value})
                errors[kind][value], order[kind][value] = reads + cells, good
                lines.append(f"{kind},{value * 1e9:g},{reads},{cells},{int(good)},{clock.process_time() - before:.1f}")
                Path(folder, "hold.csv").write_text("\n".join(lines) + "\n")
    except (SimulationError, MeasureError, ValueError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1

    for kind in ("setup", "hold"):
        for value, count in errors[kind].items():
            print(f"errors_{kind}_{label(value)} = {count}")
            print(f"end_order_{kind}_{label(value)} = {int(order[kind][value])}")
    limits = {kind: smallest_clean(errors[kind]) for kind in errors}
    for kind, limit in limits.items():
        if limit is not None:
            print(f"{kind}_ns = {limit * 1e9:g}")
    if None in limits.values():
        failed = " and ".join(kind for kind, limit in limits.items() if limit is None)
        print(f"hold: the largest {failed} value in the list has errors, so the slice has no {failed} time within the list", file=sys.stderr)
        return 1
    # The order is judged only in clean runs whose inputs move outside the clock phase, because an address
    # that moves before the falling edge ends the access itself and would be charged to the slice.
    inside = [order[kind][value] for kind in order for value in order[kind] if value >= max(limits[kind], 0.0)]
    print(f"end_order_ok = {int(all(inside))}")
    print(f"cpu_s = {clock.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
