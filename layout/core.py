import os
import re

import pya

# Run as: klayout -zz -r layout/core.py -rd output=build/gds/core.gds
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, which loads the SG13_dev PCells.

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3.pin": (30, 2), "metal3.text": (30, 25), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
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
VIA_HALF = 145
M2_MIN_LENGTH = 720
M3_MIN_LENGTH = 720

# column riser positions, mirrored about the column centre
BL_RISER, BLB_RISER = 1050, 2100
SELECT_RISER, SELECT_N_RISER = 0, 2625
DATA_RISER = 1575

# risers at the left edge, which also carry the control ports
EDGE_NETS = ["vdd", "vss", "pre_n", "col_en", "col0", "col0_n", "col1", "col1_n"]
EDGE_X = {net: -1400 - 420 * index for index, net in enumerate(EDGE_NETS)}
TAP_X = (-800, WIDTH + 800)

DL_X = PITCH + DATA_RISER
DLB_X = WIDTH - DL_X
# write driver risers, the first stacked on the drain of the wen inverter's NMOS
WEN_N_X = CENTER + 3 * SLOT - 255
WEN_X = CENTER + 4 * SLOT
DIN_N_X = CENTER + 4 * SLOT + SLOT // 2
DIN_X = CENTER + 5 * SLOT


def column_rows():
    """Rows of the pitch-matched part, each device (gate centre, w, gate, left, right)."""
    rows = []

    def per_column(template):
        devices = []
        for column in range(COLUMNS):
            upper = "col1" if column & 2 else "col1_n"
            lower = "col0" if column & 1 else "col0_n"
            names = {"bl": f"bl{column}", "blb": f"blb{column}", "select": f"select{column}",
                     "select_n": f"select{column}_n", "upper": upper, "lower": lower,
                     "stack_top": f"stack_top{column}", "stack_bottom": f"stack_bottom{column}"}
            for slot, w, gate, left, right in template:
                x = column * PITCH + PITCH // 2 + (slot - 1) * SLOT
                devices.append((x, w, names.get(gate, gate), names.get(left, left), names.get(right, right)))
        return devices

    # precharge
    rows.append(dict(name="precharge", kind="pmos", devices=per_column([
        (0, "0.4u", "pre_n", "vdd", "bl"),
        (1, "0.22u", "pre_n", "bl", "blb"),
        (2, "0.4u", "pre_n", "blb", "vdd"),
    ]), sd_tracks=[["vdd"], ["bl", "blb"]], gate_tracks=[["pre_n"]]))

    # pass PMOS and select driver pull-up
    rows.append(dict(name="pass_p", kind="pmos", devices=per_column([
        (0, "1u", "select_n", "dl", "bl"),
        (1, "1.6u", "select_n", "vdd", "select"),
        (2, "1u", "select_n", "blb", "dlb"),
    ]), sd_tracks=[["vdd"], ["dl"], ["bl", "blb"], ["dlb"], ["select"]], gate_tracks=[["select_n"]]))

    # pass NMOS and select driver pull-down
    # The data-line tracks swap places here, so that each has the supply beside it in one channel and the
    # select beside it in the other. The bitline tracks between them halve their coupling.
    rows.append(dict(name="pass_n", kind="nmos", devices=per_column([
        (0, "1u", "select", "dl", "bl"),
        (1, "0.8u", "select_n", "select", "vss"),
        (2, "1u", "select", "blb", "dlb"),
    ]), sd_tracks=[["vss"], ["dlb"], ["bl", "blb"], ["dl"], ["select"]],
        gate_tracks=[["select"], ["select_n"]]))

    # select NAND pull-ups
    rows.append(dict(name="select_p", kind="pmos", devices=per_column([
        (0, "0.5u", "upper", "vdd", "select_n"),
        (1, "0.5u", "col_en", "select_n", "vdd"),
        (2, "0.5u", "lower", "vdd", "select_n"),
    ]), sd_tracks=[["vdd"], ["select_n"]],
        gate_tracks=[["col_en"], ["col1_n"], ["col1"], ["col0_n"], ["col0"]]))

    # select NAND stack, col_en nearest the output
    rows.append(dict(name="select_n", kind="nmos", devices=per_column([
        (0, "1.2u", "lower", "vss", "stack_bottom"),
        (1, "1.2u", "upper", "stack_bottom", "stack_top"),
        (2, "1.2u", "col_en", "stack_top", "select_n"),
    ]), sd_tracks=[["vss"], ["stack_bottom", "stack_top"], ["select_n"]],
        gate_tracks=[["col_en"], ["col1_n"], ["col1"], ["col0_n"], ["col0"]]))

    return rows


