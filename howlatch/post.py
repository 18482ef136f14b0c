import argparse
import os
import sys
from pathlib import Path

import numpy

from howlatch import stimulus
from howlatch.waves import MeasureError, crossing, value_at


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing; the simulation wrote no waveforms")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path.name} has the columns {header}, not time and {names}")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path.name} holds a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or rows.shape[0] < 2:
        raise MeasureError(f"{path.name} has ragged or too few rows")
    return {name: rows[:, column] for column, name in enumerate(["time", *names])}


def read_errors(time, dout, schedule, vdd, period=stimulus.PERIOD):
    """Errors by setting: a read is wrong when dout, sampled at the end of its cycle, is not the expected
    value, or when dout did not change in the cycle at all."""
    errors = {0: 0, 1: 0}
    for index, moment, robust, expected in schedule:
        value = value_at(time, dout, moment)
        held = value_at(time, dout, stimulus.rising_edge(index, period))
        undecided = abs(value - vdd / 2) < 0.3 * vdd
        unchanged = (value > vdd / 2) == (held > vdd / 2)
        errors[robust] += undecided or unchanged or int(value > vdd / 2) != expected
    return {"errors_fast": errors[0], "errors_robust": errors[1], "errors": errors[0] + errors[1]}


BLOCKS = ("control", "decoder", "array", "timer", "core", "sense")
BITLINES = tuple(f"{line}{column}" for column in range(4) for line in ("bl", "blb"))
# the selected wordline counts as off below this level, about the access device's threshold at ss
WORDLINE_OFF = 0.35


def wordlines(cycles):
    return [f"wl{row}" for row in sorted({cycle.row for cycle in cycles if not cycle.write})]


def read_names(cycles):
    return ["clk", "dout", "sae", "saeb", "dl", "dlb", "di", "dib", *wordlines(cycles), *BITLINES, *(f"supply_{block}" for block in BLOCKS)]


def read_figures(table, cycles, vdd, period=stimulus.PERIOD):
    """Access time, split at sense enable, energy and its share by block, high-node drop and wordline-off delay
    of each read, the worst of each setting, and the highest bitline of the run. The energy of a read runs
    from its own input change to the next one.

    A setting in which dout misses a read gets no access time, so that its row fails instead of passing on
    the reads that worked.
    """
    half = vdd / 2
    worst, missed = {}, set()
    for index, moment, robust, expected in stimulus.reads(cycles, period):
        setting = "robust" if robust else "fast"
        edge = crossing(table["time"], table["clk"], half, rising=True, after=stimulus.rising_edge(index, period) - 0.5e-9)
        sense = crossing(table["time"], table["sae"], half, rising=True, after=edge)
        release = crossing(table["time"], table["sae"], half, rising=False, after=sense)
        wordline_off = crossing(table["time"], table[f"wl{cycles[index].row}"], WORDLINE_OFF, rising=False, after=edge)
        sign = 1.0 if expected else -1.0
        split = sign * (value_at(table["time"], table["dl"], sense) - value_at(table["time"], table["dlb"], sense))
        high = max(value_at(table["time"], table["di"], release), value_at(table["time"], table["dib"], release))
        start, stop = stimulus.read_window(index, period)
        window = (table["time"] >= start) & (table["time"] <= stop)
        shares = {block: -numpy.trapezoid(table[f"supply_{block}"][window], table["time"][window]) * vdd for block in BLOCKS}
        figures = {f"split_{setting}_mv": split * 1e3, f"energy_{setting}_pj": sum(shares.values()) * 1e12,
                   "high_node_drop_mv": (vdd - high) * 1e3, "wordline_off_ns": (wordline_off - sense) * 1e9}
        figures |= {f"energy_{setting}_{block}_pj": share * 1e12 for block, share in shares.items()}
        try:
            valid = crossing(table["time"], table["dout"], half, rising=bool(expected), after=edge)
        except MeasureError:
            valid = None
        if valid is None or valid > moment:
            missed.add(setting)
        else:
            figures[f"access_{setting}_ns"] = (valid - edge) * 1e9
        for name, value in figures.items():
            pick = min if name.startswith("split") else max
            worst[name] = pick(worst.get(name, value), value)
    # the robust setting exists to add split, so the gap between the worst splits of the two settings is a figure of its own
    worst["robust_extra_split_mv"] = worst["split_robust_mv"] - worst["split_fast_mv"]
    worst["bitline_over_vdd_mv"] = (max(table[name].max() for name in BITLINES) - vdd) * 1e3
    for setting in missed:
        worst.pop(f"access_{setting}_ns", None)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the checkerboard and read benches, from their waveforms.")
    parser.add_argument("bench", choices=["checkerboard", "read", "read_slow"])
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        if options.bench == "checkerboard":
            table = read_table(folder / "dout.txt", ["dout"])
            cycles = stimulus.checkerboard_cycles()
            figures = read_errors(table["time"], table["dout"], stimulus.reads(cycles), vdd)
        else:
            period = stimulus.SLOW_PERIOD if options.bench == "read_slow" else stimulus.PERIOD
            cycles = stimulus.read_cycles()
            table = read_table(folder / "read.txt", read_names(cycles))
            figures = read_figures(table, cycles, vdd, period)
            figures |= read_errors(table["time"], table["dout"], stimulus.reads(cycles, period), vdd, period)
    except (KeyError, MeasureError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
