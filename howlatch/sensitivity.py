import json
import sys
import time as clock
from pathlib import Path

from howlatch.bench import command_files
from howlatch.devices import GROUPS, NetlistError, carries_current, transistors
from howlatch.ngspice import SimulationError
from howlatch.offset import MISMATCH, Fixture, SearchError, find_offset
from howlatch.waves import MeasureError, crossing, value_at
from model.kit import DRAWS, KitError, nominal, read_mismatch
from model.offset import group_sigma

# the selected column of the fixture, and the data lines
SELECTED_COLUMN = ("bl0", "blb0")
DATA_LINES = ("dl", "dlb")

# nets of the output latch and driver, which act only once the second stage has decided
OUTPUT_NETS = ("q", "qb", "sp_n", "sn_n", "mid_q", "mid_qb")

# Each draw is applied at a part of the device's sigma that keeps its observable close to linear: a first-stage
# draw moves di - dib at saeb by up to a few tens of millivolts, and a second-stage draw is read late in the
# second stage's regeneration, where its gain is a few hundred.
FIRST_STEP = 0.5
SECOND_STEP = 0.25

# half the input steps of the gain runs
FIRST_GAIN_STEP = 0.5e-3
SECOND_GAIN_STEP = 0.1e-3

# time simulated after each reading
AFTER_OBSERVATION = 50e-12

MISMATCH["sensitivity"] = {name: 0 for name in MISMATCH["offset"]}


def output_side(net):
    return net in ("dout", "vdd", "vdd_sense", "vss") or any(net.endswith(f"{join}{name}") for join in "._" for name in OUTPUT_NETS)


def on_the_read_path(device):
    """A periphery device of the selected column, or of the data lines' precharge.

    The pass gates of the other columns and the write driver are off through the read. When every periphery
    device on dl, dlb, bl0 or blb0 was altered, at the five corners of the run of commit 8006b5a, those
    sixteen weighed 2.2 uV at the most and the ten kept here up to 0.26 mV.
    """
    if set(device.nets) & set(SELECTED_COLUMN):
        return True
    return device.gate == "pre_n" and bool({device.drain, device.source} & set(DATA_LINES))


def perturbed(devices):
    """Devices whose draws can move the offset: the amplifier up to its second stage, and the periphery on the read path."""
    chosen = []
    for device in devices:
        if device.group not in GROUPS or not carries_current(device):
            continue
        if device.group == "mm_periphery" and not on_the_read_path(device):
            continue
        if all(output_side(net) for net in device.nets):
            continue
        chosen.append(device)
    return chosen


def fingers(devices):
    """The devices by the first of each set of fingers: same kind, size and group, on the same nets.

    Fingers in parallel carry the same current and load the same nodes, so one is altered for all of them.
    """
    sets = {}
    for device in devices:
        key = (device.model, device.group, device.gate, device.bulk, frozenset((device.drain, device.source)),
               device.width, device.length)
        sets.setdefault(key, []).append(device)
    return list(sets.values())


class Observer:
    """Transients of the offset fixture without mismatch, each read at two fixed times.

    The first-stage differential di - dib is read when saeb falls. The second-stage differential sp - sn is read
    when, in a run 0.5 mV above the balance point, it reaches a quarter of vdd. Read any earlier, the second
    stage's draws weighed up to three times more than in the offset search at sf_1p08V_m40C, because the first
    stage goes on regenerating after saeb and the decision is taken later. At the balance point both
    differentials stay small at those times, so a small input or draw moves them nearly linearly.
    """

    def __init__(self, fixture, vin):
        self.fixture = fixture
        self.spice = fixture.spice
        self.vdd = fixture.vdd
        self.amplifier = fixture.amplifier
        self.vin = vin
        self.spice.command(f"save time v(sae) v(saeb) v({self.amplifier}di) v({self.amplifier}dib) "
                           f"v({self.amplifier}sp) v({self.amplifier}sn)")
        time, _ = self._transient(vin, fixture.stop, 0)
        self.sae = crossing(time, self.spice.vector("sae"), self.vdd / 2, rising=True)
        self.saeb = crossing(time, self.spice.vector("saeb"), self.vdd / 2, rising=False, after=self.sae)
        time, second = self._transient(vin + FIRST_GAIN_STEP, fixture.stop, 1)
        late = [when for when, value in zip(time, second) if when > self.saeb and abs(value) > self.vdd / 4]
        if not late:
            raise MeasureError("the second stage did not reach a quarter of vdd in the run above the balance point")
        self.late = late[0]
        # a first-stage reading needs the transient only up to saeb
        self.stops = (self.saeb + AFTER_OBSERVATION, self.late + AFTER_OBSERVATION)

    def _transient(self, vin, stop, stage):
        self.spice.command(f"alter vinp dc={self.fixture.common + vin / 2:.9f}")
        self.spice.command(f"alter vinn dc={self.fixture.common - vin / 2:.9f}")
        self.spice.command("destroy all")
        self.spice.command(f"tran 50p {stop:g}")
        vector = self.spice.vector
        first, second = ("di", "dib"), ("sp", "sn")
        plus, minus = second if stage else first
        return vector("time"), vector(f"{self.amplifier}{plus}") - vector(f"{self.amplifier}{minus}")

    def observe(self, stage, vin=None):
        """di - dib at saeb for stage 0, sp - sn at the late time for stage 1."""
        time, differential = self._transient(self.vin if vin is None else vin, self.stops[stage], stage)
        return value_at(time, differential, (self.saeb, self.late)[stage])

    def gains(self):
        gains = []
        for stage, step in ((0, FIRST_GAIN_STEP), (1, SECOND_GAIN_STEP)):
            gains.append((self.observe(stage, self.vin + step) - self.observe(stage, self.vin - step)) / (2 * step))
        if any(abs(gain) < 1 for gain in gains):
            raise MeasureError(f"the fixture's gains {gains} are too small to refer a draw to the input")
        return gains


