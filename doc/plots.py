import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the project's own modules, when run as a script from doc/
sys.path.insert(0, str(ROOT))

from howlatch.bench import amplifier_path  # noqa: E402
from model.failure import amplifier_count, buffer_failure, corner_amplifiers, split_for  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

PLOTS = ("offset_histogram", "offset_corners", "access_supply", "failure_split")
ACCESS_COLUMNS = ("access_fast_ns", "access_robust_ns", "errors_fast", "errors_robust")
SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    pass


def read_values(path):
    """Figures of a run's spec/values.csv, keyed by row and by the corner that opens each where field."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no columns row, where and value")
        for number, line in enumerate(reader, start=2):
            corner = line["where"].split(",")[0].strip()
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {number}: value {line['value']!r} of row {line['row']} is not a number") from None
            key = (line["row"], corner)
            if key in values:
                raise PlotError(f"{path}, line {number}: row {line['row']} appears twice at {corner}")
            values[key] = {"value": value, "where": line["where"]}
    return values


def read_limits(path):
    """The specification's rows and corners from the locked limits."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with path.open("rb") as stream:
        limits = tomllib.load(stream)
    rows = {spec["name"]: spec for spec in limits.get("spec", [])}
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    return rows, corners


def row_limit(rows, name):
    if name not in rows or "max" not in rows[name]:
        raise PlotError(f"the limits hold no upper limit for row {name}")
    return rows[name]["max"]


def row_by_corner(values, rows, name):
    """The figure of one row at each of its corners, failing on any corner that the run did not give."""
    if name not in rows:
        raise PlotError(f"the limits hold no row {name}")
    corners = rows[name]["corners"]
    missing = [corner for corner in corners if (name, corner) not in values]
    if missing:
        raise PlotError(f"row {name} is missing at {', '.join(missing)} in the run's values")
    return {corner: values[(name, corner)]["value"] for corner in corners}


def sample_count(where):
    match = re.search(r"\bof (\d+) samples\b", where)
    if not match:
        raise PlotError(f"where field {where!r} does not give its number of samples")
    return int(match.group(1))


def extracted(netlist):
    """True when the netlist's core is the flat extraction, False when it is the schematic."""
    try:
        return amplifier_path(netlist, "core").endswith("xsa_")
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None


def read_offset(folder):
    """offset_mv that the offset bench printed for one sample."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise PlotError(f"{log} is missing")
    found = re.findall(r"^offset_mv = (\S+)\s*$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{log} holds {len(found)} lines of offset_mv, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{log}: offset_mv {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{log}: offset_mv is {found[0]}")
    return value


def offset_samples(run, corner, count):
    """Offsets of samples 1 to count at one corner, each from the extracted core."""
    samples = []
    for index in range(1, count + 1):
        folder = Path(run) / "spec" / "offset" / f"{corner}_sample_{index}"
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing")
        if not extracted(folder / "cells.spice"):
            raise PlotError(f"{folder} simulated the schematic core, not the extracted one")
        samples.append(read_offset(folder))
    return samples


def histogram_data(run, values, rows):
    """The offset samples of the corner with the largest sigma, checked against the sigma the run reported."""
    sigmas = row_by_corner(values, rows, "offset_sigma")
    corner = max(sigmas, key=sigmas.get)
    count = sample_count(values[("offset_sigma", corner)]["where"])
    samples = offset_samples(run, corner, count)
    sigma = statistics.stdev(samples)
    # the printed offsets are rounded to 0.1 uV, so the sigmas agree far better than this
    if not math.isclose(sigma, sigmas[corner], rel_tol=1e-4):
        raise PlotError(f"the {count} samples at {corner} give a sigma of {sigma:.4f} mV, "
                        f"but the run reported {sigmas[corner]:.4f} mV")
    return {"corner": corner, "samples": samples, "mean": statistics.mean(samples), "sigma": sigma,
            "limit": row_limit(rows, "offset_sigma")}


def corners_data(run, values, rows):
    netlist = Path(run) / "netlists" / "core.spice"
    if not extracted(netlist):
        raise PlotError(f"{netlist} is the schematic core, not the extracted one")
    return {"transistors": row_by_corner(values, rows, "offset_sigma"),
            "model": row_by_corner(values, rows, "offset_sigma_model"),
            "limit": row_limit(rows, "offset_sigma")}


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_access(path):
    """The access table of the record of the supply sweep, keyed by corner and supply, and the commit it ran on."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    commits = set(re.findall(r"\bcommit ([0-9a-f]{7,40})\b", text))
    if len(commits) != 1:
        raise PlotError(f"{path} names {len(commits)} commits, not the one its run was made on")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith("|") and {"Corner", "vdd (V)", *ACCESS_COLUMNS} <= set(table_cells(line))]
    if len(starts) != 1:
        raise PlotError(f"{path} holds {len(starts)} tables of access time against supply, not one")
    header = table_cells(lines[starts[0]])
    table = {}
    for number, line in enumerate(lines[starts[0] + 2:], start=starts[0] + 3):
        if not line.startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(header):
            raise PlotError(f"{path}, line {number} has {len(cells)} cells, not {len(header)}")
        entry = dict(zip(header, cells))
        try:
            key = (entry["Corner"], float(entry["vdd (V)"]))
            figures = {}
            for setting in ("fast", "robust"):
                errors = int(entry[f"errors_{setting}"])
                # a setting that read wrong data has no access time, whatever its cell holds
                figures[f"access_{setting}_ns"] = None if errors else float(entry[f"access_{setting}_ns"])
                figures[f"errors_{setting}"] = errors
        except ValueError as error:
            raise PlotError(f"{path}, line {number}: {error}") from None
        if key in table:
            raise PlotError(f"{path}, line {number}: {key[0]} at {key[1]} V appears twice")
        table[key] = figures
    if not table:
        raise PlotError(f"{path}: the access table has no rows")
    return {"commit": commits.pop(), "table": table}


