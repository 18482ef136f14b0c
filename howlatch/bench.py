import os
from pathlib import Path


def command_files():
    """The run folder, header and netlist that signoff gives a command bench, or KeyError naming the one missing."""
    return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def standard_cells():
    """The kit's standard-cell netlist. A command bench gets only the listed cells, so it reads the drivers here."""
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def amplifier_path(netlist, core):
    """Prefix of the sense amplifier's nets inside the core instance `core`.

    On the schematic the amplifier is the instance xsa of core. The extracted core is flat, and Magic joins
    the levels of a net's name with underscores, so the same net is xsa_q there.
    """
    body, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not body:
        raise ValueError(f"{netlist} holds no subcircuit core")
    if any(words[0].lower() == "xsa" for words in body):
        return f"{core}.xsa."
    if any(word.startswith("xsa_") for words in body for word in words[1:5]):
        return f"{core}.xsa_"
    raise ValueError(f"{netlist}: the core holds no sense amplifier xsa")
