import os
import re
from dataclasses import dataclass
from pathlib import Path

MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


class KitError(ValueError):
    pass


# the kit's four draws on each device, and the value of each without mismatch
DRAWS = ("delvto", "factuo", "w", "l")


@dataclass(frozen=True)
class Mismatch:
    """The kit's draws on one device kind: threshold and current factor for a 1 um2 gate, width and length."""

    threshold_v_um: float
    current_factor_um: float
    width_m: float
    length_m: float

    def threshold_sigma(self, width, length):
        return self.threshold_v_um / area_root(width, length)

    def sigmas(self, width, length):
        """Sigma of each draw of a device of this size, by the name of its instance parameter."""
        return {"delvto": self.threshold_sigma(width, length),
                "factuo": self.current_factor_um / area_root(width, length),
                "w": self.width_m, "l": self.length_m}


def nominal(name, width, length):
    """The value of a drawn instance parameter without mismatch."""
    return {"delvto": 0.0, "factuo": 1.0, "w": width, "l": length}[name]


def area_root(width, length):
    """Root of the gate area in um, as the kit's mismatch library forms it."""
    if width <= 0 or length <= 0:
        raise KitError(f"a device of {width} by {length} m has no area")
    return (width * length * 1e12) ** 0.5


def read_mismatch(path=None):
    """The mismatch parameters of sg13_lv_nmos and sg13_lv_pmos, read from the kit's library."""
    if path is None:
        if "PDK_ROOT" not in os.environ:
            raise KitError("PDK_ROOT is not set")
        path = Path(os.environ["PDK_ROOT"]) / MISMATCH_LIBRARY
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", line)
        if match:
            values[(match.group(1), match.group(2))] = float(match.group(3))
    kinds = {}
    for kind in ("nmos", "pmos"):
        missing = [name for name in ("delvto", "factuo", "dw", "dl") if (kind, name) not in values]
        if missing:
            raise KitError(f"{path} gives no {', '.join(missing)} for sg13_lv_{kind}")
        kinds[f"sg13_lv_{kind}"] = Mismatch(values[(kind, "delvto")], values[(kind, "factuo")],
                                            values[(kind, "dw")], values[(kind, "dl")])
    return kinds