def access_data(record, rows, corners):
    access = read_access(record)
    fast, robust = rows.get("access_fast"), rows.get("access_robust")
    if fast is None or robust is None:
        raise PlotError("the limits hold no rows access_fast and access_robust")
    slow = fast["corners"]
    if robust["corners"] != slow or len(slow) != 1:
        raise PlotError("access_fast and access_robust are not held at one and the same corner")
    present = {corner for corner, _ in access["table"]}
    if slow[0] not in present:
        raise PlotError(f"{record} holds no read at {slow[0]}, where the access limits apply")
    supplies = [corner["vdd"] for corner in corners.values()]
    return access | {"slow": slow[0], "fast_limit": row_limit(rows, "access_fast"),
                     "robust_limit": row_limit(rows, "access_robust"), "supply": (min(supplies), max(supplies))}


def figure(pyplot):
    return pyplot.subplots(figsize=SIZE, dpi=DPI)


def note(axes, text):
    axes.annotate(text, xy=(1, 0), xycoords="figure fraction", xytext=(-4, 4), textcoords="offset points",
                  ha="right", va="bottom", fontsize=7, color="0.4")


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)
    return path


def plot_histogram(pyplot, data, name, path):
    fig, axes = figure(pyplot)
    samples, mean, sigma = data["samples"], data["mean"], data["sigma"]
    width = 2.0
    low = width * math.floor(min(samples) / width)
    high = width * math.ceil(max(samples) / width)
    bins = [low + width * step for step in range(round((high - low) / width) + 1)]
    axes.hist(samples, bins=bins, color="#8fb3d9", edgecolor="#305f8c", label=f"{len(samples)} samples")

    # normal curve scaled to counts a bin
    span = max(abs(low - mean), abs(high - mean), 4 * sigma)
    points = [mean - span + 2 * span * step / 200 for step in range(201)]
    curve = [len(samples) * width * math.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
             for x in points]
    axes.plot(points, curve, color="#c0392b", label=f"normal, mean {mean:.2f} mV, sigma {sigma:.2f} mV")

    axes.set_xlabel("Input-referred offset (mV)")
    axes.set_ylabel(f"Samples per {width:g} mV")
    axes.set_title(f"Sense amplifier offset, {data['corner']}, extracted core")
    axes.legend(fontsize=8, loc="upper left")
    note(axes, f"Transistors, {name}")
    return save(pyplot, fig, path)


def plot_corners(pyplot, data, name, path):
    fig, axes = figure(pyplot)
    corners = list(data["transistors"])
    positions = range(len(corners))
    axes.bar([x - 0.2 for x in positions], [data["transistors"][corner] for corner in corners], width=0.4,
             color="#8fb3d9", edgecolor="#305f8c", label="Transistors, extracted core")
    axes.bar([x + 0.2 for x in positions], [data["model"][corner] for corner in corners], width=0.4,
             color="#f0c27b", edgecolor="#a6701c", label="Model")
    axes.axhline(data["limit"], color="#c0392b", linestyle="--", label=f"Limit, {data['limit']:g} mV")
    axes.set_xticks(list(positions), corners, fontsize=7)
    axes.set_ylabel("Offset sigma (mV)")
    axes.set_xlabel("Corner")
    axes.set_title("Sense amplifier offset sigma by corner")
    axes.set_ylim(0, max(data["limit"], *data["transistors"].values(), *data["model"].values()) * 1.25)
    axes.legend(fontsize=8, loc="upper left", ncol=3)
    note(axes, name)
    return save(pyplot, fig, path)