def shared_rows():
    """Write driver, data-line precharge and address complements, mirrored about the centre."""

    def place(slot, w, gate, left, right):
        return (CENTER + slot * SLOT, w, gate, left, right)

    # write pull-downs and the complements' NMOS
    pull_down = dict(name="write_n", kind="nmos", devices=[
        place(-4, "0.3u", "col1", "vss", "col1_n"),
        place(-3, "0.3u", "col0", "vss", "col0_n"),
        place(-2, "2u", "din_n", "vss", "sink_dl"),
        place(-1, "2u", "wen", "sink_dl", "dl"),
        place(1, "2u", "wen", "dlb", "sink_dlb"),
        place(2, "2u", "din", "sink_dlb", "vss"),
        place(3, "0.3u", "wen", "wen_n", "vss"),
        place(4, "0.6u", "din", "din_n", "vss"),
    ], sd_tracks=[["vss"], ["dl", "dlb"], ["sink_dl", "sink_dlb"], ["col1_n", "wen_n"], ["col0_n", "din_n"]],
        gate_tracks=[["col0", "wen"], ["col1", "din_n"], ["din"]], taps=[CENTER])

    # The hold enable is drawn as two halves at mirrored places, so that the hold node stays symmetric.
    pull_up = dict(name="write_p", kind="pmos", devices=[
        place(-5, "0.6u", "col1", "vdd", "col1_n"),
        place(-4, "0.6u", "col0", "vdd", "col0_n"),
        place(-3, "0.5u", "wen_n", "vdd", "hold_top"),
        place(-2, "0.5u", "dlb", "hold_top", "dl"),
        place(-1, "0.4u", "pre_n", "vdd", "dl"),
        place(0, "0.22u", "pre_n", "dl", "dlb"),
        place(1, "0.4u", "pre_n", "dlb", "vdd"),
        place(2, "0.5u", "dl", "dlb", "hold_top"),
        place(3, "0.5u", "wen_n", "hold_top", "vdd"),
        place(4, "0.6u", "wen", "wen_n", "vdd"),
        place(5, "1.2u", "din", "din_n", "vdd"),
    ], sd_tracks=[["vdd"], ["dl", "dlb"], ["hold_top"], ["col0_n", "wen_n"], ["col1_n", "din_n"]],
        gate_tracks=[["wen_n"], ["dl"], ["dlb"], ["pre_n"], ["col0", "wen"], ["col1", "din"]])

    return [pull_down, pull_up]


def risers():
    """Vertical Metal3 joints, each (net, x, [(row, channel)], reaches top, reaches bottom)."""
    joints = []
    for column in range(COLUMNS):
        x0 = column * PITCH
        for net, offset in (("bl", BL_RISER), ("blb", BLB_RISER)):
            joints.append((f"{net}{column}", x0 + offset,
                           [("precharge", "sd"), ("pass_p", "sd"), ("pass_n", "sd")], True, False))
        joints.append((f"select{column}", x0 + SELECT_RISER,
                       [("pass_p", "sd"), ("pass_n", "sd"), ("pass_n", "gate")], False, False))
        joints.append((f"select{column}_n", x0 + SELECT_N_RISER,
                       [("pass_p", "gate"), ("select_p", "sd"), ("select_n", "sd"), ("pass_n", "gate")],
                       False, False))

    data = [("pass_p", "sd"), ("pass_n", "sd"), ("write_n", "sd"), ("write_p", "sd"), ("write_p", "gate")]
    joints.append(("dl", DL_X, data, False, True))
    joints.append(("dlb", DLB_X, data, False, True))

    joints.append(("vdd", EDGE_X["vdd"], [("precharge", "sd"), ("pass_p", "sd"), ("select_p", "sd"),
                                           ("write_p", "sd")], False, False))
    joints.append(("vss", EDGE_X["vss"], [("select_n", "sd"), ("pass_n", "sd"), ("write_n", "sd")],
                   False, False))
    joints.append(("pre_n", EDGE_X["pre_n"], [("precharge", "gate"), ("write_p", "gate")], False, False))
    joints.append(("col_en", EDGE_X["col_en"], [("select_p", "gate"), ("select_n", "gate")], False, False))
    for net in ("col0", "col1"):
        joints.append((net, EDGE_X[net], [("select_p", "gate"), ("select_n", "gate"), ("write_n", "gate"),
                                          ("write_p", "gate")], False, False))
        joints.append((f"{net}_n", EDGE_X[f"{net}_n"], [("select_p", "gate"), ("select_n", "gate"),
                                                       ("write_n", "sd"), ("write_p", "sd")], False, False))

    joints.append(("wen_n", WEN_N_X, [("write_n", "sd"), ("write_p", "sd"), ("write_p", "gate")], False, False))
    joints.append(("wen", WEN_X, [("write_n", "gate"), ("write_p", "gate")], False, False))
    joints.append(("din_n", DIN_N_X, [("write_n", "sd"), ("write_n", "gate"), ("write_p", "sd")], False, False))
    joints.append(("din", DIN_X, [("write_n", "gate"), ("write_p", "gate")], False, False))
    return joints


