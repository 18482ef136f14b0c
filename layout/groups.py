import argparse
import re
import sys
from pathlib import Path

# Magic's extraction drops the schematic's mm_ok parameters, so every drawn device would carry mismatch
# in every run. This gives each extracted transistor the mismatch group of the schematic device that it
# matches by model and nets, and gives the extracted subcircuit the schematic's group parameters, so the
# benches can still set mm_input, mm_load, mm_second and mm_periphery on the extracted core.

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("vdd", "vdd_sense", "vss")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def split_parameters(words):
    nets, parameters = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            nets.append(word)
    return nets, parameters


def read_subcircuits(path, subcircuits=None):
    """Subcircuits of a schematic file and the files that it includes, by name."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(Path(path).parent / words[1].strip("'\""), subcircuits)
        elif keyword == ".subckt":
            ports, defaults = split_parameters(words[2:])
            current = {"ports": ports, "defaults": defaults, "instances": []}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets, parameters = split_parameters(words[1:])
            current["instances"].append((words[0], nets[:-1], nets[-1], parameters))
    return subcircuits


def resolve(value, environment):
    """A parameter value in terms of the top cell's parameters."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", value)
    if match:
        name = match.group(1).lower()
        if name not in environment:
            raise NetlistError(f"parameter {name} is not defined")
        return environment[name]
    return value


def flatten(subcircuits, top):
    """Transistors of the top cell, each as (model, drain, gate, source, bulk, mm_ok)."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the schematic")
    environment = {name: "{" + name + "}" for name in subcircuits[top]["defaults"]}
    nets = {port: port for port in subcircuits[top]["ports"]}
    devices = []
    walk(subcircuits, top, "", nets, environment, devices)
    return devices


def walk(subcircuits, name, prefix, nets, environment, devices):
    cell = subcircuits[name]
    for instance, terminals, model, parameters in cell["instances"]:
        def net(local):
            return nets.get(local, prefix + local)

        if model in TRANSISTORS:
            if len(terminals) != 4:
                raise NetlistError(f"{prefix}{instance}: a transistor needs four nets")
            group = resolve(parameters.get("mm_ok", "1"), environment)
            devices.append((model, *[net(terminal) for terminal in terminals], group))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(terminals) != len(child["ports"]):
                raise NetlistError(f"{prefix}{instance}: {len(terminals)} nets for {len(child['ports'])} ports")
            inner = {port: net(terminal) for port, terminal in zip(child["ports"], terminals)}
            scope = dict(child["defaults"])
            scope.update({key: resolve(value, environment) for key, value in parameters.items()})
            walk(subcircuits, model, f"{prefix}{instance}_", inner, scope, devices)


def device_key(model, drain, gate, source, bulk):
    return (model, gate, bulk, frozenset((drain, source)))


def group_table(devices):
    table = {}
    for model, drain, gate, source, bulk, group in devices:
        key = device_key(model, drain, gate, source, bulk)
        if table.setdefault(key, group) != group:
            raise NetlistError(f"devices on {gate} between {drain} and {source} are in two groups")
    return table


def is_dummy(drain, gate, source):
    return all(net in SUPPLIES for net in (drain, gate, source))


def annotate(extracted_path, subcircuits, top, output_path):
    """Write the extracted netlist with group parameters. Returns the counts of matched and dummy devices."""
    table = group_table(flatten(subcircuits, top))
    defaults = subcircuits[top]["defaults"]
    lines = Path(extracted_path).read_text().splitlines()
    out, matched, dummies, header = [], 0, 0, False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != top:
                raise NetlistError(f"{extracted_path}: subcircuit {words[1]}, expected {top}")
            header = True
            line += " " + " ".join(f"{key}={value}" for key, value in defaults.items())
        elif words and words[0][0] in "Xx" and len(words) > 5 and words[5] in TRANSISTORS:
            drain, gate, source, bulk, model = words[1:6]
            key = device_key(model, drain, gate, source, bulk)
            if key in table:
                line += f" mm_ok={table[key]}"
                matched += 1
            elif is_dummy(drain, gate, source):
                dummies += 1
            else:
                raise NetlistError(f"{extracted_path}: {words[0]} ({model} on {gate} between {drain} and "
                                   f"{source}) matches no schematic device")
        out.append(line)
    if not header:
        raise NetlistError(f"{extracted_path}: no .subckt line")
    if matched == 0:
        raise NetlistError(f"{extracted_path}: no transistor matched")
    Path(output_path).write_text("\n".join(out) + "\n")
    return matched, dummies


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(arguments.schematic)
        matched, dummies = annotate(arguments.extracted, subcircuits, arguments.cell, arguments.output)
    except (OSError, NetlistError) as error:
        print(f"groups: {error}", file=sys.stderr)
        return 1
    print(f"groups: {matched} transistors grouped, {dummies} dummies left at the kit's default")
    return 0


if __name__ == "__main__":
    sys.exit(main())
