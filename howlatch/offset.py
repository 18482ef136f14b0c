import argparse
import math
import os
import sys
import time as clock
from pathlib import Path

from howlatch.bench import amplifier_path, command_files, standard_cells
from howlatch.devices import NetlistError, named_device, transistors
from howlatch.ngspice import Ngspice, SimulationError
from howlatch.waves import MeasureError, crossing, value_at
from model.draws import linear_offset
from model.parameters import PARAMETERS, ParameterError, load

ROOT = Path(__file__).resolve().parent.parent


class SearchError(RuntimeError):
    pass


def find_offset(trial, start=0.0, resolution=0.05e-3, step=2e-3, limit=0.1, most_trials=30):
    """The input at which the decision flips, closed on the decision itself.

    trial(vin) returns (decision, aim) for a differential input vin in volts. decision is True when the
    output reads 1, False when it reads 0 and None when the amplifier did not resolve within its sense pulse,
    which happens only close to the flip. aim is a differential inside the amplifier whose sign follows the
    decision near the flip, used only to choose the next trial input, so the answer stands on the decisions
    alone even where aim balances elsewhere. Returns the flip, the number of trials and the width of the final
    bracket, which exceeds the resolution only where the unresolved band around the flip is wider. The first
    trial is at start.
    """
    results = {}

    def run(vin):
        if len(results) >= most_trials:
            raise SearchError(f"no bracket of {resolution * 1e3:g} mV after {most_trials} trials")
        decision, aim = trial(vin)
        if decision not in (True, False, None) or not math.isfinite(aim):
            raise SearchError(f"trial at {vin * 1e3:g} mV gave no clean result ({decision!r}, {aim!r})")
        results[vin] = (decision, aim)
        return decision, aim

    def bracket():
        low = max((v for v, (d, _) in results.items() if d is False), default=None)
        high = min((v for v, (d, _) in results.items() if d is True), default=None)
        return low, high

    def zero_of_aim(points):
        (x0, f0), (x1, f1) = points
        if f1 == f0 or (f1 - f0) / (x1 - x0) <= 0:
            return None
        return x0 - f0 * (x1 - x0) / (f1 - f0)

    # bracket the flip, aiming by the internal differential
    order = [start]
    decision, aim = run(start)
    reads_one = aim > 0 if decision is None else decision
    direction = -1.0 if reads_one else 1.0
    edge, distance = start, step
    while None in bracket():
        # An undecided first trial points only by its aim, which may balance on the other side of the flip,
        # so the search turns once a decision shows which side is still missing.
        low, high = bracket()
        heading = -1.0 if high is not None else 1.0 if low is not None else direction
        if heading != direction:
            direction, distance = heading, step
            edge = min(results) if direction < 0 else max(results)
        target = edge + direction * distance
        if len(order) >= 2:
            guess = zero_of_aim([(v, results[v][1]) for v in order[-2:]])
            if guess is not None and (guess - edge) * direction > 0:
                target = edge + direction * min((guess - edge) * direction + 0.5 * step, distance)
        if abs(target) > limit:
            raise SearchError(f"no flip within {limit * 1e3:g} mV")
        run(target)
        order.append(target)
        edge, distance = target, 2 * distance

    # trials astride the zero of the aim, each pair followed by one bisection
    # Once a trial inside the bracket has not resolved, the next ones step out of the undecided band on its
    # wider side by the resolution, because bisecting a far bracket edge only finds more decided trials on
    # that side. A step of the resolution keeps the final bracket within one resolution of the band.
    low, high = bracket()
    while high - low > resolution:
        unresolved = sorted(v for v, (d, _) in results.items() if d is None and low < v < high)
        if unresolved:
            below, above = unresolved[0] - low, high - unresolved[-1]
            if max(below, above) <= resolution:
                break
            side = 1 if above >= below else -1
            edge, gap = (unresolved[-1], above) if side > 0 else (unresolved[0], below)
            run(edge + side * min(resolution, 0.5 * gap))
            low, high = bracket()
            continue
        guess = zero_of_aim([(low, results[low][1]), (high, results[high][1])])
        if guess is not None and low + resolution < guess < high - resolution:
            for vin in (guess - 0.45 * resolution, guess + 0.45 * resolution):
                low, high = bracket()
                if low < vin < high:
                    run(vin)
            low, high = bracket()
            if high - low <= resolution:
                break
            if any(d is None and low < v < high for v, (d, _) in results.items()):
                continue
        middle = 0.5 * (low + high)
        if middle in results:
            break
        run(middle)
        low, high = bracket()
    return 0.5 * (low + high), len(results), high - low