# sense amplifier, drawn below the columns about the same axis
# Devices sit in pairs mirrored about the axis, with inp, gatep, di, sp, sp_n and q on the left and their
# complements on the right. The ABBA rows of the first stage are symmetric in themselves instead, each net on
# both sides.
GAP = 420
SENSE_TAP_X = (CENTER - 10800, CENTER + 10800)
SENSE_EDGE_NETS = ["vdd", "vss", "sae", "saeb"]
SENSE_EDGE_X = {net: SENSE_TAP_X[0] - 600 - 420 * index for index, net in enumerate(SENSE_EDGE_NETS)}
SENSE_PORTS = ["pre_n", "sae", "saeb", "inp", "inn", "dout", "vdd", "vss"]

# riser offsets from the axis
GATE_RISER = 2520
FIRST_RISER = 2100
RESET_RISER = 3360
BIAS_X = CENTER + 7560

# The sense amplifier's tracks are 0.63 um apart, where the 0.42 um pitch put 5 fF more on each of di and dib.
# A pitch of 0.84 um took about 1.3 fF more off each and was not taken, since it makes every row taller.
WIDE_TRACK = 630

# coupling and bias capacitors
COUPLING = "12u"
BIAS_CAP = "8u"
PLATE_MARGIN = 600
ISLAND_HALF = 310
TOP_PAD_HALF = 820
PAD_HALF = 190


def active_length(l, w="1u"):
    # the PCell widens the contacted ends of a device narrower than 0.3 um
    return micron(l) + (740 if micron(w) < 300 else 680)