def plot_access(pyplot, data, path):
    fig, axes = figure(pyplot)
    colours = {data["slow"]: "#c0392b"}
    palette = iter(["#305f8c", "#2e8b57", "#7d3c98"])
    for corner in sorted({corner for corner, _ in data["table"]}, key=lambda corner: corner != data["slow"]):
        colour = colours.setdefault(corner, next(palette))
        supplies = sorted(vdd for name, vdd in data["table"] if name == corner)
        for setting, style in (("fast", "o-"), ("robust", "s--")):
            times = [data["table"][(corner, vdd)][f"access_{setting}_ns"] for vdd in supplies]
            axes.plot(supplies, [math.nan if time is None else time for time in times], style, color=colour,
                      label=f"{corner}, {setting}")
            failed = [vdd for vdd, time in zip(supplies, times) if time is None]
            if failed:
                axes.plot(failed, [0.2] * len(failed), "x", color=colour, markersize=8,
                          label=f"{corner}, {setting}, read failed")

    low, high = data["supply"]
    axes.axvspan(low, high, color="0.92", zorder=0, label="Specified supply")
    for limit, style in ((data["fast_limit"], "-"), (data["robust_limit"], "--")):
        axes.axhline(limit, color=colours[data["slow"]], linestyle=style, linewidth=0.8, alpha=0.6)
        axes.annotate(f"limit at {data['slow']}, {limit:.1f} ns", xy=(1, limit), xycoords=("axes fraction", "data"),
                      xytext=(-4, 3), textcoords="offset points", ha="right", fontsize=7, color=colours[data["slow"]])

    axes.set_xlabel("Supply vdd (V)")
    axes.set_ylabel("Clock to valid data (ns)")
    axes.set_title("Access time against supply, extracted core")
    # headroom above the upper limit keeps the legend clear of it
    axes.set_ylim(0, data["robust_limit"] * 1.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    note(axes, f"Read bench, commit {data['commit']}")
    return save(pyplot, fig, path)


def failure_data(run):
    try:
        amplifiers = corner_amplifiers(run)
    except ParameterError as error:
        raise PlotError(str(error)) from None
    return amplifiers


def plot_failure(pyplot, amplifiers, name, path):
    fig, axes = figure(pyplot)
    splits = [0.001 * step for step in range(10, 81)]
    for corner, amplifier in amplifiers.items():
        probabilities = [buffer_failure(amplifier, split) for split in splits]
        axes.semilogy([split * 1e3 for split in splits], probabilities, label=corner)
    for probability in (1e-6, 1e-9):
        axes.axhline(probability, color="0.5", linestyle=":", linewidth=0.8)
        worst = max(split_for(amplifier, probability) for amplifier in amplifiers.values())
        axes.annotate(f"{probability:g} at {worst * 1e3:.1f} mV", xy=(worst * 1e3, probability), xytext=(4, 4),
                      textcoords="offset points", fontsize=7, color="0.3")
    axes.set_ylim(1e-12, 1.5)
    axes.set_xlabel("Bitline split at sense enable (mV)")
    axes.set_ylabel("Probability of a read error")
    axes.set_title(f"64 kb buffer, {amplifier_count()} sense amplifiers, every bit read once")
    axes.legend(fontsize=7, loc="lower left")
    note(axes, f"Model: extracted mean and sigma, noise estimate, {name}")
    return save(pyplot, fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the datasheet from one signoff run and the supply sweep.")
    parser.add_argument("run", type=Path, help="folder of the signoff run, for example build/signoff/howlatch")
    parser.add_argument("record", type=Path, help="record of the supply sweep, runs/access-supply.md")
    parser.add_argument("--name", required=True, help="name of the signoff run, written on plots from it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "howlatch.limits.toml")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"some of {', '.join(PLOTS)}, with commas")
    options = parser.parse_args(argv)

    chosen = [plot for plot in options.plots.split(",") if plot]
    unknown = [plot for plot in chosen if plot not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--plots takes some of {', '.join(PLOTS)}")

    # every input is read and checked before any plot is written
    try:
        rows, corners = read_limits(options.limits)
        data = {}
        if "offset_histogram" in chosen or "offset_corners" in chosen:
            values = read_values(options.run / "spec" / "values.csv")
        if "offset_histogram" in chosen:
            data["offset_histogram"] = histogram_data(options.run, values, rows)
        if "offset_corners" in chosen:
            data["offset_corners"] = corners_data(options.run, values, rows)
        if "access_supply" in chosen:
            data["access_supply"] = access_data(options.record, rows, corners)
        if "failure_split" in chosen:
            data["failure_split"] = failure_data(options.run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    options.out.mkdir(parents=True, exist_ok=True)
    written = []
    if "offset_histogram" in data:
        written.append(plot_histogram(pyplot, data["offset_histogram"], options.name, options.out / "offset_histogram.png"))
    if "offset_corners" in data:
        written.append(plot_corners(pyplot, data["offset_corners"], options.name, options.out / "offset_corners.png"))
    if "access_supply" in data:
        written.append(plot_access(pyplot, data["access_supply"], options.out / "access_supply.png"))
    if "failure_split" in data:
        written.append(plot_failure(pyplot, data["failure_split"], options.name, options.out / "failure_split.png"))
    for path in written:
        print(f"wrote {path}, {path.stat().st_size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
