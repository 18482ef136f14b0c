import re
from dataclasses import dataclass
from pathlib import Path

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")

# mismatch groups of the core, as the subcircuits pass them to mm_ok
GROUPS = ("mm_input", "mm_load", "mm_second", "mm_periphery")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    group: str

    @property
    def instance(self):
        """The kit's OSDI instance inside the device's subcircuit, as ngspice names it."""
        return f"n.{self.path}.n{self.model}"

    def parameter(self, name):
        return f"@{self.instance}[{name}]"

    @property
    def nets(self):
        return (self.drain, self.gate, self.source)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def length(value):
    """A SPICE length such as 2.5u or 0.6e-6, in metres."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u|n|m)?", value.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the length {value!r}")
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1].lower()] = {"ports": ports, "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current["lines"].append(words)
    return found


def transistors(netlist, top, instance):
    """Every transistor of subcircuit `top`, instanced as `instance`, with its nets named at the top's ports.

    Nets inside a level below the top carry the path of that level, with dots, so that a device is found
    on dl whether the core is flat or hierarchical.
    """
    cells = subcircuits(Path(netlist).read_text())
    if top not in cells:
        raise NetlistError(f"{netlist} holds no subcircuit {top}")
    found = []
    _walk(cells, top, instance.lower(), {port: port for port in cells[top]["ports"]}, "", found)
    if not found:
        raise NetlistError(f"subcircuit {top} holds no transistor")
    return found


def _walk(cells, name, path, nets, prefix, found):
    for words in cells[name]["lines"]:
        terminals = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = terminals[-1].lower()
        terminals = terminals[:-1]
        here = f"{path}.{words[0].lower()}"
        local = [nets.get(net, prefix + net) for net in terminals]
        if model in TRANSISTORS:
            if len(local) != 4:
                raise NetlistError(f"{here}: a transistor needs four nets")
            group = re.fullmatch(r"\{\s*(\w+)\s*\}", parameters.get("mm_ok", ""))
            found.append(Device(here, model, *local, length(parameters["w"]), length(parameters["l"]),
                                group.group(1).lower() if group else "kit"))
        elif model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(local):
                raise NetlistError(f"{here}: {len(local)} nets for the {len(ports)} ports of {model}")
            _walk(cells, model, here, dict(zip(ports, local)), f"{prefix}{words[0].lower()}.", found)


def carries_current(device, supplies=("vdd", "vdd_sense", "vss")):
    """False for a dummy, whose drain, gate and source are all tied to the rails."""
    return not all(net in supplies for net in device.nets)


def named_device(devices):
    """The first input device on gatep, whose threshold draw the offset and model benches both print."""
    for device in devices:
        if device.group == "mm_input" and device.gate.endswith("gatep"):
            return device
    raise NetlistError("the core holds no input device on gatep")
