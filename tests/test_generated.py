import importlib.util
from pathlib import Path

from howlatch import stimulus

ROOT = Path(__file__).resolve().parent.parent


def test_stimulus_includes_are_current(tmp_path):
    stimulus.main(["--folder", str(tmp_path)])
    for name in ("checkerboard.inc", "read.inc", "read_slow.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), f"rerun make generated: {name} is stale"


def test_array_netlist_is_current():
    spec = importlib.util.spec_from_file_location("array", ROOT / "cells" / "array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (ROOT / "cells" / "array.spice").read_text(), "rerun make generated: array.spice is stale"