# blocks of the fixture that a configuration with only the drawn core does not list
SCHEMATIC_BLOCKS = {"sense_timer": "sense_timer.spice", "control": "control.spice"}

# time simulated after the end of the sense pulse, in which dout settles
AFTER_PULSE = 0.3e-9

# mismatch groups that each bench turns on; mm_logic covers control and the sense timer
MISMATCH = {
    "offset": {"mm_input": 1, "mm_load": 1, "mm_second": 1, "mm_periphery": 1, "mm_logic": 1},
    "offset_second": {"mm_input": 0, "mm_load": 0, "mm_second": 1, "mm_periphery": 0, "mm_logic": 0},
}


def schematic_blocks(netlist):
    """Schematics of the fixture's blocks that the netlist lacks, read from cells/."""
    defined = {line.split()[1] for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    return [ROOT / "cells" / name for cell, name in SCHEMATIC_BLOCKS.items() if cell not in defined]


def fixture_deck(bench, header, netlist):
    """The offset fixture's deck with the mismatch groups of `bench`, and the prefix of the amplifier's nets.

    The model bench writes its deck with this function too, so that the same header draws the same
    values on every device in both benches.
    """
    fixture = "\n".join((ROOT / "benches" / name).read_text() for name in ("input_network.inc", "offset.cir"))
    # offset.cir names the output latch as on the schematic
    amplifier = amplifier_path(netlist, "xdut")
    fixture = fixture.replace("xdut.xsa.", amplifier)
    groups = " ".join(f"{name}={value}" for name, value in MISMATCH[bench].items())
    includes = [header, netlist, standard_cells(), *schematic_blocks(netlist)]
    text = "\n".join(f".include {path}" for path in includes)
    return f"* offset fixture\n{text}\n.param {groups}\n{fixture}\n.end\n", amplifier


def with_nodesets(text, nodes):
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(nodes.items())]
    return text.replace("\n.end\n", "\n" + "\n".join(lines) + "\n.end\n")


