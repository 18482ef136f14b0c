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

# nets of the selected column and the data lines; a periphery device on none of them acts on both sides alike
DATA_PATH = ("dl", "dlb", "bl0", "blb0")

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

# time simulated after the second-stage observation
AFTER_OBSERVATION = 50e-12

MISMATCH["sensitivity"] = {name: 0 for name in MISMATCH["offset"]}


def output_side(net):
    return net in ("dout", "vdd", "vdd_sense", "vss") or any(net.endswith(f"{join}{name}") for join in "._" for name in OUTPUT_NETS)


def perturbed(devices):
    """Devices whose draws can move the offset: the amplifier up to its second stage, and the periphery on the data path."""
    chosen = []
    for device in devices:
        if device.group not in GROUPS or not carries_current(device):
            continue
        if device.group == "mm_periphery" and not set(device.nets) & set(DATA_PATH):
            continue
        if all(output_side(net) for net in device.nets):
            continue
        chosen.append(device)
    return chosen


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
        time, _, _ = self._transient(vin, fixture.stop)
        self.sae = crossing(time, self.spice.vector("sae"), self.vdd / 2, rising=True)
        self.saeb = crossing(time, self.spice.vector("saeb"), self.vdd / 2, rising=False, after=self.sae)
        time, _, second = self._transient(vin + FIRST_GAIN_STEP, fixture.stop)
        late = [when for when, value in zip(time, second) if when > self.saeb and abs(value) > self.vdd / 4]
        if not late:
            raise MeasureError("the second stage did not reach a quarter of vdd in the run above the balance point")
        self.late = late[0]
        self.stop = self.late + AFTER_OBSERVATION

    def _transient(self, vin, stop):
        self.spice.command(f"alter vinp dc={self.fixture.common + vin / 2:.9f}")
        self.spice.command(f"alter vinn dc={self.fixture.common - vin / 2:.9f}")
        self.spice.command("destroy all")
        self.spice.command(f"tran 50p {stop:g}")
        vector = self.spice.vector
        first = vector(f"{self.amplifier}di") - vector(f"{self.amplifier}dib")
        second = vector(f"{self.amplifier}sp") - vector(f"{self.amplifier}sn")
        return vector("time"), first, second

    def observe(self, vin=None):
        time, first, second = self._transient(self.vin if vin is None else vin, self.stop)
        return value_at(time, first, self.saeb), value_at(time, second, self.late)

    def gains(self):
        first = [self.observe(self.vin + sign * FIRST_GAIN_STEP)[0] for sign in (1, -1)]
        second = [self.observe(self.vin + sign * SECOND_GAIN_STEP)[1] for sign in (1, -1)]
        gains = [(first[0] - first[1]) / (2 * FIRST_GAIN_STEP), (second[0] - second[1]) / (2 * SECOND_GAIN_STEP)]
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
    base = observer.observe()
    gains = observer.gains()
    table = []
    for device in devices:
        sigmas = kit[device.model].sigmas(device.width, device.length)
        which = 1 if device.group == "mm_second" else 0
        step = SECOND_STEP if which else FIRST_STEP
        weights = {}
        for name in DRAWS:
            value = nominal(name, device.width, device.length)
            observer.spice.command(f"alter {device.parameter(name)}={value + step * sigmas[name]:.12g}")
            moved = observer.observe()
            observer.spice.command(f"alter {device.parameter(name)}={value:.12g}")
            weights[name] = -(moved[which] - base[which]) / gains[which] / step
        table.append({"device": device.path, "model": device.model, "group": device.group,
                      "width": device.width, "length": device.length, "observed": "second" if which else "first",
                      "sigmas": sigmas, "weights": weights})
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
        nominal, _, _ = find_offset(fixture.trial)
        observer = Observer(fixture, nominal)
        table, gains = sensitivities(observer, devices, kit)
    except (SimulationError, MeasureError, SearchError, NetlistError, KitError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    sigmas = group_sigmas(table, gains[0])
    result = {"offset_nominal": nominal, "first_gain": gains[0], "second_gain": gains[1],
              "window": observer.saeb - observer.sae, "devices": table, "group_sigmas": sigmas}
    Path(folder, "sensitivity.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"offset_nominal_mv = {nominal * 1e3:.4f}")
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