def sensitivities(observer, devices, kit):
    """Input-referred offset of a one-sigma draw of each of the kit's draws on each device, in volts.

    Devices of the first stage and the periphery are read on the first-stage differential, those of the second
    stage on the second-stage differential, each against the gain of the same observable. The width and length
    draws are altered on their own, since they move the device's capacitance on di, dib, sp and sn as well as
    its current.
    """
    base = [observer.observe(stage) for stage in (0, 1)]
    gains = observer.gains()
    table = []
    for siblings in fingers(devices):
        device = siblings[0]
        sigmas = kit[device.model].sigmas(device.width, device.length)
        stage = 1 if device.group == "mm_second" else 0
        step = SECOND_STEP if stage else FIRST_STEP
        weights = {}
        for name in DRAWS:
            value = nominal(name, device.width, device.length)
            observer.spice.command(f"alter {device.parameter(name)}={value + step * sigmas[name]:.12g}")
            moved = observer.observe(stage)
            observer.spice.command(f"alter {device.parameter(name)}={value:.12g}")
            weights[name] = -(moved - base[stage]) / gains[stage] / step
        for sibling in siblings:
            table.append({"device": sibling.path, "model": sibling.model, "group": sibling.group,
                          "width": sibling.width, "length": sibling.length, "altered": device.path,
                          "observed": "second" if stage else "first", "sigmas": sigmas, "weights": weights})
    return table, gains


def group_sigmas(table, first_gain):
    """Root sum of the weights in each group, in volts at the input, and the second stage's at di and dib."""
    sigmas = {group: group_sigma(row["weights"].values() for row in table if row["group"] == group) for group in GROUPS}
    sigmas["mm_second_at_first_stage"] = sigmas["mm_second"] * abs(first_gain)
    return sigmas


def main(argv=None):
    try:
        folder, header, netlist = command_files()
    except KeyError as missing:
        print(f"sensitivity: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = clock.process_time()
    try:
        kit = read_mismatch()
        fixture = Fixture("sensitivity", folder, header, netlist)
        devices = perturbed(transistors(netlist, "core", "xdut"))
        balance, _, _ = find_offset(fixture.trial)
        observer = Observer(fixture, balance)
        table, gains = sensitivities(observer, devices, kit)
    except (SimulationError, MeasureError, SearchError, NetlistError, KitError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    sigmas = group_sigmas(table, gains[0])
    result = {"offset_nominal": balance, "first_gain": gains[0], "second_gain": gains[1],
              "window": observer.saeb - observer.sae, "devices": table, "group_sigmas": sigmas,
              "operating_point": fixture.nodes}
    Path(folder, "sensitivity.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"offset_nominal_mv = {balance * 1e3:.4f}")
    print(f"gain_fixture = {-gains[0]:.3f}")
    print(f"window_ps = {(observer.saeb - observer.sae) * 1e12:.1f}")
    for group in GROUPS:
        print(f"sigma_{group[3:]}_mv = {sigmas[group] * 1e3:.4f}")
    print(f"sigma_second_at_first_stage_mv = {sigmas['mm_second_at_first_stage'] * 1e3:.4f}")
    print(f"devices = {len(table)}")
    print(f"cpu_s = {clock.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