class Fixture:
    """The offset fixture of one bench, loaded once in a shared ngspice, one transient a trial.

    With nodes, the node voltages of the fixture without mismatch at the same corner, the deck is written
    with them as nodesets and loaded once. Without them it is loaded, solved and loaded again with its own
    operating point as nodesets.
    """

    def __init__(self, bench, folder, header, netlist, nodes=None):
        deck = Path(folder) / f"{bench}.deck.sp"
        text, self.amplifier = fixture_deck(bench, header, netlist)
        self.spice = Ngspice(Path(folder) / f"{bench}.ngspice.log")
        if nodes:
            deck.write_text(with_nodesets(text, nodes))
            self.spice.load(deck)
            self.nodes = nodes
        else:
            deck.write_text(text)
            self.spice.load(deck)
            self._warm_start(deck, bench)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.common = self.vdd - 0.05
        self.stop = self.spice.value("stop_time")
        self.spice.command(f"save time v(saeb) v(dout) v({self.amplifier}sp) v({self.amplifier}sn)")

    def _warm_start(self, deck, bench):
        """Reload the deck with every node set near its reset state, so each trial's operating point converges at once.

        The kit's OSDI models carry no voltage limiting, so an operating point from zero falls back on gmin
        stepping, which cost more than the transient itself. The deck is read again with the same seed, and the
        mismatch draws are compared device by device, so every trial still simulates the same sample.
        """
        self.spice.command("op")
        self.nodes = {name: self.spice.vector(name)[0] for name in self.spice.names()
                      if name.lower() not in ("v-sweep", "time") and "#" not in name}
        draws = self._draws()
        warm = Path(deck).with_name(f"{bench}.warm.sp")
        warm.write_text(with_nodesets(Path(deck).read_text(), self.nodes))
        self.spice.command("remcirc")
        self.spice.load(warm)
        if self._draws() != draws:
            raise SimulationError("the reloaded deck drew other mismatch values than the first")

    def _draws(self):
        said = self.spice.command("show all : delvto") + self.spice.command("show all : factuo")
        draws = [line for line in said if line.startswith(("delvto", "factuo"))]
        if not draws:
            raise SimulationError("ngspice showed no drawn threshold or current factor")
        return draws

    def trial(self, vin):
        """The decision of the second stage at the end of the sense pulse, and the aim of the next trial.

        The output latch keeps the last decision, so a dout that did not move tells nothing by itself. The
        second-stage differential at the rise of saeb is read instead, and a trial whose winning node reached
        the rail without setting dout is taken as undecided.
        """
        self.spice.command(f"alter vinp dc={self.common + vin / 2:.9f}")
        self.spice.command(f"alter vinn dc={self.common - vin / 2:.9f}")
        self.spice.command("destroy all")
        # the step only caps the time step; the truncation-error control still refines the regeneration,
        # and a 10 ps cap cost a quarter more time for the same decisions
        self.spice.command(f"tran 50p {self.stop:g}")
        time = self.spice.vector("time")
        half = self.vdd / 2
        saeb = self.spice.vector("saeb")
        start = crossing(time, saeb, half, rising=False)
        end = crossing(time, saeb, half, rising=True, after=start)
        set_node, reset_node = self.spice.vector(f"{self.amplifier}sp"), self.spice.vector(f"{self.amplifier}sn")
        second = value_at(time, set_node, end) - value_at(time, reset_node, end)
        # The second-stage differential early in its regeneration, when its common mode reaches a quarter of
        # vdd, is still nearly linear in the input around the flip, so it aims the next trial well.
        try:
            early = crossing(time, (set_node + reset_node) / 2, self.vdd / 4, rising=True, after=start)
        except MeasureError:
            early = end
        aim = value_at(time, set_node, early) - value_at(time, reset_node, early)
        # The pulse ends at the same time in every trial of a sample, so later trials stop a little after it.
        self.stop = min(self.stop, end + AFTER_PULSE)
        if abs(second) < 0.1 * self.vdd:
            return None, aim
        decision = bool(second > 0)
        winner = set_node if decision else reset_node
        if winner.max() > 0.9 * self.vdd and (self.spice.vector("dout")[-1] > half) != decision:
            return None, aim
        return decision, aim


def model_guide():
    """The model's parameters at this corner, or None before make model has run.

    They give the search its start and the fixture its nodesets, and change no result beyond the search's
    resolution. Parameters that are present but unreadable stop the bench.
    """
    if not PARAMETERS.exists():
        return None
    return load(PARAMETERS, os.environ["SIGNOFF_CORNER"])


def model_start(spice, devices, parameters, drawn, limit=0.05):
    """Where the search starts and its first step: the model's offset for this sample's draws.

    The model lands within about 1 mV of the flip, so its start takes a 0.5 mV step. Without the model's
    parameters, and where the named input device draws nothing (offset_second and runs without mismatch, whose flip
    lies within a few millivolts of 0), the search starts at 0 with a 2 mV step.
    """
    if parameters is None or not drawn:
        return 0.0, 2e-3
    start = linear_offset(spice, parameters, {device.path: device for device in devices})
    return max(-limit, min(limit, start)), 0.5e-3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred offset of one mismatch sample.")
    parser.add_argument("--bench", required=True, choices=["offset", "offset_second"])
    options = parser.parse_args(argv)
    try:
        folder, header, netlist = command_files()
    except KeyError as missing:
        print(f"offset: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = clock.process_time()
    try:
        parameters = model_guide()
        fixture = Fixture(options.bench, folder, header, netlist, parameters and parameters["operating_point"])
        devices = transistors(netlist, "core", "xdut")
        draw = fixture.spice.value(named_device(devices).parameter("delvto"))
        start, step = model_start(fixture.spice, devices, parameters, drawn=draw != 0)
        offset, trials, window = find_offset(fixture.trial, start, step=step)
    except (SimulationError, MeasureError, SearchError, NetlistError, ParameterError, ValueError, KeyError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"trials = {trials}")
    print(f"window_mv = {window * 1e3:.4f}")
    print(f"draw_mv = {draw * 1e3:.6f}")
    print(f"start_mv = {start * 1e3:.4f}")
    print(f"cpu_s = {clock.process_time() - started:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
