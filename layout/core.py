import os
import re

import pya

# Run as: klayout -zz -r layout/core.py -rd output=build/gds/core.gds [-rd cells=cells]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, which loads the SG13_dev PCells.

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "metal2.pin": (10, 2), "metal2.text": (10, 25),
    "via2": (29, 0), "metal3": (30, 0), "metal3.pin": (30, 2), "metal3.text": (30, 25),
    "via3": (49, 0), "metal4": (50, 0), "metal4.pin": (50, 2), "metal4.text": (50, 25), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "boundary": (189, 4),
}

# one slot a device, three slots a column
# A slot is 1.05 um, so that the 0.22 um equalizer, whose PCell widens its contacted ends, keeps 0.21 um of
# active spacing to its neighbours.
SLOT = 1050
PITCH = 3 * SLOT
COLUMNS = 4
WIDTH = COLUMNS * PITCH
CENTER = WIDTH // 2

TRACK = 420
WIDE_TRACK = 630
VIA_HALF = 145
M2_MIN_LENGTH = 720
M3_MIN_LENGTH = 720

# distances from a row's devices to the nearest track of the channel beside it
SD_MARGIN = 600
SENSE_SD_MARGIN = 420
GATE_MARGIN = 800
STRIP_MARGIN = 500
EDGE_MARGIN = 600

# The column rows fill the width, so their actives lie 0.12 um inside the boundary. The wells and the pSD reach
# past it as far as in the kit's standard cells, where abutted cells share them.
WELL_OVERHANG = 240

# column riser positions, mirrored about the column centre
BL_RISER, BLB_RISER = 1050, 2100
SELECT_RISER, SELECT_N_RISER = 260, 2890
DATA_RISER = 1575

DL_X = PITCH + DATA_RISER
DLB_X = WIDTH - DL_X
VDD_X = DATA_RISER
VSS_X = WIDTH - DATA_RISER

# risers of the select and write rows, in slots that the bitline and select risers leave free below the pass rows
# col0_n stands on the far side of dl from the other address lines. Beside it at 4.2 um it carried 2.25 fF to dl
# and 0.06 fF to dlb.
COLUMN_RISER_X = {"col_en": 1050, "col1": 260, "col0": 2100, "col1_n": 3410, "col0_n": 5460,
                  "wen_n": 9190, "wen": 9710, "din": 10500, "din_n": 11550}

# the shared lines, which cross the cell from edge to edge so that abutted cores join them, with the section
# that holds the crossing and the net's name there
SHARED = {"vdd": ("columns", "vdd"), "vss": ("columns", "vss"), "vdd_sense": ("sense", "vdd"),
          "pre_n": ("columns", "pre_n"), "col_en": ("columns", "col_en"), "col0": ("columns", "col0"),
          "col1": ("columns", "col1"), "wen": ("columns", "wen"), "sae": ("sense", "sae"), "saeb": ("sense", "saeb")}


def micron(text):
    return round(float(text[:-1]) * 1000)


def size(nanometres):
    return f"{nanometres / 1000:g}u"


def centred(low, high, length):
    """Stretch a span to a minimum length about its middle, on the 10 nm grid."""
    if high - low >= length:
        return low, high
    middle = (low + high) // 20 * 10
    return middle - length // 2, middle + length // 2


# schematic
def logical_lines(path):
    lines = []
    with open(path) as source:
        for raw in source:
            text = raw.split("$", 1)[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text.strip())
    return lines


def read_cells(folder):
    """Transistors and capacitors of every subcircuit in the folder, by subcircuit and instance."""
    cells = {}
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".spice"):
            continue
        current = None
        for line in logical_lines(os.path.join(folder, name)):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1], {})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                model = nets[-1]
                numeric = all(re.fullmatch(r"[0-9.]+u", parameters.get(key, "")) for key in ("w", "l"))
                if model in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim") and numeric:
                    current[words[0]] = {"model": model, "nets": nets[:-1], "w": micron(parameters["w"]),
                                         "l": micron(parameters["l"])}
    return cells


class Sizes:
    """Device sizes of the schematic, with a record of how much of each sense amplifier device is drawn."""

    def __init__(self, folder):
        self.cells = read_cells(folder)
        self.drawn = {}

    def of(self, cell, instance):
        entry = self.cells[cell][instance]
        return size(entry["w"]), size(entry["l"])

    def device(self, instance, fraction=1):
        entry = self.cells["sense_amp"][instance]
        width = round(entry["w"] * fraction / 10) * 10
        self.drawn[instance] = self.drawn.get(instance, 0) + width
        drain, gate, source = entry["nets"][:3]
        return {"w": size(width), "l": size(entry["l"]), "drain": drain, "gate": gate, "source": source}

    def check_sense_amp(self):
        """Every transistor of the sense amplifier drawn, and drawn whole."""
        for instance, entry in self.cells["sense_amp"].items():
            if entry["model"] == "cap_cmim":
                continue
            if self.drawn.get(instance) != entry["w"]:
                raise ValueError(f"sense_amp {instance}: {self.drawn.get(instance, 0)} nm of {entry['w']} nm drawn")


# rows, channels and risers
def channel(name, tracks, pitch=TRACK, crossing=(), balanced=(), fixed=None, taps=(), twisted=None, twist_pitch=None):
    """Tracks of a channel from the top down. A twisted pair, two adjacent tracks, changes places at the axis."""
    nets = [net for track in tracks for net in track]
    if len(nets) != len(set(nets)):
        raise ValueError(f"a net has two tracks in channel {name}")
    if twisted and [[twisted[0]], [twisted[1]]] != tracks[tracks.index([twisted[0]]):tracks.index([twisted[0]]) + 2]:
        raise ValueError(f"the twisted pair of channel {name} needs two adjacent tracks")
    return {"type": "channel", "name": name, "tracks": tracks, "pitch": pitch, "crossing": set(crossing),
            "balanced": list(balanced), "fixed": bool(twisted) or pitch < 470 if fixed is None else fixed,
            "taps": list(taps), "twisted": twisted, "twist_pitch": twist_pitch or pitch}


def row(name, kind, devices, flip=False, taps=(), sd_margin=SD_MARGIN):
    """A row of single-finger devices. Its source and drain pins reach the channel above and its gates the
    channel below, or the other way round when flipped."""
    return {"type": "row", "name": name, "kind": kind, "devices": devices, "flip": flip, "taps": list(taps),
            "sd_margin": sd_margin}


def strip(name, kind, vias, down=True, length=WIDTH - 2 * 300):
    """A tap strip across the cell, joined to the supply track of the channel below it, or above it."""
    return {"type": "row", "name": name, "kind": kind, "devices": [], "flip": down, "taps": [],
            "strip": {"vias": vias, "length": length}, "sd_margin": STRIP_MARGIN}


def riser(net, x, stops, top=False, bottom=False, layer="metal3"):
    return {"net": net, "x": x, "stops": stops, "top": top, "bottom": bottom, "layer": layer}


def device(x, w, gate, left, right, l="0.13u", **extra):
    return {"x": x, "w": w, "l": l, "gate": gate, "left": left, "right": right, **extra}


def placed(x, part):
    """A piece placed with its gate at x."""
    extra = {key: value for key, value in part.items() if key in ("tie", "join")}
    return device(x, part["w"], part["gate"], part["left"], part["right"], part["l"], **extra)


def active_length(l, w="1u"):
    # the PCell widens the contacted ends of a device narrower than 0.3 um
    return micron(l) + (740 if micron(w) < 300 else 680)


def mirrored(pairs, gap, centre=None):
    """Devices outward from the axis: each pair (left device, right device), each device as from piece()."""
    devices = []
    edge = gap // 2
    if centre:
        devices.append(placed(CENTER, centre))
        edge = active_length(centre["l"], centre["w"]) // 2 + gap
    for left, right in pairs:
        edge += left.get("space", 0)
        length = active_length(left["l"], left["w"])
        offset = edge + length // 2
        devices.append(placed(CENTER - offset, left))
        devices.append(placed(CENTER + offset, right))
        edge += length + gap
    return devices


