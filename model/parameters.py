import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

from model.kit import DRAWS

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "build" / "model" / "parameters.json"

CORNERS = ("tt_1p20V_27C", "ss_1p08V_105C", "ff_1p32V_m40C", "sf_1p08V_m40C", "fs_1p32V_105C")

DEVICE_FIELDS = ("device", "model", "group", "width", "length", "sigmas", "weights")


class ParameterError(ValueError):
    pass


def number(value, what):
    """A finite float, or ParameterError naming the figure."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise ParameterError(f"{what} is {value!r}, not a finite number")
    return result


def printed(path, name):
    """The figure `name = number` that a command bench printed in its log."""
    if not Path(path).is_file():
        raise ParameterError(f"{path} is missing")
    found = [line.split("=", 1)[1] for line in Path(path).read_text().splitlines()
             if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise ParameterError(f"{path} prints {name} {len(found)} times, not once")
    return number(found[0], f"{name} in {path}")


def row_value(values_csv, row, corner):
    """A row's value at one corner from signoff's spec/values.csv."""
    if not Path(values_csv).is_file():
        raise ParameterError(f"{values_csv} is missing")
    with open(values_csv, newline="") as handle:
        found = [entry["value"] for entry in csv.DictReader(handle)
                 if entry.get("row") == row and entry.get("where", "").split(",")[0].split()[0] == corner]
    if len(found) != 1:
        raise ParameterError(f"{values_csv} holds {len(found)} values of {row} at {corner}, not one")
    return number(found[0], f"{row} at {corner}")


def sensitivity(path):
    if not Path(path).is_file():
        raise ParameterError(f"{path} is missing")
    try:
        table = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    devices = []
    for index, row in enumerate(table.get("devices") or []):
        missing = [field for field in DEVICE_FIELDS if field not in row]
        if missing:
            raise ParameterError(f"{path}: device {index} lacks {', '.join(missing)}")
        entry = {field: row[field] for field in DEVICE_FIELDS[:3]}
        entry.update({field: number(row[field], f"{field} of {row['device']} in {path}") for field in DEVICE_FIELDS[3:5]})
        for field in DEVICE_FIELDS[5:]:
            if not isinstance(row[field], dict) or set(row[field]) != set(DRAWS):
                raise ParameterError(f"{path}: {field} of {row['device']} must give {', '.join(DRAWS)}")
            entry[field] = {name: number(row[field][name], f"{field} {name} of {row['device']} in {path}")
                            for name in DRAWS}
        if min(entry["sigmas"].values()) <= 0:
            raise ParameterError(f"{path}: a sigma of {row['device']} is not positive")
        devices.append(entry)
    if not devices:
        raise ParameterError(f"{path} lists no device")
    nodes = table.get("operating_point")
    if not isinstance(nodes, dict) or not nodes:
        raise ParameterError(f"{path} gives no operating point")
    return {"offset_nominal": number(table.get("offset_nominal"), f"offset_nominal in {path}"),
            "operating_point": {name: number(value, f"node {name} in {path}") for name, value in nodes.items()},
            "fixture_gain": abs(number(table.get("first_gain"), f"first_gain in {path}")),
            "window": number(table.get("window"), f"window in {path}"),
            "devices": devices}


def collect(folder, corners=CORNERS):
    """The model's inputs at each corner, from one `signoff sim` of sense_amp_block, sensitivity and noise."""
    folder = Path(folder)
    parameters = {}
    for corner in corners:
        entry = sensitivity(folder / "spec" / "sensitivity" / corner / "sensitivity.json")
        entry["gain_first"] = row_value(folder / "spec" / "values.csv", "first_stage_gain", corner)
        entry["noise"] = printed(folder / "spec" / "noise" / corner / "command.log", "noise_uv") * 1e-6
        if entry["gain_first"] <= 0 or entry["noise"] < 0:
            raise ParameterError(f"{corner}: gain {entry['gain_first']} and noise {entry['noise']} are out of range")
        parameters[corner] = entry
    return parameters


def load(path, corner):
    if not Path(path).is_file():
        raise ParameterError(f"{path} is missing; make model writes it")
    try:
        parameters = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if corner not in parameters:
        raise ParameterError(f"{path} holds no parameters at {corner}")
    return parameters[corner]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gather the model's block figures into one file.")
    parser.add_argument("folder", help="the --out folder of the block benches' signoff sim")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        parameters = collect(arguments.folder)
    except ParameterError as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"model parameters: {len(parameters)} corners written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