def mirrored(pairs, centre=None, left=None, right=None):
    """Devices outward from the axis, each pair (w, l, left device, right device), a device (gate, left, right).

    left and right are lists of lone devices (w, l, device), placed outward past the outermost pair on their side."""
    devices = []
    edge = GAP // 2
    if centre:
        w, l, (gate, left_net, right_net) = centre
        devices.append((CENTER, w, gate, left_net, right_net, l))
        edge = active_length(l, w) // 2 + GAP
    for w, l, left_device, right_device in pairs:
        offset = edge + active_length(l, w) // 2
        devices.append((CENTER - offset, w, *left_device, l))
        devices.append((CENTER + offset, w, *right_device, l))
        edge += active_length(l, w) + GAP
    for sign, lones in ((-1, left or []), (1, right or [])):
        side = edge
        for w, l, device in lones:
            devices.append((CENTER + sign * (side + active_length(l, w) // 2), w, *device, l))
            side += active_length(l, w) + GAP
    return devices


def matched_pair(w, l, drain, gate, source, dummy):
    """Common-centroid pair ABBA with a dummy at each end, B (drain[1], gate[1]) inside, each half w/2."""
    # The drains of A and B face each other, so that each drain has the other beside it and the source or a
    # dummy on its far side. With both drains on the same side, one faced the other device's source, and the
    # tail coupled 0.4 fF more to dib than to di, which moved the offset by about 3 mV.
    half = f"{micron(w) / 2000:g}u"
    return [
        (half, l, (gate[1], drain[1], source), (gate[1], source, drain[1])),
        (half, l, (gate[0], source, drain[0]), (gate[0], drain[0], source)),
        (half, l, (dummy, dummy, dummy), (dummy, dummy, dummy)),
    ]


def level_shift_rows():
    """Data-line equalizer, gate clamps, reset inverter and bias of the input level shift."""
    # The lone devices at the ends turn their supply pins inward, so that only supplies sit beside the clamps.
    # The gate equalizers are split into halves on both sides of the axis, each half between gatep and gaten.
    balanced = {"sd": [("gatep", "gaten")]}

    shift_p = dict(name="shift_p", kind="pmos", devices=mirrored(
        [("4u", "0.13u", ("pre_n", "gatep", "gaten"), ("pre_n", "gaten", "gatep")),
         ("2u", "0.13u", ("pre_n", "gatep", "bias"), ("pre_n", "bias", "gaten"))],
        centre=("1u", "0.13u", ("pre_n", "inp", "inn")),
        left=[("2u", "0.13u", ("pre_n", "reset", "vdd"))],
        right=[("0.15u", "4u", ("pre_n", "vdd", "bias"))]),
        sd_tracks=[["vdd"], ["bias"], ["reset"], ["inp", "inn"], ["gatep"], ["gaten"]],
        gate_tracks=[["pre_n"]], balanced=balanced)

    shift_n = dict(name="shift_n", kind="nmos", devices=mirrored(
        [("4u", "0.13u", ("reset", "gatep", "gaten"), ("reset", "gaten", "gatep")),
         ("2u", "0.13u", ("reset", "gatep", "bias"), ("reset", "bias", "gaten"))],
        centre=("1u", "0.13u", ("pre_n", "reset", "vss")),
        right=[("0.5u", "0.13u", ("reset", "vss", "diode_source")),
               ("0.15u", "4u", ("bias", "diode_source", "bias"))]),
        sd_tracks=[["vss"], ["bias"], ["reset"], ["diode_source"], ["gatep"], ["gaten"]],
        gate_tracks=[["reset"], ["pre_n"], ["bias"]], balanced=balanced)

    return [shift_p, shift_n]


def first_stage_rows():
    """Input pair, load latch pairs, precharge and tail of the first stage."""
    # In the input row ABBA puts di and gatep on the outer devices, so the tracks of dib and gaten are drawn to the
    # same length as theirs. In the latch rows each net is the outer one in one channel and the inner one in the
    # other, which balances them without longer tracks.
    # The order of di and dib in each channel was chosen from the extracted netlist. Of two orders of the latch_p
    # tracks that both balance di and dib within 0.5 fF, this one gave -0.2 mV of offset without mismatch and the
    # other 1.6 mV, before the gate equalizers were added.
    balanced = {"sd": [("di", "dib")], "gate": [("gatep", "gaten")]}

    input_pair = dict(name="input", kind="nmos", devices=mirrored(
        matched_pair("5u", "0.6u", ("di", "dib"), ("gatep", "gaten"), "tail", "vss")),
        sd_tracks=[["vss"], ["tail"], ["dib"], ["di"]], gate_tracks=[["gatep"], ["gaten"], ["vss"]],
        balanced=balanced, pitch=WIDE_TRACK)

    # The tail is split in two halves at the ends, so that it loads di and dib alike.
    latch_n = dict(name="latch_n", kind="nmos", devices=mirrored(
        matched_pair("1.4u", "0.7u", ("di", "dib"), ("dib", "di"), "tail", "vss")
        + [("1u", "0.13u", ("sae", "vss", "tail"), ("sae", "tail", "vss"))]),
        sd_tracks=[["vss"], ["tail"], ["di"], ["dib"]], gate_tracks=[["dib"], ["di"], ["vss"], ["sae"]],
        pitch=WIDE_TRACK)

    # The precharge devices sit inside the matched pair, so that the di and dib tracks end at its outer devices.
    latch_p = dict(name="latch_p", kind="pmos", devices=mirrored(
        [("1u", "0.13u", ("sae", "di", "vdd"), ("sae", "vdd", "dib"))]
        + matched_pair("4u", "0.5u", ("di", "dib"), ("dib", "di"), "vdd", "vdd")),
        sd_tracks=[["vdd"], ["dib"], ["di"]], gate_tracks=[["dib"], ["di"], ["vdd"], ["sae"]],
        pitch=WIDE_TRACK)

    return [input_pair, latch_n, latch_p]


def second_stage_rows():
    """Reset devices, hold latch, set latch and the saeb tail."""
    second_n = dict(name="second_n", kind="nmos", devices=mirrored([
        ("1u", "0.5u", ("sn", "sp", "vss"), ("sp", "vss", "sn")),
        ("2u", "0.5u", ("di", "vss", "sp"), ("dib", "sn", "vss")),
    ]), sd_tracks=[["vss"], ["sp", "sn"]], gate_tracks=[["di", "dib"], ["sn"], ["sp"]])

    second_p = dict(name="second_p", kind="pmos", devices=mirrored([
        ("2u", "0.25u", ("sn", "sp", "top"), ("sp", "top", "sn")),
        ("1u", "0.13u", ("saeb", "vdd", "top"), ("saeb", "top", "vdd")),
    ]), sd_tracks=[["vdd"], ["top"], ["sp", "sn"]], gate_tracks=[["sp"], ["saeb"], ["sn"]])

    return [second_n, second_p]


def output_rows():
    """Buffers of sp and sn, the NAND latch and the dout driver in the middle."""
    output_p = dict(name="output_p", kind="pmos", devices=mirrored([
        ("0.5u", "0.13u", ("qb", "q", "vdd"), ("q", "vdd", "qb")),
        ("0.5u", "0.13u", ("sp_n", "vdd", "q"), ("sn_n", "qb", "vdd")),
        ("0.5u", "0.13u", ("sp", "sp_n", "vdd"), ("sn", "vdd", "sn_n")),
    ], centre=("2u", "0.13u", ("qb", "vdd", "dout"))),
        sd_tracks=[["vdd"], ["q", "qb"], ["sp_n", "sn_n"], ["dout"]],
        gate_tracks=[["qb"], ["q"], ["sp_n", "sn_n"], ["sp", "sn"]])

    output_n = dict(name="output_n", kind="nmos", devices=mirrored([
        ("1u", "0.13u", ("qb", "q", "mid_q"), ("q", "mid_qb", "qb")),
        ("1u", "0.13u", ("sp_n", "vss", "mid_q"), ("sn_n", "mid_qb", "vss")),
        ("1u", "0.13u", ("sp", "sp_n", "vss"), ("sn", "vss", "sn_n")),
    ], centre=("1u", "0.13u", ("qb", "vss", "dout"))),
        sd_tracks=[["vss"], ["q", "qb"], ["mid_q", "mid_qb"], ["sp_n", "sn_n"], ["dout"]],
        gate_tracks=[["qb"], ["q"], ["sp_n", "sn_n"], ["sp", "sn"]])

    return [output_p, output_n]


def sense_risers():
    joints = []

    # mirrored pairs, left net first, offset from the axis
    gates = [("shift_p", "sd"), ("shift_n", "sd"), ("input", "gate")]
    first = [("input", "sd"), ("latch_n", "sd"), ("latch_n", "gate"), ("latch_p", "sd"), ("latch_p", "gate"),
             ("second_n", "gate")]
    second = [("second_n", "sd"), ("second_n", "gate"), ("second_p", "sd"), ("second_p", "gate"),
              ("output_p", "gate"), ("output_n", "gate")]
    output = [("output_p", "sd"), ("output_n", "sd"), ("output_p", "gate"), ("output_n", "gate")]
    for left, right, offset, stops, to_top in (("inp", "inn", DATA_RISER, [("shift_p", "sd")], True),
                                                ("gatep", "gaten", GATE_RISER, gates, False),
                                                ("di", "dib", FIRST_RISER, first, False),
                                                ("sp", "sn", 2940, second, False),
                                                ("sp_n", "sn_n", 3780, output, False),
                                                ("q", "qb", 1680, output, False)):
        joints.append((left, CENTER - offset, stops, to_top, False))
        joints.append((right, CENTER + offset, stops, to_top, False))

    # reset and bias each rise on both sides of the axis, so that their tracks pass under gatep and gaten alike.
    # With one reset riser beside gatep, the fall of reset at the release reached gatep alone through 1 fF.
    shift = [("shift_p", "sd"), ("shift_n", "sd"), ("shift_n", "gate")]
    joints.append(("bias", BIAS_X, shift, False, False))
    joints.append(("bias", 2 * CENTER - BIAS_X, shift, False, False))
    joints.append(("reset", CENTER - RESET_RISER, shift, False, False))
    joints.append(("reset", CENTER + RESET_RISER, shift, False, False))

    # pre_n comes down the axis from the write driver's pre_n track, which is shorter than the way round the left
    # edge and keeps it as far from gatep as from gaten.
    joints.append(("pre_n", CENTER, [("shift_p", "gate"), ("shift_n", "gate")], True, False))
    joints.append(("tail", CENTER, [("input", "sd"), ("latch_n", "sd")], False, False))
    joints.append(("dout", CENTER + 420, [("output_p", "sd"), ("output_n", "sd")], False, True))

    edge = SENSE_EDGE_X
    joints.append(("vdd", edge["vdd"], [("shift_p", "sd"), ("latch_p", "sd"), ("latch_p", "gate"),
                                        ("second_p", "sd"), ("output_p", "sd")], False, False))
    joints.append(("vss", edge["vss"], [("shift_n", "sd"), ("input", "sd"), ("input", "gate"),
                                        ("latch_n", "sd"), ("latch_n", "gate"), ("second_n", "sd"),
                                        ("output_n", "sd")], True, False))
    joints.append(("sae", edge["sae"], [("latch_n", "gate"), ("latch_p", "gate")], False, False))
    joints.append(("saeb", edge["saeb"], [("second_p", "gate")], False, False))
    return joints


def draw_sense_amp(layout, name="sense_amp", ports=()):
    rows = level_shift_rows() + first_stage_rows() + second_stage_rows() + output_rows()

    # The row's pSD reaches as far as the PCells' own, 0.3 um past the channel, because the 0.42 um gaps
    # between devices would otherwise leave notches in it under 0.31 um (pSD.b).
    for row in rows:
        row["implant_margin"] = 300
        row.setdefault("pitch", WIDE_TRACK)

        # The source and drain tracks start 0.42 um above the devices instead of 0.6 um, to shorten the stubs.
        row["margin"] = 420
    drawing = draw_rows(layout, name, rows, sense_risers(), ports, SENSE_TAP_X,
                        [["shift_p"], ["latch_p"], ["second_p", "output_p"]])
    draw_capacitors(drawing)
    return drawing


def draw_capacitors(drawing):
    """The coupling capacitors over the level shift and the first stage, the bias capacitor below them on the right."""
    top = drawing.top
    coupling = micron(COUPLING)
    island_y = top - 400
    plate_top = island_y - ISLAND_HALF - PLATE_MARGIN
    mim_y = plate_top - PLATE_MARGIN - coupling

    # coupling pair, top plates on the gates
    for sign, gate, line in ((-1, "gatep", "inp"), (1, "gaten", "inn")):
        mim_x = CENTER - 400 - PLATE_MARGIN - coupling if sign < 0 else CENTER + 400 + PLATE_MARGIN
        drawing.pcell("cmim", mim_x, mim_y, w=COUPLING, l=COUPLING)

        gate_x = drawing.extend_riser(gate, island_y)
        drawing.top_plate_contact(gate_x, island_y, mim_y + coupling - 330)

        line_y = plate_top - 400
        line_x = drawing.extend_riser(line, line_y)
        drawing.bottom_plate_contact(line_x, line_y)

    # bias capacitor
    # Its island sits 1.6 um below the coupling plates, so that its TopMetal1 pad keeps 1.64 um from theirs (TM1.b).
    bias = micron(BIAS_CAP)
    bias_island_y = mim_y - PLATE_MARGIN - 1600
    bias_plate_top = bias_island_y - ISLAND_HALF - PLATE_MARGIN
    bias_mim_y = bias_plate_top - PLATE_MARGIN - bias
    drawing.pcell("cmim", BIAS_X - bias // 2, bias_mim_y, w=BIAS_CAP, l=BIAS_CAP)
    drawing.extend_riser("bias", bias_island_y)
    drawing.top_plate_contact(BIAS_X, bias_island_y, bias_mim_y + bias - 220)

    # bottom plate to the ground track of an NMOS row below it, beside the row's right tap
    plate_bottom = bias_mim_y - PLATE_MARGIN
    for row in drawing.rows.values():
        track_y = row["sd_y"][track_index(row["sd_tracks"], "vss")] if row["kind"] == "nmos" else None
        if track_y is not None and plate_bottom + 400 < track_y < bias_plate_top - 400:
            break
    else:
        raise ValueError("no ground track under the bias capacitor")
    ground_x = SENSE_TAP_X[1] + 420
    drawing.box("metal2", SENSE_TAP_X[1], track_y - 100, ground_x + VIA_HALF, track_y + 100)
    drawing.via2(ground_x, track_y)
    drawing.box("metal3", ground_x - 100, track_y - 360, ground_x + 100, track_y + 360)
    drawing.bottom_plate_contact(ground_x, track_y)


PORTS = ["pre_n", "col0", "col1", "col_en", "wen", "din",
         "bl0", "bl1", "bl2", "bl3", "blb0", "blb1", "blb2", "blb3", "dl", "dlb", "vdd", "vss"]


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.devices = {}
        self.risers = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(self.devices[key].cell_index(), pya.Trans(x, y)))
        return self.devices[key]

    def transistor(self, kind, gate_x, y, w, l="0.13u"):
        """Place a single-finger device by its gate centre and return its pins, active extent and gate bottom."""
        key = (kind, w, l)
        if key not in self.devices:
            device = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
            gate = device.bbox_per_layer(self.layers["gatpoly"])
            strips = sorted({(shape.box.left + shape.box.right) // 2
                             for shape in device.shapes(self.layers["metal1"]).each()})
            active = device.bbox_per_layer(self.layers["activ"])
            self.devices[key] = (device, (gate.left + gate.right) // 2, strips[0], strips[-1], active, gate.bottom)
        device, centre, left, right, active, gate_bottom = self.devices[key]
        origin = gate_x - centre
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(origin, y)))
        return origin + left, origin + right, origin + active.left, origin + active.right, y + gate_bottom

    def via1(self, x, y):
        self.box("via1", x - 95, y - 95, x + 95, y + 95)
        self.box("metal1", x - 105, y - VIA_HALF, x + 105, y + VIA_HALF)

    def via2(self, x, y):
        self.box("via2", x - 95, y - 95, x + 95, y + 95)

    def extend_riser(self, net, y):
        """Stretch the net's first riser to hold a via at y, and return its x."""
        x, y0, y1 = self.risers[net][0]
        y0, y1 = min(y0, y - VIA_HALF), max(y1, y + VIA_HALF)
        self.box("metal3", x - 100, y0, x + 100, y1)
        self.risers[net][0] = (x, y0, y1)
        return x

    def bottom_plate_contact(self, x, y):
        self.box("via3", x - 95, y - 95, x + 95, y + 95)
        self.box("metal4", x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
        self.box("via4", x - 95, y - 95, x + 95, y + 95)

    def top_plate_contact(self, x, y, plate_y):
        """Metal3 up to a Metal5 island beside the plate, and TopMetal1 from there to the top plate below."""
        self.bottom_plate_contact(x, y)
        self.box("metal5", x - ISLAND_HALF, y - ISLAND_HALF, x + ISLAND_HALF, y + ISLAND_HALF)
        self.box("topvia1", x - 210, y - 210, x + 210, y + 210)
        self.box("topmetal1", x - TOP_PAD_HALF, plate_y - 200, x + TOP_PAD_HALF, y + TOP_PAD_HALF)

    def gate_contact(self, x, y):
        # poly pad and contact below the device, kept 0.18 um of Metal1 away from its source and drain
        self.box("gatpoly", x - 65, y - 100, x + 65, y - 460)
        self.box("gatpoly", x - 150, y - 460, x + 150, y - 160)
        self.box("cont", x - 80, y - 390, x + 80, y - 230)
        self.box("metal1", x - 80, y - 440, x + 80, y - 180)


def micron(text):
    return round(float(text[:-1]) * 1000)


def centred(low, high, length):
    """Stretch a span to a minimum length about its middle, on the 10 nm grid."""
    if high - low >= length:
        return low, high
    middle = (low + high) // 20 * 10
    return middle - length // 2, middle + length // 2


def draw_rows(layout, name, rows, joints, ports, tap_x, well_groups):
    """Place rows of single-finger devices, with Metal2 tracks along each row and Metal3 risers across them."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)

    # vertical plan, from the top edge down
    y = 0
    for row in rows:
        pitch = row.get("pitch", TRACK)
        row["sd_y"] = [y - 600 - pitch * index for index in range(len(row["sd_tracks"]))]
        height = max(max(micron(device[1]) for device in row["devices"]), 1000)
        row["height"] = height
        row["y"] = row["sd_y"][-1] - row.get("margin", 600) - height
        row["gate_y"] = [row["y"] - 800 - pitch * index for index in range(len(row["gate_tracks"]))]
        y = row["gate_y"][-1] - 500
    top, bottom = 300, y - 300
    by_name = {row["name"]: row for row in rows}

    # devices, taps and their stubs
    attachments = {}

    def attach(row, channel, net, x):
        attachments.setdefault((row["name"], channel, net), []).append(x)

    for row in rows:
        y0 = row["y"]
        row["active"] = []
        for x, w, gate, left, right, *length in row["devices"]:
            left_x, right_x, active_left, active_right, gate_bottom = drawing.transistor(row["kind"], x, y0, w,
                                                                                         *length)
            row["active"] += [active_left, active_right]
            for pin_x, net in ((left_x, left), (right_x, right)):
                track_y = row["sd_y"][track_index(row["sd_tracks"], net)]
                drawing.box("metal1", pin_x - 80, y0 + 100, pin_x + 80, track_y)
                drawing.via1(pin_x, track_y)
                attach(row, "sd", net, pin_x)
            track_y = row["gate_y"][track_index(row["gate_tracks"], gate)]
            drawing.gate_contact(x, y0)
            if gate_bottom > y0 - 160 and micron(length[0] if length else "0.13u") > 300:
                # The PCell of a narrow device ends its gate 0.1 um below the widened ends, short of the pad, and
                # under a long gate the gap left a GatPoly notch (Gat.b), so the pad is drawn up to the gate.
                drawing.box("gatpoly", x - 150, y0 - 160, x + 150, gate_bottom + 10)
            drawing.box("metal1", x - 80, y0 - 300, x + 80, track_y)
            drawing.via1(x, track_y)
            attach(row, "gate", gate, x)

        supply = "vdd" if row["kind"] == "pmos" else "vss"
        for x in list(tap_x) + row.get("taps", []):
            if row["kind"] == "pmos":
                drawing.pcell("ntap1", x - 500, y0, w="1u", l="1u")
                tap_top = y0 + 970
            else:
                drawing.pcell("ptap1", x - 390, y0, w="0.78u", l="0.78u")
                tap_top = y0 + 690
            track_y = row["sd_y"][track_index(row["sd_tracks"], supply)]
            drawing.box("metal1", x - 80, tap_top - 100, x + 80, track_y)
            drawing.via1(x, track_y)
            attach(row, "sd", supply, x)

    # Metal3 risers with their vias
    for net, x, stops, to_top, to_bottom in joints:
        ys = []
        for row_name, channel in stops:
            row = by_name[row_name]
            tracks = row["sd_tracks"] if channel == "sd" else row["gate_tracks"]
            track_y = row["sd_y" if channel == "sd" else "gate_y"][track_index(tracks, net)]
            drawing.via2(x, track_y)
            attach(row, channel, net, x)
            ys.append(track_y)
        y0, y1 = min(ys) - VIA_HALF, max(ys) + VIA_HALF
        if to_top:
            y1 = top
        if to_bottom:
            y0 = bottom
        y0, y1 = centred(y0, y1, M3_MIN_LENGTH)
        drawing.box("metal3", x - 100, y0, x + 100, y1)
        drawing.risers.setdefault(net, []).append((x, y0, y1))
        if net in ports:
            label_y = y1 - 200 if to_top or not to_bottom else y0 + 200
            drawing.box("metal3.pin", x - 100, label_y - 100, x + 100, label_y + 100)
            drawing.cell.shapes(drawing.layers["metal3.text"]).insert(pya.Text(net, x, label_y))

    # Metal2 tracks, one segment a net
    for row in rows:
        for channel, tracks, ys in (("sd", row["sd_tracks"], row["sd_y"]), ("gate", row["gate_tracks"], row["gate_y"])):
            for track, track_y in zip(tracks, ys):
                spans = []
                nets = [key[2] for key in attachments
                        if key[:2] == (row["name"], channel) and family(key[2]) in track]
                if not nets:
                    raise ValueError(f"track {track} has no pin in {row['name']} {channel}")
                for net in nets:
                    xs = attachments[(row["name"], channel, net)]
                    for group in row.get("balanced", {}).get(channel, []):
                        if net in group:
                            xs = [x for member in group for x in attachments[(row["name"], channel, member)]]
                    x0, x1 = min(xs) - VIA_HALF, max(xs) + VIA_HALF
                    x0, x1 = centred(x0, x1, M2_MIN_LENGTH)
                    spans.append((x0, x1, net))
                spans.sort()
                for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                    if start - end < 210:
                        raise ValueError(f"{first} and {second} share a track in {row['name']} {channel}")
                for x0, x1, net in spans:
                    drawing.box("metal2", x0, track_y - 100, x1, track_y + 100)

    # wells and implants
    # The well reaches 1.25 um past each tap, so that the buried layer that the deck derives from a wide
    # well covers the tap's own nBuLay and leaves no sliver under 1 um (NBL.a).
    for group in well_groups:
        group = [by_name[row_name] for row_name in group]
        top_row, bottom_row = group[0], group[-1]
        drawing.box("nwell", tap_x[0] - 1750, top_row["y"] + top_row["height"] + 1250,
                    tap_x[1] + 1750, bottom_row["y"] - 1250)
        for row in group:
            margin = row.get("implant_margin", 180)
            drawing.box("psd", min(row["active"]) - 180, row["y"] - margin,
                        max(row["active"]) + 180, row["y"] + row["height"] + margin)

    drawing.top, drawing.bottom = top, bottom
    drawing.rows = by_name
    return drawing


def draw_columns(layout):
    return draw_rows(layout, "core_columns", column_rows() + shared_rows(), risers(), PORTS, TAP_X,
                     [["precharge", "pass_p"], ["select_p"], ["write_p"]])


def family(net):
    match = re.fullmatch(r"(bl|blb|select|stack_top|stack_bottom)\d(_n)?", net)
    return match.group(1) + (match.group(2) or "") if match else net


def track_index(tracks, net):
    for index, track in enumerate(tracks):
        if family(net) in track:
            return index
    raise ValueError(f"no track for {net}")


def draw_core(layout):
    columns = draw_columns(layout)
    sense = draw_sense_amp(layout)
    drawing = Drawing(layout, layout.create_cell("core"))

    # the sense amplifier 1 um below the columns, on the same axis
    shift = columns.bottom - 1000 - sense.top
    drawing.cell.insert(pya.CellInstArray(columns.cell.cell_index(), pya.Trans()))
    drawing.cell.insert(pya.CellInstArray(sense.cell.cell_index(), pya.Trans(0, shift)))

    # data lines
    for column_net, sense_net in (("dl", "inp"), ("dlb", "inn")):
        x, bottom, _ = columns.risers[column_net][0]
        _, _, top = sense.risers[sense_net][0]
        drawing.box("metal3", x - 100, top + shift - 100, x + 100, bottom + 100)

    # common ground, jogged across the gap
    column_x, column_bottom, _ = columns.risers["vss"][0]
    sense_x, _, sense_top = sense.risers["vss"][0]
    jog_y = columns.bottom - 500
    drawing.box("metal3", column_x - 100, jog_y - 100, column_x + 100, column_bottom)
    drawing.box("metal3", sense_x - 100, jog_y - 100, column_x + 100, jog_y + 100)
    drawing.box("metal3", sense_x - 100, sense_top + shift, sense_x + 100, jog_y + 100)

    # pre_n, from the write driver's pre_n track down the axis
    write_p = columns.rows["write_p"]
    track_y = write_p["gate_y"][track_index(write_p["gate_tracks"], "pre_n")]
    x, _, top = sense.risers["pre_n"][0]
    drawing.via2(x, track_y)
    drawing.box("metal3", x - 100, top + shift, x + 100, track_y + VIA_HALF)

    # port labels of core, on the risers below them
    labels = [(net, columns, net) for net in PORTS if net not in ("dl", "dlb")]
    labels += [("sae", sense, "sae"), ("saeb", sense, "saeb"), ("dout", sense, "dout"), ("vdd_sense", sense, "vdd")]
    for port, section, net in labels:
        x, y0, y1 = section.risers[net][0]
        offset = shift if section is sense else 0
        label_y = (y0 + y1) // 20 * 10 + offset
        drawing.box("metal3.pin", x - 100, label_y - 100, x + 100, label_y + 100)
        drawing.cell.shapes(drawing.layers["metal3.text"]).insert(pya.Text(port, x, label_y))
    return drawing


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def main():
    # core.gds holds the whole core. The columns and the sense amplifier are also written alone beside it,
    # each with its own port labels, for their own checks.
    folder = os.path.dirname(output)
    layout = new_layout()
    draw_core(layout)
    layout.write(output)

    columns = new_layout()
    draw_columns(columns)
    columns.write(os.path.join(folder, "core_columns.gds"))

    sense = new_layout()
    draw_sense_amp(sense, ports=SENSE_PORTS)
    sense.write(os.path.join(folder, "sense_amp.gds"))


main()
