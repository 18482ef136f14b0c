import os
from pathlib import Path


def command_files():
    """The run folder, header and netlist that signoff gives a command bench, or KeyError naming the one missing."""
    return tuple(os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def standard_cells():
    """The kit's standard-cell netlist. A command bench gets only the listed cells, so it reads the drivers here."""
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