def sequence(pieces, gap, middle=CENTER):
    """Devices left to right, centred on a place."""
    lengths = [active_length(piece["l"], piece["w"]) for piece in pieces]
    x = middle - (sum(lengths) + gap * (len(pieces) - 1)) // 2
    devices = []
    for part, length in zip(pieces, lengths):
        devices.append(placed(x + length // 2, part))
        x += length + gap
    return devices


def piece(part, left, right):
    """A device of the schematic with the named terminals on its left and right."""
    return {"w": part["w"], "l": part["l"], "gate": part["gate"], "left": part[left], "right": part[right]}


def dummy(part, net):
    """A dummy of a device's size, its source and drain tied to its gate beside it."""
    return {"w": part["w"], "l": part["l"], "gate": net, "left": net, "right": net, "tie": True}


def joined(pair_of_pieces):
    """A mirrored pair whose inner pins join the dummies inside them on Metal1 instead of a track."""
    left, right = pair_of_pieces
    return (dict(left, join="right"), dict(right, join="left"))


def stub_pins(drawing, kind, entry):
    """The pins of a device that reach a track."""
    if entry.get("tie"):
        return ()
    pins = drawing.pins(kind, entry)
    return tuple(pin for pin, side in zip(pins, ("left", "right")) if entry.get("join") != side)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.devices = {}
        self.risers = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, net, x, y, half_x=100, half_y=100):
        self.box(f"{layer}.pin", x - half_x, y - half_y, x + half_x, y + half_y)
        self.cell.shapes(self.layers[f"{layer}.text"]).insert(pya.Text(net, x, y))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(self.devices[key].cell_index(), pya.Trans(x, y)))
        return self.devices[key]

    def geometry(self, kind, w, l):
        """The PCell of a single-finger device, with its gate centre, pins, active extent and gate, cached."""
        key = (kind, w, l)
        if key not in self.devices:
            device = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
            gate = device.bbox_per_layer(self.layers["gatpoly"])
            strips = sorted({(shape.box.left + shape.box.right) // 2
                             for shape in device.shapes(self.layers["metal1"]).each()})
            active = device.bbox_per_layer(self.layers["activ"])
            centre = (gate.left + gate.right) // 2
            self.devices[key] = {"cell": device, "centre": centre, "left": strips[0] - centre,
                                 "right": strips[-1] - centre, "active": (active.left - centre, active.right - centre),
                                 "gate": (gate.bottom, gate.top)}
        return self.devices[key]

    def pins(self, kind, entry):
        geometry = self.geometry(kind, entry["w"], entry["l"])
        return ((entry["x"] + geometry["left"], entry["left"]), (entry["x"] + geometry["right"], entry["right"]))

    def transistor(self, kind, gate_x, y, w, l):
        """Place a single-finger device by its gate centre and return its pins, active extent and gate ends."""
        geometry = self.geometry(kind, w, l)
        origin = gate_x - geometry["centre"]
        self.cell.insert(pya.CellInstArray(geometry["cell"].cell_index(), pya.Trans(origin, y)))
        return {"left": gate_x + geometry["left"], "right": gate_x + geometry["right"],
                "active": (gate_x + geometry["active"][0], gate_x + geometry["active"][1]),
                "gate_bottom": y + geometry["gate"][0], "gate_top": y + geometry["gate"][1]}

    def via1(self, x, y):
        self.box("via1", x - 95, y - 95, x + 95, y + 95)
        self.box("metal1", x - 105, y - VIA_HALF, x + 105, y + VIA_HALF)

    def via2(self, x, y):
        self.box("via2", x - 95, y - 95, x + 95, y + 95)

    def via3(self, x, y):
        self.box("via3", x - 95, y - 95, x + 95, y + 95)
        self.box("metal3", x - 100, y - M3_MIN_LENGTH // 2, x + 100, y + M3_MIN_LENGTH // 2)
        self.box("metal4", x - 100, y - M3_MIN_LENGTH // 2, x + 100, y + M3_MIN_LENGTH // 2)

    def via4(self, x, y):
        self.box("via4", x - 95, y - 95, x + 95, y + 95)
        self.box("metal4", x - 100, y - M3_MIN_LENGTH // 2, x + 100, y + M3_MIN_LENGTH // 2)

    def riser(self, net, x):
        return next(entry for entry in self.risers[net] if entry["x"] == x)

    def extend(self, net, x, y):
        """Stretch a riser to reach a place above or below it."""
        entry = self.riser(net, x)
        entry["low"], entry["high"] = min(entry["low"], y - VIA_HALF), max(entry["high"], y + VIA_HALF)
        self.box(entry["layer"], x - 100, entry["low"], x + 100, entry["high"])

    def gate_contact(self, x, y, up):
        """Poly pad and contact beyond the device's end, kept 0.18 um of Metal1 away from its source and drain."""
        sign = 1 if up else -1
        for layer, half, near, far in (("gatpoly", 65, 100, 460), ("gatpoly", 150, 160, 460), ("cont", 80, 230, 390),
                                       ("metal1", 80, 180, 440)):
            self.box(layer, x - half, y + sign * near, x + half, y + sign * far)


def side_margin(item, facing_down):
    """Distance from a row's devices to the nearest track on one side."""
    if "strip" in item:
        return STRIP_MARGIN
    sd_down = item["flip"]
    sd_side = sd_down == facing_down
    return item["sd_margin"] if sd_side else GATE_MARGIN


def row_height(item):
    if "strip" in item:
        return 1000 if item["kind"] == "ntap" else 780
    heights = [micron(entry["w"]) for entry in item["devices"]]
    heights += [1000 if item["kind"] == "pmos" else 780] if item["taps"] else []
    return max(heights + [1000])


def place(stack):
    """Vertical plan from the top edge down: the tracks of each channel and the device band of each row."""
    y = 0
    for index, item in enumerate(stack):
        if item["type"] == "channel":
            above = stack[index - 1] if index else None
            first = y - (side_margin(above, True) if above else EDGE_MARGIN)
            # the twisted pair's tracks may stand further apart than the channel's pitch
            item["y"], y = [], first
            for k, track in enumerate(item["tracks"]):
                if k:
                    twisted = item.get("twisted")
                    y -= item["twist_pitch"] if twisted and item["tracks"][k - 1] == [twisted[0]] else item["pitch"]
                item["y"].append(y)
            y = item["y"][-1] if item["y"] else first
        else:
            if index == 0 or stack[index - 1]["type"] != "channel":
                raise ValueError(f"row {item['name']} needs a channel above it")
            item["top"] = y - side_margin(item, False)
            item["bottom"] = item["top"] - row_height(item)
            y = item["bottom"]
    if stack[-1]["type"] != "channel":
        raise ValueError("the stack must end with a channel")
    return 0, y - EDGE_MARGIN


def family(net):
    match = re.fullmatch(r"(bl|blb|select|stack_top|stack_bottom)\d(_n)?", net)
    return match.group(1) + (match.group(2) or "") if match else net


def track_y(item, net, x=None):
    """Height of a net's track in a channel; a net of a twisted pair holds the upper track on its own side."""
    pair = item.get("twisted")
    if pair and net in pair:
        if x is None:
            raise ValueError(f"{net} is twisted in channel {item['name']}, so its track depends on the side")
        upper = item["tracks"].index([pair[0]])
        first_on_left = net == pair[0]
        return item["y"][upper if first_on_left == (x < CENTER) else upper + 1]
    for index, track in enumerate(item["tracks"]):
        if family(net) in track:
            return item["y"][index]
    raise ValueError(f"no track for {net} in channel {item['name']}")


def draw_stack(layout, name, stack, joints, well_groups):
    """Place rows of single-finger devices, with Metal2 tracks in the channels between them and risers across."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    order_tracks(drawing, stack)
    top, bottom = place(stack)
    by_name = {item["name"]: item for item in stack}
    attachments = {}
    stubs = {}

    def attach(channel_item, net, x):
        attachments.setdefault((channel_item["name"], net), []).append(x)

    def neighbour(index, down):
        item = stack[index + (1 if down else -1)]
        if item["type"] != "channel":
            raise ValueError(f"{stack[index]['name']} has no channel beside it")
        return item

    vias = {}

    def stub(channel_item, net, x, y_from):
        # A via closer than the via space to another on the same track is left out, and its pad joins that one.
        target = track_y(channel_item, net, x)
        drawing.box("metal1", x - 80, y_from, x + 80, target)
        existing = vias.setdefault((channel_item["name"], target), [])
        near = [other for other in existing if abs(other - x) < 410]
        if near:
            drawing.box("metal1", min(x, near[0]) - 105, target - VIA_HALF, max(x, near[0]) + 105, target + VIA_HALF)
        else:
            drawing.via1(x, target)
            existing.append(x)
        attach(channel_item, net, x)
        stubs.setdefault(channel_item["name"], []).append((x, min(y_from, target), max(y_from, target), net))

    for index, item in enumerate(stack):
        if item["type"] != "row":
            continue
        sd_down = item["flip"]
        sd_channel = neighbour(index, sd_down)
        gate_channel = neighbour(index, not sd_down) if item["devices"] else None
        supply = "vss" if item["kind"] in ("nmos", "ptap") else "vdd"
        item["active"] = []

        if "strip" in item:
            length = item["strip"]["length"]
            x0 = CENTER - length // 2
            if item["kind"] == "ntap":
                drawing.pcell("ntap1", x0, item["bottom"], w=size(length), l="1u")
            else:
                drawing.pcell("ptap1", x0, item["bottom"], w=size(length), l="0.78u")
            for x in item["strip"]["vias"]:
                start = item["bottom"] + 200 if sd_down else item["top"] - 200
                stub(sd_channel, supply, x, start)
            item["active"] += [x0, x0 + length]
            continue

        for entry in item["devices"]:
            height = micron(entry["w"])
            y0 = item["top"] - height if sd_down else item["bottom"]
            shape = drawing.transistor(item["kind"], entry["x"], y0, entry["w"], entry["l"])
            item["active"] += list(shape["active"])
            for pin_x, net in stub_pins(drawing, item["kind"], entry):
                partner = sd_channel.get("jogs", {}).get((pin_x, net)) if sd_down else None
                if partner is None:
                    stub(sd_channel, net, pin_x, y0 + height - 100 if sd_down else y0 + 100)
                    continue
                jog_y = item["bottom"] - 200
                if sd_channel["y"][0] > item["bottom"] - 630:
                    raise ValueError(f"row {item['name']} leaves no room for a jog above channel {sd_channel['name']}")
                drawing.box("metal1", pin_x - 80, y0 + height - 100, pin_x + 80, jog_y - 80)
                drawing.box("metal1", min(pin_x, partner) - 80, jog_y - 80, max(pin_x, partner) + 80, jog_y + 80)
                stub(sd_channel, net, partner, jog_y)

            # A dummy's source and drain meet its gate pad across the gate's end, and a joined pin meets the
            # dummy beside it halfway up the shorter of the two.
            edge = y0 + height if sd_down else y0
            band = (edge, edge + 440) if sd_down else (edge - 440, edge)
            if entry.get("tie"):
                drawing.box("metal1", shape["left"] - 80, band[0], shape["right"] + 80, band[1])
            if entry.get("join"):
                pin_x = shape[entry["join"]]
                others = [other for other in item["devices"] if other is not entry]
                if entry["join"] == "right":
                    beside = min((other for other in others if other["x"] > entry["x"]), key=lambda d: d["x"])
                    target = drawing.pins(item["kind"], beside)[0][0]
                else:
                    beside = max((other for other in others if other["x"] < entry["x"]), key=lambda d: d["x"])
                    target = drawing.pins(item["kind"], beside)[1][0]
                if not beside.get("tie"):
                    raise ValueError(f"a joined pin in row {item['name']} has no dummy beside it")
                shorter = min(height, micron(beside["w"]))
                middle = (item["top"] - shorter // 2) if sd_down else (item["bottom"] + shorter // 2)
                band = (middle - 150, middle + 150)
                drawing.box("metal1", min(pin_x, target) - 80, band[0], max(pin_x, target) + 80, band[1])

            # The PCell of a narrow device ends its gate 0.1 um short of the widened ends, and under a long gate
            # the gap left a GatPoly notch (Gat.b), so the pad is drawn up to the gate there.
            long_gate = micron(entry["l"]) > 300
            gate_x = entry.get("gate_x", entry["x"])
            if sd_down:
                drawing.gate_contact(gate_x, y0 + height, True)
                if long_gate and shape["gate_top"] < y0 + height + 160:
                    drawing.box("gatpoly", gate_x - 150, shape["gate_top"] - 10, gate_x + 150, y0 + height + 160)
                stub(gate_channel, entry["gate"], gate_x, y0 + height + 300)
            else:
                drawing.gate_contact(gate_x, y0, False)
                if long_gate and shape["gate_bottom"] > y0 - 160:
                    drawing.box("gatpoly", gate_x - 150, y0 - 160, gate_x + 150, shape["gate_bottom"] + 10)
                stub(gate_channel, entry["gate"], gate_x, y0 - 300)

        for x in item["taps"]:
            if item["kind"] == "pmos":
                y0 = item["top"] - 1000 if sd_down else item["bottom"]
                drawing.pcell("ntap1", x - 500, y0, w="1u", l="1u")
                stub(sd_channel, supply, x, y0 + 870 if sd_down else y0 + 130)
            else:
                y0 = item["top"] - 780 if sd_down else item["bottom"]
                drawing.pcell("ptap1", x - 390, y0, w="0.78u", l="0.78u")
                stub(sd_channel, supply, x, y0 + 590 if sd_down else y0 + 190)

    # risers with their vias
    for joint in joints:
        net, x = joint["net"], joint["x"]
        ys = []
        for stop in joint["stops"]:
            channel_item = by_name[stop]
            y = track_y(channel_item, net, x)
            drawing.via2(x, y)
            if joint["layer"] == "metal4":
                drawing.via3(x, y)
            attach(channel_item, net, x)
            ys.append(y)
        y0, y1 = min(ys) - VIA_HALF, max(ys) + VIA_HALF
        if joint["top"]:
            y1 = top
        if joint["bottom"]:
            y0 = bottom
        y0, y1 = centred(y0, y1, M3_MIN_LENGTH)
        drawing.box(joint["layer"], x - 100, y0, x + 100, y1)
        drawing.risers.setdefault(net, []).append({"x": x, "low": y0, "high": y1, "layer": joint["layer"],
                                                   "top": joint["top"], "bottom": joint["bottom"]})

    # Taps in a channel sit on their supply's track, where a row has no room for them.
    for item in stack:
        if item["type"] != "channel":
            continue
        for x, net in item["taps"]:
            y = track_y(item, net, x)
            if net == "vss":
                drawing.pcell("ptap1", x - 390, y - 390, w="0.78u", l="0.78u")
            else:
                drawing.pcell("ntap1", x - 500, y - 500, w="1u", l="1u")
            # A stub's via within the via space on the same track serves the tap as well.
            near = [other for other in vias.get((item["name"], y), []) if abs(other - x) < 410]
            if near:
                drawing.box("metal1", min(x, near[0]) - 105, y - VIA_HALF, max(x, near[0]) + 105, y + VIA_HALF)
            else:
                drawing.via1(x, y)
            attach(item, net, x)

    # Metal2 tracks, one segment a net
    for item in stack:
        if item["type"] != "channel":
            continue
        pair = item.get("twisted")
        if pair:
            draw_twist(drawing, item, pair, attachments)
        for track, y in zip(item["tracks"], item["y"]):
            if not track or (pair and track[0] in pair):
                continue
            spans = []
            nets = [key[1] for key in attachments if key[0] == item["name"] and family(key[1]) in track]
            nets += [net for net in track if net in item["crossing"] and net not in nets]
            if not nets:
                raise ValueError(f"track {track} has no pin in channel {item['name']}")
            for net in nets:
                if net in item["crossing"]:
                    spans.append((0, WIDTH, net))
                    continue
                xs = attachments[(item["name"], net)]
                for group in item["balanced"]:
                    if net in group:
                        xs = [x for member in group for x in attachments.get((item["name"], member), [])]
                x0, x1 = centred(min(xs) - VIA_HALF, max(xs) + VIA_HALF, M2_MIN_LENGTH)
                # a short segment at the edge is widened inward
                shift = max(0, -x0) - max(0, x1 - WIDTH)
                spans.append((x0 + shift, x1 + shift, net))
            spans.sort()
            for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                if start - end < 210:
                    raise ValueError(f"{first} and {second} share a track in channel {item['name']}")
            for x0, x1, net in spans:
                if x0 < 0 or x1 > WIDTH:
                    raise ValueError(f"{net} leaves the cell in channel {item['name']}")
                drawing.box("metal2", x0, y - 100, x1, y + 100)
        check_stubs(item["name"], stubs.get(item["name"], []))

    # wells and implants
    for group in well_groups:
        rows = [by_name[row_name] for row_name in group]
        first, last = rows[0], rows[-1]
        high, low = well_edge(stack, first, True), well_edge(stack, last, False)
        drawing.box("nwell", -WELL_OVERHANG, high, WIDTH + WELL_OVERHANG, low)

        # The well reaches past the taps in the channels beside it, so that the buried layer that the deck derives
        # from it meets theirs (NBL.b).
        for index in (stack.index(first) - 1, stack.index(last) + 1):
            for x, net in stack[index]["taps"] if 0 <= index < len(stack) else ():
                if net != "vss":
                    y = track_y(stack[index], net, x)
                    if index > stack.index(first):
                        drawing.box("nwell", -WELL_OVERHANG, low, WIDTH + WELL_OVERHANG, y - 1800)
                    else:
                        drawing.box("nwell", -WELL_OVERHANG, y + 1800, WIDTH + WELL_OVERHANG, high)
    for item in stack:
        if item["type"] == "row" and item["kind"] == "pmos" and item["devices"]:
            margin = item.get("implant_margin", 180)
            low = max(min(item["active"]) - 300, -WELL_OVERHANG)
            high = min(max(item["active"]) + 300, WIDTH + WELL_OVERHANG)
            drawing.box("psd", low, item["bottom"] - margin, high, item["top"] + margin)

    drawing.top, drawing.bottom = top, bottom
    drawing.items = by_name
    drawing.attachments = attachments
    return drawing


def planned_stubs(drawing, stack):
    """Metal1 stubs that each channel will receive, as (x, net, from above), before anything is placed."""
    planned = {item["name"]: [] for item in stack if item["type"] == "channel"}
    for index, item in enumerate(stack):
        if item["type"] != "row":
            continue
        sd_down = item["flip"]
        sd_channel = stack[index + (1 if sd_down else -1)]["name"]
        supply = "vss" if item["kind"] in ("nmos", "ptap") else "vdd"
        if "strip" in item:
            planned[sd_channel] += [(x, supply, sd_down) for x in item["strip"]["vias"]]
            continue
        gate_channel = stack[index + (-1 if sd_down else 1)]["name"]
        for entry in item["devices"]:
            planned[sd_channel] += [(x, net, sd_down) for x, net in stub_pins(drawing, item["kind"], entry)]
            planned[gate_channel].append((entry.get("gate_x", entry["x"]), entry["gate"], not sd_down, entry))
        planned[sd_channel] += [(x, supply, sd_down) for x in item["taps"]]
    return planned


def track_index(item, net, x):
    """Position of a net's track in a channel, counted from the top, on the side of x."""
    pair = item.get("twisted")
    if pair and net in pair:
        upper = item["tracks"].index([pair[0]])
        return upper if (net == pair[0]) == (x < CENTER) else upper + 1
    for index, track in enumerate(item["tracks"]):
        if family(net) in track:
            return index
    return None


def meetings(item, stubs):
    """Stubs of different nets that come from opposite sides within the Metal1 space of each other and cross."""
    found = []
    for x, net, above, *_ in stubs:
        for other_x, other_net, other_above, *_ in stubs:
            if above and not other_above and net != other_net and abs(x - other_x) < 390:
                first, second = track_index(item, net, x), track_index(item, other_net, other_x)
                if first is not None and second is not None and first >= second:
                    found.append((net, other_net, x))
    return found


def nudge_gates(item, stubs):
    """Move gate contacts of long gates along their gates, away from stubs that they would cross.

    A gate and its mirror image move alike, so that the channel stays symmetric about the axis."""
    moves = {}
    for x, net, above, *rest in stubs:
        if not rest:
            continue
        entry = rest[0]
        reach = micron(entry["l"]) // 2 - 150
        others = [other for other in stubs if other[2] != above and other[1] != net]
        if reach <= 0 or not any(abs(other[0] - x) < 390 for other in others):
            continue

        def clearance(place):
            return min([abs(other[0] - place) for other in others] + [10 ** 6])

        best = max(range(x - reach, x + reach + 1, 10), key=lambda place: (clearance(place), -abs(place - x)))
        moves[x] = best - x

    # each move also applies to the mirrored gate, outward on both sides when the two disagree
    for x, net, above, *rest in stubs:
        if not rest:
            continue
        own, mirrored = moves.get(x, 0), -moves.get(2 * CENTER - x, 0)
        move = own if abs(own) >= abs(mirrored) else mirrored
        if move:
            rest[0]["gate_x"] = x + move


def jog_to_partners(item, stubs):
    """Stubs from above that would cross a stub of the twisted pair's other net from below go, at the top of the
    channel, to a stub of their own net from below instead, on both sides of the axis alike."""
    jogs = {}
    for net, other_net, x in meetings(item, stubs):
        partners = [stub[0] for stub in stubs if not stub[2] and stub[1] == net and abs(stub[0] - x) <= 1000]
        for partner in sorted(partners, key=lambda place: abs(place - x)):
            low, high = min(x, partner), max(x, partner)
            blocked = any(stub[2] and stub[1] != net and low - 390 < stub[0] < high + 390 for stub in stubs)
            if not blocked:
                jogs[(x, net)] = partner
                break
    pair = item["twisted"]
    for (x, net), partner in list(jogs.items()):
        mirror = pair[1] if net == pair[0] else pair[0]
        if any(stub[2] and stub[1] == mirror and stub[0] == 2 * CENTER - x for stub in stubs):
            jogs.setdefault((2 * CENTER - x, mirror), 2 * CENTER - partner)
    return jogs


def order_tracks(drawing, stack):
    """Order the tracks of each channel so that no stub from the row above crosses a stub from the row below.

    Where two stubs of different nets come from opposite sides within the Metal1 space of each other, the net from
    above must have the higher track. The given order is kept wherever these constraints allow it."""
    planned = planned_stubs(drawing, stack)
    for item in stack:
        if item["type"] == "channel" and item.get("twisted"):
            nudge_gates(item, planned[item["name"]])
    planned = planned_stubs(drawing, stack)
    for item in stack:
        if item["type"] != "channel":
            continue
        if item.get("twisted") and meetings(item, planned[item["name"]]):
            item["jogs"] = jog_to_partners(item, planned[item["name"]])
            moved = [(item["jogs"].get((stub[0], stub[1]), stub[0]),) + tuple(stub[1:]) if stub[2] else stub
                     for stub in planned[item["name"]]]
            if not meetings(item, moved):
                planned[item["name"]] = moved
            else:
                item["jogs"] = {}
        if item.get("twisted") and meetings(item, planned[item["name"]]):
            # A twisted pair whose nets meet across the channel is drawn untwisted and balanced instead.
            print(f"channel {item['name']}: {meetings(item, planned[item['name']])[0][:2]} meet, drawn untwisted")
            item["balanced"].append(item["twisted"])
            item["twisted"], item["fixed"] = None, False
        if item.get("fixed"):
            continue
        tracks = item["tracks"]
        index_of = {net: index for index, track in enumerate(tracks) for net in track}
        after = {index: set() for index in range(len(tracks))}
        stubs = planned[item["name"]]
        for x, net, above, *_ in stubs:
            for other_x, other_net, other_above, *_ in stubs:
                if above and not other_above and net != other_net and abs(x - other_x) < 390:
                    if family(net) not in index_of or family(other_net) not in index_of:
                        continue
                    first, second = index_of[family(net)], index_of[family(other_net)]
                    if first == second:
                        raise ValueError(f"{net} and {other_net} share a track in channel {item['name']} and meet")
                    after[first].add(second)
        order, waiting = [], set(range(len(tracks)))
        while waiting:
            ready = [index for index in sorted(waiting)
                     if not any(index in after[other] for other in waiting if other != index)]
            if not ready:
                pairs = sorted({(tracks[a][0], tracks[b][0]) for a in waiting for b in after[a] if b in waiting})
                raise ValueError(f"no order of the tracks of channel {item['name']} keeps the stubs apart: "
                                 + ", ".join(f"{a} above {b}" for a, b in pairs))
            order.append(ready[0])
            waiting.remove(ready[0])
        item["tracks"] = [tracks[index] for index in order]


def draw_twist(drawing, item, pair, attachments):
    """The two tracks of a twisted pair, each net on the upper track on its own side.

    The first net crosses to the lower track on Metal3 and the second steps up on Metal2 beside it, so that each
    net's surroundings are the mirror image of the other's. The step stands as near the axis as the pins allow."""
    first, second = pair
    upper = item["y"][item["tracks"].index([first])]
    lower = item["y"][item["tracks"].index([first]) + 1]

    def pins(net, side):
        return [x for x in attachments.get((item["name"], net), []) if (x < CENTER) == (side == "left")]

    if not all(pins(net, side) for net in pair for side in ("left", "right")):
        raise ValueError(f"the twisted pair of channel {item['name']} needs pins of both nets on both sides")
    low = (max(max(pins(second, "left")) + 45, max(pins(first, "left")) + 455) + 9) // 10 * 10
    high = min(min(pins(second, "right")) - 45, min(pins(first, "right")) - 455) // 10 * 10
    if low > high:
        raise ValueError(f"the pins of the twisted pair of channel {item['name']} leave no room to cross")
    step = min(max(CENTER, low), high)
    xs = [x for net in pair for x in attachments.get((item["name"], net), [])]
    low_x, high_x = min(xs) - VIA_HALF, max(xs) + VIA_HALF
    cross = step - 455, step + 455

    drawing.box("metal2", low_x, upper - 100, cross[0] + VIA_HALF, upper + 100)
    drawing.box("metal2", cross[1] - VIA_HALF, lower - 100, high_x, lower + 100)
    drawing.via2(cross[0], upper)
    drawing.via2(cross[1], lower)
    drawing.box("metal3", cross[0] - 150, upper - 100, cross[1] + 100, upper + 100)
    drawing.box("metal3", cross[1] - 100, lower - 150, cross[1] + 100, upper + 100)

    drawing.box("metal2", low_x, lower - 100, step + 100, lower + 100)
    drawing.box("metal2", step - 100, lower - 100, step + 100, upper + 100)
    drawing.box("metal2", step - 100, upper - 100, high_x, upper + 100)


def well_edge(stack, item, upper):
    """The well reaches 1.25 um past its rows, so that the buried layer that the deck derives from a wide well
    covers the taps' own nBuLay, unless an NMOS row lies closer, where it stops halfway."""
    index = stack.index(item)
    step = -1 if upper else 1
    edge = item["top"] if upper else item["bottom"]
    reach = edge + 1250 if upper else edge - 1250
    probe = index + 2 * step
    if 0 <= probe < len(stack) and stack[probe]["type"] == "row" and stack[probe]["kind"] in ("nmos", "ptap"):
        other = stack[probe]["bottom"] if upper else stack[probe]["top"]
        middle = (edge + other) // 20 * 10
        reach = min(reach, middle) if upper else max(reach, middle)
    return reach


def check_stubs(name, stubs):
    """Metal1 stubs of different nets in one channel must keep the Metal1 space where they overlap in height."""
    for index, (x, low, high, net) in enumerate(stubs):
        for other_x, other_low, other_high, other_net in stubs[index + 1:]:
            if net == other_net or abs(x - other_x) >= 210 + 180:
                continue
            if low - VIA_HALF - 180 < other_high + VIA_HALF and other_low - VIA_HALF - 180 < high + VIA_HALF:
                raise ValueError(f"stubs of {net} and {other_net} collide in channel {name} at x {x}, {other_x}")


# core columns
def column_stack(sizes):
    """Precharge, column mux and select decode, write driver, in rows pitched to the columns."""

    def sized(x, cell, instance, gate, left, right, fraction=1):
        w, l = sizes.of(cell, instance)
        return device(x, size(micron(w) * fraction), gate, left, right, l)

    def per_column(name, kind, template):
        devices = []
        for column in range(COLUMNS):
            upper = "col1" if column & 2 else "col1_n"
            lower = "col0" if column & 1 else "col0_n"
            names = {"bl": f"bl{column}", "blb": f"blb{column}", "select": f"select{column}",
                     "select_n": f"select{column}_n", "upper": upper, "lower": lower,
                     "stack_top": f"stack_top{column}", "stack_bottom": f"stack_bottom{column}"}
            for slot, (cell, instance), gate, left, right in template:
                x = column * PITCH + PITCH // 2 + (slot - 1) * SLOT
                devices.append(sized(x, cell, instance, *(names.get(net, net) for net in (gate, left, right))))
        return row(name, kind, devices)

    precharge = per_column("precharge", "pmos", [
        (0, ("precharge", "xpull_bl"), "pre_n", "vdd", "bl"),
        (1, ("precharge", "xequalize"), "pre_n", "bl", "blb"),
        (2, ("precharge", "xpull_blb"), "pre_n", "blb", "vdd"),
    ])

    # pass PMOS and select driver pull-up
    pass_p = per_column("pass_p", "pmos", [
        (0, ("column_mux_pass", "xpass_bl_p"), "select_n", "dl", "bl"),
        (1, ("column_mux_select", "xselect_up"), "select_n", "vdd", "select"),
        (2, ("column_mux_pass", "xpass_blb_p"), "select_n", "blb", "dlb"),
    ])

    # pass NMOS and select driver pull-down
    # The data-line tracks swap places here, so that each has the supply beside it in one channel and the
    # select beside it in the other. The bitline tracks between them halve their coupling.
    pass_n = per_column("pass_n", "nmos", [
        (0, ("column_mux_pass", "xpass_bl_n"), "select", "dl", "bl"),
        (1, ("column_mux_select", "xselect_down"), "select_n", "select", "vss"),
        (2, ("column_mux_pass", "xpass_blb_n"), "select", "blb", "dlb"),
    ])

    # select NAND stack, col_en nearest the output
    select_n = per_column("select_n", "nmos", [
        (0, ("column_mux_select", "xstack_lower"), "lower", "vss", "stack_bottom"),
        (1, ("column_mux_select", "xstack_upper"), "upper", "stack_bottom", "stack_top"),
        (2, ("column_mux_select", "xstack_enable"), "col_en", "stack_top", "select_n"),
    ])

    # select NAND pull-ups
    select_p = per_column("select_p", "pmos", [
        (0, ("column_mux_select", "xpull_upper"), "upper", "vdd", "select_n"),
        (1, ("column_mux_select", "xpull_enable"), "col_en", "select_n", "vdd"),
        (2, ("column_mux_select", "xpull_lower"), "lower", "vdd", "select_n"),
    ])

    # write driver, data-line precharge and address complements, mirrored about the centre
    # The hold enable is drawn as two halves at mirrored places, so that the hold node stays symmetric.
    def slot(index):
        return CENTER + index * SLOT

    write_p = row("write_p", "pmos", [
        sized(slot(-5), "column_mux", "xcol1_up", "col1", "vdd", "col1_n"),
        sized(slot(-4), "column_mux", "xcol0_up", "col0", "vdd", "col0_n"),
        sized(slot(-3), "write_driver", "xhold_enable", "wen_n", "vdd", "hold_top", fraction=0.5),
        sized(slot(-2), "write_driver", "xhold_dl", "dlb", "hold_top", "dl"),
        sized(slot(-1), "precharge", "xpull_bl", "pre_n", "vdd", "dl"),
        sized(slot(0), "precharge", "xequalize", "pre_n", "dl", "dlb"),
        sized(slot(1), "precharge", "xpull_blb", "pre_n", "dlb", "vdd"),
        sized(slot(2), "write_driver", "xhold_dlb", "dl", "dlb", "hold_top"),
        sized(slot(3), "write_driver", "xhold_enable", "wen_n", "hold_top", "vdd", fraction=0.5),
        sized(slot(4), "write_driver", "xwen_up", "wen", "wen_n", "vdd"),
        sized(slot(5), "write_driver", "xdin_up", "din", "din_n", "vdd"),
    ])

    write_n = row("write_n", "nmos", [
        sized(slot(-4), "column_mux", "xcol1_down", "col1", "vss", "col1_n"),
        sized(slot(-3), "column_mux", "xcol0_down", "col0", "vss", "col0_n"),
        sized(slot(-2), "write_driver", "xdata_dl", "din_n", "vss", "sink_dl"),
        sized(slot(-1), "write_driver", "xenable_dl", "wen", "sink_dl", "dl"),
        sized(slot(1), "write_driver", "xenable_dlb", "wen", "dlb", "sink_dlb"),
        sized(slot(2), "write_driver", "xdata_dlb", "din", "sink_dlb", "vss"),
        sized(slot(3), "write_driver", "xwen_down", "wen", "wen_n", "vss"),
        sized(slot(4), "write_driver", "xdin_down", "din", "din_n", "vss"),
    ], taps=[CENTER])

    # Each strip meets its supply track beside a device pin on the same supply, clear of the other stubs.
    pin = 255
    pass_taps = [column * PITCH + PITCH // 2 - pin for column in range(COLUMNS)]
    select_taps = [column * PITCH + PITCH // 2 - SLOT - pin for column in range(1, COLUMNS)]
    write_taps = [slot(-4) - pin, slot(-1) - pin, slot(1) + pin, slot(4) + pin]
    return [
        channel("precharge_sd", [["vdd"], ["bl", "blb"]], crossing=["vdd"]),
        precharge,
        channel("precharge_gate", [["pre_n"]], crossing=["pre_n"]),
        strip("pass_tap", "ntap", pass_taps),
        channel("pass_p_sd", [["vdd"], ["dl"], ["bl", "blb"], ["dlb"], ["select"]]),
        pass_p,
        channel("pass_gate", [["select_n"], [], ["vss"], ["dlb"], ["bl", "blb"], ["dl"], ["select"]], crossing=["vss"]),
        pass_n,
        channel("pass_n_gate", [["select"], ["select_n"]]),
        strip("select_tap", "ptap", select_taps),
        channel("select_n_sd", [["vss"], ["stack_bottom", "stack_top"], ["select_n"]]),
        select_n,
        channel("select_gate", [["col_en"], ["col1_n"], ["col1"], ["col0_n"], ["col0"], [], ["vdd"], ["select_n"]],
                crossing=["col_en", "col0", "col1"]),
        select_p,
        channel("select_p_gate", [["col_en"], ["col1_n"], ["col1"], ["col0_n"], ["col0"]]),
        strip("write_tap", "ntap", write_taps),
        channel("write_p_sd", [["vdd"], ["dl", "dlb"], ["hold_top"], ["col0_n", "wen_n"], ["col1_n", "din_n"]]),
        write_p,
        channel("write_gate", [["wen_n"], ["pre_n"], ["col0", "wen"], ["col1", "din"], ["dl"], ["dlb"], [], ["vss"],
                               ["sink_dl", "sink_dlb"], ["col1_n"], ["col0_n", "din_n"]]),
        write_n,
        channel("write_n_gate", [["wen"], ["col0", "din"], ["col1", "din_n"]], crossing=["wen"]),
    ]


def column_risers():
    joints = []
    for column in range(COLUMNS):
        x0 = column * PITCH
        for net, offset in (("bl", BL_RISER), ("blb", BLB_RISER)):
            joints.append(riser(f"{net}{column}", x0 + offset, ["precharge_sd", "pass_p_sd", "pass_gate"], top=True))
        joints.append(riser(f"select{column}", x0 + SELECT_RISER, ["pass_p_sd", "pass_gate", "pass_n_gate"]))
        joints.append(riser(f"select{column}_n", x0 + SELECT_N_RISER,
                            ["pass_gate", "pass_n_gate", "select_n_sd", "select_gate"]))

    data = ["pass_p_sd", "pass_gate", "write_p_sd", "write_gate"]
    joints.append(riser("dl", DL_X, data, bottom=True))
    joints.append(riser("dlb", DLB_X, data, bottom=True))

    joints.append(riser("vdd", VDD_X, ["precharge_sd", "pass_p_sd", "select_gate", "write_p_sd"]))
    joints.append(riser("vss", VSS_X, ["pass_gate", "select_n_sd", "write_gate"], bottom=True))
    joints.append(riser("pre_n", CENTER, ["precharge_gate", "write_gate"], bottom=True, layer="metal4"))

    x = COLUMN_RISER_X
    joints.append(riser("col_en", x["col_en"], ["select_gate", "select_p_gate"]))
    for net in ("col0", "col1"):
        joints.append(riser(net, x[net], ["select_gate", "select_p_gate", "write_gate", "write_n_gate"]))
        joints.append(riser(f"{net}_n", x[f"{net}_n"], ["select_gate", "select_p_gate", "write_p_sd", "write_gate"]))
    joints.append(riser("wen_n", x["wen_n"], ["write_p_sd", "write_gate"]))
    joints.append(riser("wen", x["wen"], ["write_gate", "write_n_gate"]))
    joints.append(riser("din_n", x["din_n"], ["write_p_sd", "write_gate", "write_n_gate"]))
    joints.append(riser("din", x["din"], ["write_gate", "write_n_gate"]))
    return joints


def draw_columns(layout, sizes):
    return draw_stack(layout, "core_columns", column_stack(sizes), column_risers(),
                      [["precharge", "pass_tap", "pass_p"], ["select_p", "write_tap", "write_p"]])


# sense amplifier, drawn below the columns about the same axis
# Mirrored devices carry inp, gatep, sp, sp_n and q on the left and their complements on the right. The ABBA rows
# of the first stage are symmetric in themselves instead, each net on both sides.
SENSE_GAP = 300
LATCH_P_GAP = 220
INPUT_SPACE = 300

# The di and dib tracks stand 0.84 um apart, which took 0.57 fF off their coupling. At 1.05 um the coupling fell
# by another 0.22 fF, but the longer risers gave back nearly all of it to the other nets.
TWIST_PITCH = 840

# The taps sit at the row ends. A well tap stands 1 um inside the boundary, where the buried layer that the deck
# derives from the well covers its own, since two taps of one well nearer the edge left a notch between their
# nBuLay under 1.5 um (NBL.b).
NTAP_X = (1500, WIDTH - 1500)
CHANNEL_TAP_X = 750
PTAP_X = (640, WIDTH - 640)

# riser offsets from the axis
DATA_OFFSET = DATA_RISER
FIRST_OFFSET = 2310
RESET_OFFSET = 3570
BIAS_OFFSET = 2730
SECOND_OFFSET = 3150
BUFFER_OFFSET = 3780
LATCH_OFFSET = 1680
SAE_OFFSET = CENTER - 1350
DETECT_OFFSET = 1260
RESTORE_OFFSET = 4410
EQUALIZE_X = 2100
SENSE_VDD_X = 300
SENSE_VSS_X = WIDTH - 300


def pair(sizes, left, right, outer_left, outer_right, fraction=1):
    """Two devices mirrored about the axis, each turned so that the named terminal faces outward."""
    inner = {"drain": "source", "source": "drain"}
    a, b = sizes.device(left, fraction), sizes.device(right, fraction)
    return (piece(a, outer_left, inner[outer_left]), piece(b, inner[outer_right], outer_right))


def halves(sizes, instance, outer_left, outer_right):
    return pair(sizes, instance, instance, outer_left, outer_right, fraction=0.5)


def matched(sizes, a_name, b_name, dummy_net, space=0):
    """Common-centroid pair ABBA with a dummy at each end, B inside, each half w/2, A a further space out."""
    # The drains of A and B face each other, so that each drain has the other beside it and the source or a
    # dummy on its far side. With both drains on the same side, one faced the other device's source, and the
    # tail coupled 0.4 fF more to dib than to di, which moved the offset by about 3 mV.
    b_left, b_right = halves(sizes, b_name, "drain", "drain")
    a_left, a_right = halves(sizes, a_name, "source", "source")
    return [(b_left, b_right), (dict(a_left, space=space), a_right),
            (dummy(a_left, dummy_net), dummy(a_right, dummy_net))]


def sense_stack(sizes):
    """Rows of the sense amplifier from the top, each facing its neighbours across shared channels."""
    gap = SENSE_GAP

    def sense_row(*args, **keywords):
        return row(*args, sd_margin=SENSE_SD_MARGIN, **keywords)

    # release buffer, equalizer driver and bias, with the data-line equalizer on the axis
    # The wide pull-downs and pull-ups are drawn in halves, so that the rows stay as low as their other devices.
    bias_n = sense_row("bias_n", "nmos", sequence([
        piece(sizes.device("xequaloffn"), "source", "drain"),
        piece(sizes.device("xreleasen", 0.5), "drain", "source"),
        piece(sizes.device("xreleasen", 0.5), "source", "drain"),
        piece(sizes.device("xbiasswitch"), "source", "drain"),
        piece(sizes.device("xbiasdiode"), "source", "drain"),
    ], gap), flip=True, taps=PTAP_X)
    equalizer = piece(sizes.device("xequalize"), "drain", "source")
    release = piece(sizes.device("xreleasep"), "drain", "source")
    equaloff = [piece(sizes.device("xequaloffp", 0.5), "source", "drain"),
                piece(sizes.device("xequaloffp", 0.5), "drain", "source")]
    feed = piece(sizes.device("xbiasfeed"), "source", "drain")
    half = active_length(equalizer["l"], equalizer["w"]) // 2 + gap
    release_x = CENTER - half - active_length(release["l"], release["w"]) // 2
    step = active_length(release["l"]) + gap
    bias_p = sense_row("bias_p", "pmos", [
        placed(release_x - 2 * step, equaloff[0]),
        placed(release_x - step, equaloff[1]),
        placed(release_x, release),
        placed(CENTER, equalizer),
        placed(CENTER + half + active_length(feed["l"], feed["w"]) // 2, feed),
    ], taps=NTAP_X[:1])

    # level shift
    # The clamps stand on the axis with their bias pins inward, and the gate equalizer halves outside them, each
    # between gatep and gaten. Their pins meet the input pair's gates across one channel, in which the bias track
    # lies above the gate tracks, and no pin of one gate comes down beside a gate stub of the other.
    shift_p = sense_row("shift_p", "pmos", mirrored([
        pair(sizes, "xclamppp", "xclamppn", "drain", "drain"),
        pair(sizes, "xgateequalp1", "xgateequalp2", "drain", "drain"),
    ], gap), flip=True)

    # first stage
    # The tail is split in two halves at the ends of the input row, which loads di and dib alike and leaves the
    # latch rows room to grow. Their sources meet the dummies beside them, so that di, tail and dib alone share
    # the channel below.
    tail = joined(halves(sizes, "xtail", "drain", "drain"))
    # The input row stands 0.63 um above its source and drain tracks, where a stub can jog to its partner.
    # xinp stands a further space out from xinn, since their drains face each other over the full 3.5 um.
    input_pair = row("input", "nmos", mirrored(matched(sizes, "xinp", "xinn", "vss", INPUT_SPACE) + [tail], gap),
                     flip=True, sd_margin=630)
    latch_n = sense_row("latch_n", "nmos", mirrored(matched(sizes, "xlatchnp", "xlatchnn", "vss"), gap))

    # The precharge devices sit inside the matched pair with their drains inward, where no gate of the NMOS latch
    # faces them across the channel, and the detector's first inverters stand between them and the latch, so that
    # di and dib meet their gates in the same channel as the latch's own. The row is packed at the least active
    # space to hold them. Here xlatchpp stands inside, unlike the other two pairs, because with xlatchpn inside the
    # extracted core showed -1.3 mV of offset without mismatch.
    latch_p = sense_row("latch_p", "pmos", mirrored(
        [pair(sizes, "xprep", "xpren", "source", "source"), pair(sizes, "xdetectp", "xdetectbp", "drain", "drain")]
        + matched(sizes, "xlatchpn", "xlatchpp", "vdd"), LATCH_P_GAP))

    # second stage, its reset devices and the detector's NMOS facing the PMOS latch's gates across one channel
    second_n = sense_row("second_n", "nmos", mirrored([
        pair(sizes, "xholdp", "xholdn", "drain", "drain"),
        pair(sizes, "xresetp", "xresetn", "source", "source"),
        pair(sizes, "xdetectn", "xdetectbn", "drain", "drain"),
    ], gap), flip=True, taps=PTAP_X)
    second_p = sense_row("second_p", "pmos", mirrored([
        pair(sizes, "xsetp", "xsetn", "source", "source"),
        halves(sizes, "xtail2", "source", "source"),
        halves(sizes, "xearly", "source", "source"),
    ], gap), taps=NTAP_X)

    # early start: the restoring inverters and the ready gate, with the devices on sae at the left end
    ready_p = sense_row("ready_p", "pmos", sequence([
        piece(sizes.device("xreadyreset"), "source", "drain"),
        piece(sizes.device("xreadyp3"), "drain", "source"),
        piece(sizes.device("xreadyp1"), "drain", "source"),
        piece(sizes.device("xrestorep"), "source", "drain"),
        piece(sizes.device("xrestorebp"), "drain", "source"),
        piece(sizes.device("xreadyp2"), "source", "drain"),
        piece(sizes.device("xreadyp4"), "source", "drain"),
    ], gap), flip=True, taps=NTAP_X)
    ready_n = sense_row("ready_n", "nmos", sequence([
        piece(sizes.device("xreadyfoot"), "source", "drain"),
        piece(sizes.device("xreadyn2"), "source", "drain"),
        piece(sizes.device("xreadyn1"), "source", "drain"),
        piece(sizes.device("xreadyn3"), "drain", "source"),
        piece(sizes.device("xreadyn4"), "drain", "source"),
        piece(sizes.device("xrestoren"), "drain", "source"),
        piece(sizes.device("xrestorebn"), "source", "drain"),
    ], gap), taps=PTAP_X)

    # output latch, buffers of sp and sn, and the dout driver in the middle
    output_p = sense_row("output_p", "pmos", mirrored([
        pair(sizes, "xholdq", "xholdqb", "drain", "drain"),
        pair(sizes, "xsetq", "xsetqb", "source", "source"),
        pair(sizes, "xbufsetp", "xbufresetp", "drain", "drain"),
    ], gap, centre=piece(sizes.device("xdoutp"), "source", "drain")), flip=True, taps=NTAP_X)
    output_n = sense_row("output_n", "nmos", mirrored([
        pair(sizes, "xpullq", "xpullqb", "drain", "drain"),
        pair(sizes, "xstackq", "xstackqb", "source", "source"),
        pair(sizes, "xbufsetn", "xbufresetn", "drain", "drain"),
    ], gap, centre=piece(sizes.device("xdoutn"), "source", "drain")), taps=PTAP_X)

    sizes.check_sense_amp()

    # The PMOS latch's row has no room for a well tap, so its taps sit at the ends of the channel below it.
    wide = WIDE_TRACK
    return [
        channel("bias_gate", [["pre_n"], ["reset"], ["bias"]], pitch=wide),
        bias_n,
        channel("bias_sd", [["vss"], ["diode_source"], ["reset"], ["equalize_p"], ["bias"], ["inp", "inn"], ["vdd"]],
                pitch=wide, crossing=["vss", "vdd"]),
        bias_p,
        channel("shift_gate", [["reset"], ["pre_n"], ["equalize_p"]], pitch=wide),
        shift_p,
        channel("input_gate", [["bias"], ["gatep"], ["gaten"], ["vss"], ["sae"]], pitch=wide, crossing=["sae"],
                twisted=("gatep", "gaten")),
        input_pair,
        channel("first_sd", [["di"], ["dib"], ["tail"]], pitch=wide, twisted=("di", "dib"), twist_pitch=TWIST_PITCH),
        latch_n,
        channel("latch_gate", [["vss"], ["dib"], ["di"], ["vdd"], ["di_n", "dib_n"]], pitch=wide,
                twisted=("dib", "di"), twist_pitch=TWIST_PITCH),
        latch_p,
        # sn lies next to sae here, because sp does in output_gate. With sp here too, sae carried 0.84 fF to sp
        # and 0.10 fF to sn.
        channel("latch_p_gate", [["dib"], ["di"], ["vdd"], ["sae"], ["sn"], ["sp"]], pitch=wide, crossing=["sae"],
                twisted=("dib", "di"), twist_pitch=TWIST_PITCH,
                taps=[(CHANNEL_TAP_X, "vdd"), (WIDTH - CHANNEL_TAP_X, "vdd")]),
        second_n,
        channel("second_sd", [["vss"], ["sp"], ["sn"], ["di_n", "dib_n"], ["top"], ["vdd"]], pitch=wide),
        second_p,
        channel("second_gate", [["saeb"], ["ready_n"], ["sp"], ["sn"], ["di_n", "dib_n"], ["di_high", "dib_high"],
                                ["sae"]], pitch=wide, crossing=["saeb"]),
        ready_p,
        channel("ready_sd", [["vdd"], ["di_high"], ["dib_high"], ["ready_top"], ["ready_n"],
                             ["ready_mid1", "ready_mid2"], ["ready_foot"], ["vss"]], pitch=wide),
        ready_n,
        channel("output_gate", [["di_n"], ["dib_n"], ["di_high", "dib_high"], ["sae"], ["sp"], ["sn"],
                                ["sp_n", "sn_n"], ["q"], ["qb"]], pitch=wide),
        output_p,
        channel("output_sd", [["vdd"], ["q", "qb"], ["sp_n", "sn_n"], ["dout"], ["mid_q", "mid_qb"], ["vss"]],
                pitch=wide),
        output_n,
        channel("output_n_gate", [["qb"], ["q"], ["sp_n", "sn_n"], ["sp", "sn"]], pitch=wide),
    ]


def sense_risers():
    joints = []

    def mirrored_pair(left, right, offset, stops, **keywords):
        joints.append(riser(left, CENTER - offset, stops, **keywords))
        joints.append(riser(right, CENTER + offset, stops, **keywords))

    mirrored_pair("inp", "inn", DATA_OFFSET, ["bias_sd"], top=True)

    mirrored_pair("di", "dib", FIRST_OFFSET, ["first_sd", "latch_gate", "latch_p_gate"])
    mirrored_pair("sp", "sn", SECOND_OFFSET, ["latch_p_gate", "second_sd", "second_gate", "output_gate",
                                              "output_n_gate"])
    mirrored_pair("sp_n", "sn_n", BUFFER_OFFSET, ["output_gate", "output_sd", "output_n_gate"])
    mirrored_pair("q", "qb", LATCH_OFFSET, ["output_gate", "output_sd", "output_n_gate"])

    # early start
    mirrored_pair("di_n", "dib_n", DETECT_OFFSET, ["latch_gate", "second_sd", "second_gate", "output_gate"])
    mirrored_pair("di_high", "dib_high", RESTORE_OFFSET, ["second_gate", "ready_sd", "output_gate"])
    joints.append(riser("ready_n", CENTER, ["second_gate", "ready_sd"]))

    # reset and bias each rise on both sides of the axis, so that their tracks pass under gatep and gaten alike.
    # reset goes on up to the bottom plates of the release compensation capacitors.
    for net, offset, stops in (("reset", RESET_OFFSET, ["bias_gate", "bias_sd", "shift_gate"]),
                               ("bias", BIAS_OFFSET, ["bias_gate", "bias_sd", "input_gate"])):
        mirrored_pair(net, net, offset, stops)
    joints.append(riser("equalize_p", EQUALIZE_X, ["bias_sd", "shift_gate"]))

    # pre_n comes down the axis on Metal3, two layers below the data lines' plates on either side of it.
    joints.append(riser("pre_n", CENTER, ["bias_gate", "shift_gate"], top=True))
    # sae reaches the precharge gates at both edges, far from the first stage's matched nets.
    # The left one goes on to the ready gate's devices on sae.
    joints.append(riser("sae", CENTER - SAE_OFFSET, ["input_gate", "latch_p_gate", "second_gate", "output_gate"]))
    joints.append(riser("sae", CENTER + SAE_OFFSET, ["input_gate", "latch_p_gate"]))
    joints.append(riser("dout", CENTER + 630, ["output_sd"], bottom=True))

    joints.append(riser("vdd", SENSE_VDD_X, ["bias_sd", "latch_gate", "latch_p_gate", "second_sd", "ready_sd",
                                             "output_sd"]))
    joints.append(riser("vss", SENSE_VSS_X, ["bias_sd", "input_gate", "latch_gate", "second_sd", "ready_sd",
                                             "output_sd"], top=True))
    return joints


def draw_sense_amp(layout, sizes, name="sense_amp"):
    stack = sense_stack(sizes)
    for item in stack:
        if item["type"] == "row":
            # The row's pSD reaches as far as the PCells' own, 0.3 um past the channel, because the gaps between
            # devices would otherwise leave notches in it under 0.31 um (pSD.b).
            item["implant_margin"] = 300

    # Metal4 drops from the islands of the coupling capacitors' top plates to the gate tracks
    plan = coupling_plan(layout, sizes)
    joints = sense_risers() + [riser(net, x, ["input_gate"], layer="metal4") for net, x, level in plan["islands"]]
    drawing = draw_stack(layout, name, stack, joints,
                         [["bias_p", "shift_p"], ["latch_p"], ["second_p", "ready_p"], ["output_p"]])
    draw_capacitors(drawing, sizes, plan)
    return drawing


# coupling capacitors, split into halves in common centroid: gatep's halves upper left and lower right, gaten's
# upper right and lower left, each top plate on its gate and bottom plate on its data line
# The halves stand as far out as TopMetal1 and the Metal5 spacing to the next core allow, 0.96 um apart, where
# the bottom plates of dl and dlb face each other.
PLATE_MARGIN = 600
MIM_EDGE = 720
ISLAND_HALF = 310
TOP_PAD_HALF = 820
TOP_PAD_REACH = 630
TOP_METAL_SPACE = 1700
TOP_BRIDGE_HALF = 820
METAL5_SPACE = 240
HALVES = {"upper_left": "xcouplep_upper", "upper_right": "xcouplen_upper",
          "lower_left": "xcouplen_lower", "lower_right": "xcouplep_lower"}


def top_plate(layout, w, l):
    """TopMetal1 of the kit's MIM PCell, relative to its MIM's lower left corner."""
    cell = layout.create_cell("cmim", "SG13_dev", {"w": size(w), "l": size(l)})
    return cell.bbox_per_layer(layout.layer(*LAYERS["topmetal1"]))


def coupling_plan(layout, sizes):
    """Sizes of the four halves, the places of their islands across the axis and their heights in the gap."""
    names = HALVES.values()
    shapes = {(entry["w"], entry["l"]) for name, entry in sizes.cells["sense_amp"].items() if name in names}
    if len(shapes) != 1 or not all(name in sizes.cells["sense_amp"] for name in names):
        raise ValueError("the sense amplifier needs four equal coupling halves " + ", ".join(names))
    w, l = shapes.pop()
    plate = top_plate(layout, w, l)

    # Each island's TopMetal1 pad lies inside its half's top plate in x, the upper left one at the plate's outer
    # end and the lower left one at its inner end, so that the two pads stand 1.7 um apart in height.
    upper_x = MIM_EDGE + plate.left + TOP_PAD_HALF
    lower_x = MIM_EDGE + plate.right - TOP_PAD_HALF
    if upper_x - TOP_PAD_HALF < TOP_PAD_HALF:
        raise ValueError("the top plate pads come closer than 0.82 um to the edge")

    # heights relative to the bottom of the upper halves' MIM
    upper_island = -(PLATE_MARGIN + METAL5_SPACE + ISLAND_HALF)
    lower_island = upper_island - 2 * TOP_PAD_REACH - TOP_METAL_SPACE
    lower_top = lower_island - ISLAND_HALF - METAL5_SPACE - PLATE_MARGIN
    return {"w": w, "l": l, "plate": plate, "upper_island": upper_island, "lower_island": lower_island,
            "lower_top": lower_top,
            "islands": [("gatep", upper_x, "upper"), ("gaten", lower_x, "lower"),
                        ("gaten", WIDTH - upper_x, "upper"), ("gatep", WIDTH - lower_x, "lower")]}


def island(drawing, x, y):
    """A Metal5 island with a TopVia1 above and a Via4 below, on a Metal4 pad."""
    drawing.box("metal5", x - ISLAND_HALF, y - ISLAND_HALF, x + ISLAND_HALF, y + ISLAND_HALF)
    drawing.box("topvia1", x - 210, y - 210, x + 210, y + 210)
    drawing.via4(x, y)


def draw_capacitors(drawing, sizes, plan):
    # the lower islands sit 0.5 um above the channel that holds the gate tracks
    w, l, plate = plan["w"], plan["l"], plan["plate"]
    upper = drawing.items["input_gate"]["y"][0] + 500 - plan["lower_island"]
    lower = upper + plan["lower_top"] - l
    left, right = MIM_EDGE, WIDTH - MIM_EDGE - w
    drawing.capacitors = {}
    for place, x, y in (("upper_left", left, upper), ("upper_right", right, upper), ("lower_left", left, lower),
                        ("lower_right", right, lower)):
        drawing.pcell("cmim", x, y, w=size(w), l=size(l))
        drawing.capacitors[HALVES[place]] = (x, y)

    # top plates: TopMetal1 from each half to a Metal5 island beside its bottom plate, and Metal4 down to the gates
    for net, x, level in plan["islands"]:
        if level == "upper":
            y, edge, reach = upper + plan["upper_island"], upper + plate.bottom, -TOP_PAD_REACH
        else:
            y, edge, reach = upper + plan["lower_island"], lower + plate.top, TOP_PAD_REACH
        island(drawing, x, y)
        drawing.box("topmetal1", x - TOP_PAD_HALF, y + reach, x + TOP_PAD_HALF, edge)
        drawing.extend(net, x, y)

    # bottom plates: the data lines reach the upper halves from above, and cross to the lower halves in the
    # middle, dl on Metal5 throughout and dlb on Metal4 where it passes under dl
    top_margin = upper + l + PLATE_MARGIN // 2
    for net, x in (("inp", CENTER - DATA_OFFSET), ("inn", CENTER + DATA_OFFSET)):
        drawing.extend(net, x, top_margin)
        drawing.box("via3", x - 95, top_margin - 95, x + 95, top_margin + 95)
        drawing.via4(x, top_margin)

    plate_bottom = upper - PLATE_MARGIN
    plate_top = lower + l + PLATE_MARGIN
    dl_high, dl_low = plate_bottom - 400, plate_bottom - 900
    drawing.box("metal5", 4400, plate_bottom + 100, 4900, dl_low)
    drawing.box("metal5", 4400, dl_high, 7400, dl_low)
    drawing.box("metal5", 6900, dl_high, 7400, plate_top - 100)

    crossing = plate_bottom - 2350
    drawing.box("metal5", 7700, plate_bottom + 100, 8200, crossing - 250)
    drawing.box("metal4", 5200, crossing + 250, 8200, crossing - 250)
    drawing.box("via4", 7855, crossing - 95, 8045, crossing + 95)
    drawing.box("via4", 5355, crossing - 95, 5545, crossing + 95)
    drawing.box("metal5", 5200, crossing + 250, 5700, plate_top - 100)

    # release compensation, one capacitor above each upper half, joined to it on TopMetal1 and to the reset riser
    # below by Metal4 from the margin of its bottom plate
    compensation_y = upper + l + 2 * PLATE_MARGIN + METAL5_SPACE
    compensation_top = compensation_y
    for instance, net, x in (("xcompp", "gatep", CENTER - RESET_OFFSET), ("xcompn", "gaten", CENTER + RESET_OFFSET)):
        entry = sizes.cells["sense_amp"][instance]
        if entry["nets"][:2] != [net, "reset"]:
            raise ValueError(f"sense_amp {instance} must join {net} to reset")
        x0 = x - entry["w"] // 2
        drawing.pcell("cmim", x0, compensation_y, w=size(entry["w"]), l=size(entry["l"]))
        drawing.capacitors[instance] = (x0, compensation_y)
        compensation_top = max(compensation_top, compensation_y + entry["l"])
        own = top_plate(drawing.layout, entry["w"], entry["l"])
        drawing.box("topmetal1", x - TOP_BRIDGE_HALF, upper + plate.top - 500, x + TOP_BRIDGE_HALF,
                    compensation_y + own.top)
        via_y = compensation_y - PLATE_MARGIN // 2
        drawing.via4(x, via_y)
        reset_y = track_y(drawing.items["bias_gate"], "reset")
        drawing.via3(x, reset_y)
        drawing.box("metal4", x - 100, reset_y, x + 100, via_y)

    # bias capacitor, above the compensation capacitors and left of the axis, with its island on the right
    bias = sizes.cells["sense_amp"]["xbiascap"]
    bias_plate = top_plate(drawing.layout, bias["w"], bias["l"])
    bias_x = MIM_EDGE
    bias_y = compensation_top + 2 * PLATE_MARGIN + METAL5_SPACE
    drawing.pcell("cmim", bias_x, bias_y, w=size(bias["w"]), l=size(bias["l"]))
    drawing.capacitors["xbiascap"] = (bias_x, bias_y)
    island_x = bias_x + bias["w"] + PLATE_MARGIN + METAL5_SPACE + ISLAND_HALF
    island_y = bias_y + bias["l"] // 2
    island(drawing, island_x, island_y)
    drawing.box("topmetal1", bias_x + bias_plate.right - 400, island_y - TOP_PAD_HALF, island_x + TOP_PAD_HALF,
                island_y + TOP_PAD_HALF)
    bias_riser = CENTER + BIAS_OFFSET
    bias_gate = track_y(drawing.items["bias_gate"], "bias")
    drawing.box("metal4", bias_riser - 100, island_y + 100, island_x + 150, island_y - 100)
    drawing.box("metal4", bias_riser - 100, island_y + 100, bias_riser + 100, bias_gate - 150)
    drawing.box("via3", bias_riser - 95, bias_gate - 95, bias_riser + 95, bias_gate + 95)

    # bottom plate to vss, down the right edge to the top of the vss riser
    ground_y = bias_y + bias["l"] - 1000
    ground_x = SENSE_VSS_X
    entry = drawing.riser("vss", ground_x)
    via_x = bias_x + bias["w"] + 300
    drawing.box("via4", via_x - 95, ground_y - 95, via_x + 95, ground_y + 95)
    drawing.box("metal4", via_x - 150, ground_y - 100, ground_x + 100, ground_y + 100)
    drawing.box("metal4", ground_x - 100, ground_y + 100, ground_x + 100, entry["high"] - 510)
    drawing.box("via3", ground_x - 95, entry["high"] - 455, ground_x + 95, entry["high"] - 265)
    drawing.cap_top = bias_y + bias["l"] + PLATE_MARGIN


# ports
COLUMN_PORTS = ["pre_n", "col0", "col1", "col_en", "wen", "din", "bl0", "bl1", "bl2", "bl3", "blb0", "blb1", "blb2",
                "blb3", "dl", "dlb", "vdd", "vss"]
SENSE_PORTS = ["pre_n", "sae", "saeb", "inp", "inn", "dout", "vdd", "vss"]


def port_place(drawing, net):
    """Layer and place of a port label: the left end of a crossing track, else the edge end of a riser."""
    for item in drawing.items.values():
        if item["type"] == "channel" and net in item["crossing"]:
            return "metal2", 300, track_y(item, net)
    entry = drawing.risers[net][0]
    layer = "metal3" if entry["layer"] == "metal3" else "metal4"
    if entry["top"]:
        return layer, entry["x"], entry["high"] - 200
    if entry["bottom"]:
        return layer, entry["x"], entry["low"] + 200
    return layer, entry["x"], (entry["low"] + entry["high"]) // 20 * 10


def label_ports(drawing, section, ports, names=None, shift=0, offset=0):
    for net in ports:
        layer, x, y = port_place(section, net)
        drawing.label(layer, (names or {}).get(net, net), x + offset, y + shift)


def boundary(drawing, top, bottom, left=0):
    drawing.box("boundary", left, bottom, left + WIDTH, top)


def draw_core(layout, sizes, name="core", labels=True):
    columns = draw_columns(layout, sizes)
    sense = draw_sense_amp(layout, sizes)
    drawing = Drawing(layout, layout.create_cell(name))

    # the sense amplifier 1 um below the columns, on the same axis
    shift = columns.bottom - 1000 - sense.top
    drawing.cell.insert(pya.CellInstArray(columns.cell.cell_index(), pya.Trans()))
    drawing.cell.insert(pya.CellInstArray(sense.cell.cell_index(), pya.Trans(0, shift)))

    # data lines, ground and pre_n across the gap
    for column_net, sense_net, x in (("dl", "inp", DL_X), ("dlb", "inn", DLB_X), ("pre_n", "pre_n", CENTER)):
        entry = columns.riser(column_net, x)
        top = sense.riser(sense_net, x)["high"] + shift
        drawing.box(entry["layer"], x - 100, top - 100, x + 100, entry["low"] + 100)
        if entry["layer"] == "metal4":
            drawing.via3(x, top - M3_MIN_LENGTH // 2)

    column_vss = columns.riser("vss", VSS_X)
    sense_vss = sense.riser("vss", SENSE_VSS_X)
    jog_y = columns.bottom - 500
    drawing.box("metal3", VSS_X - 100, jog_y - 100, VSS_X + 100, column_vss["low"] + 100)
    drawing.box("metal3", VSS_X - 100, jog_y - 100, SENSE_VSS_X + 100, jog_y + 100)
    drawing.box("metal3", SENSE_VSS_X - 100, sense_vss["high"] + shift - 100, SENSE_VSS_X + 100, jog_y + 100)

    drawing.top, drawing.bottom = columns.top, sense.bottom + shift
    drawing.columns, drawing.sense, drawing.shift = columns, sense, shift
    for port, (section, net) in SHARED.items():
        part = columns if section == "columns" else sense
        if not any(item["type"] == "channel" and net in item["crossing"] for item in part.items.values()):
            raise ValueError(f"{port} crosses no track of core")
    boundary(drawing, drawing.top, drawing.bottom)
    if labels:
        label_core(drawing, drawing)
    return drawing


def core_labels():
    """Each port of core with the section that holds it and the net's name there."""
    entries = [(net, "columns", net) for net in COLUMN_PORTS if net not in ("dl", "dlb")]
    entries += [("sae", "sense", "sae"), ("saeb", "sense", "saeb"), ("dout", "sense", "dout"),
                ("vdd_sense", "sense", "vdd")]
    return entries


def label_core(drawing, core, names=None, offset=0):
    for port, section, net in core_labels():
        part = core.columns if section == "columns" else core.sense
        shift = 0 if section == "columns" else core.shift
        layer, x, y = port_place(part, net)
        drawing.label(layer, (names or {}).get(port, port), x + offset, y + shift)


def draw_pair(layout, sizes):
    """Two cores abutted, for the checks of the array; each keeps its bitlines, din and dout."""
    core = draw_core(layout, sizes, labels=False)
    drawing = Drawing(layout, layout.create_cell("core_pair"))
    for index in range(2):
        drawing.cell.insert(pya.CellInstArray(core.cell.cell_index(), pya.Trans(index * WIDTH, 0)))
        own = {f"{net}{column}": f"{net}{index * COLUMNS + column}" for net in ("bl", "blb")
               for column in range(COLUMNS)}
        own.update({"din": f"din{index}", "dout": f"dout{index}"})
        if index == 0:
            label_core(drawing, core, names=own)
        else:
            for port, section, net in core_labels():
                if port in own:
                    part = core.columns if section == "columns" else core.sense
                    shift = 0 if section == "columns" else core.shift
                    layer, x, y = port_place(part, net)
                    drawing.label(layer, own[port], x + WIDTH, y + shift)
    drawing.box("boundary", 0, core.bottom, 2 * WIDTH, core.top)
    return drawing


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def print_plan(section, shift=0):
    """Heights of each row's devices and each channel's tracks, in um of the core."""
    for name, item in section.items.items():
        if item["type"] == "row":
            low, high = item["bottom"] + shift, item["top"] + shift
            extent = f"x {min(item['active']) / 1000:.2f} to {max(item['active']) / 1000:.2f}" if item["active"] else ""
            print(f"row {name}: y {low / 1000:.2f} to {high / 1000:.2f} {extent}")
        else:
            tracks = ", ".join(f"{'/'.join(track) or '-'} {(y + shift) / 1000:.2f}"
                               for track, y in zip(item["tracks"], item["y"]))
            print(f"channel {name}: {tracks}")


def main():
    # core.gds holds the whole core. The columns and the sense amplifier are also written alone beside it,
    # each with its own port labels, for their own checks, and core_pair.gds holds two abutted cores.
    folder = os.path.dirname(output)
    sizes = Sizes(globals().get("cells", "cells"))

    layout = new_layout()
    core = draw_core(layout, sizes)
    layout.write(output)
    width = WIDTH / 1000
    height = (core.top - core.bottom) / 1000
    print(f"core: {width:.2f} um by {height:.2f} um")
    if "plan" in globals():
        print_plan(core.columns)
        print_plan(core.sense, core.shift)
        for name, (x, y) in sorted(core.sense.capacitors.items()):
            print(f"capacitor {name}: x {x / 1000:.2f}, y {(y + core.shift) / 1000:.2f}")

    columns = new_layout()
    drawing = draw_columns(columns, Sizes(globals().get("cells", "cells")))
    label_ports(drawing, drawing, COLUMN_PORTS)
    boundary(drawing, drawing.top, drawing.bottom)
    columns.write(os.path.join(folder, "core_columns.gds"))

    sense = new_layout()
    drawing = draw_sense_amp(sense, Sizes(globals().get("cells", "cells")))
    label_ports(drawing, drawing, SENSE_PORTS)
    sense.write(os.path.join(folder, "sense_amp.gds"))

    pair_layout = new_layout()
    draw_pair(pair_layout, Sizes(globals().get("cells", "cells")))
    pair_layout.write(os.path.join(folder, "core_pair.gds"))


main()
