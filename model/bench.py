import os
import sys
import time as clock
from pathlib import Path

from howlatch.bench import command_files
from howlatch.devices import NetlistError, named_device, transistors
from howlatch.ngspice import Ngspice, SimulationError
from howlatch.offset import fixture_deck
from model.draws import draws, weights
from model.failure import Amplifier, amplifier_count, split_for
from model.offset import group_sigma, offset_sigma, score
from model.parameters import PARAMETERS, ParameterError, load


def shares(parameters):
    """Each group's sigma at the data lines, and the second stage's at di and dib."""
    groups = {}
    for group in ("mm_input", "mm_load", "mm_second", "mm_periphery"):
        groups[group] = group_sigma(weights(row for row in parameters["devices"] if row["group"] == group))
    # The sensitivity bench refers the second stage to the input through the fixture's own gain. It is
    # taken back to di and dib with that gain, and the model divides it by sense_amp_block's gain.
    groups["second_at_first_stage"] = groups.pop("mm_second") * parameters["fixture_gain"]
    return groups


def main(argv=None):
    try:
        folder, header, netlist = command_files()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = clock.process_time()
    try:
        parameters = load(PARAMETERS, corner)
        devices = {device.path: device for device in transistors(netlist, "core", "xdut")}
        text, _ = fixture_deck("offset", header, netlist)
        deck = Path(folder) / "model.deck.sp"
        deck.write_text(text)
        spice = Ngspice(Path(folder) / "model.ngspice.log")
        spice.load(deck)
        sample = draws(spice, parameters["devices"], devices)
        if not any(device_draws[0] for device_draws in sample):
            raise SimulationError("every drawn threshold is zero, so this run has no mismatch")
        named = spice.value(named_device(list(devices.values())).parameter("delvto"))
    except (ParameterError, NetlistError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    groups = shares(parameters)
    sigma = offset_sigma(groups["mm_input"], groups["mm_load"], groups["second_at_first_stage"],
                         parameters["gain_first"], groups["mm_periphery"])
    amplifier = Amplifier(parameters["offset_nominal"], sigma, parameters["noise"])

    predicted = sigma * score(sample, weights(parameters["devices"]))

    print(f"offset_mv = {predicted * 1e3:.4f}")
    print(f"sigma_model_mv = {sigma * 1e3:.4f}")
    print(f"share_input_mv = {groups['mm_input'] * 1e3:.4f}")
    print(f"share_load_mv = {groups['mm_load'] * 1e3:.4f}")
    print(f"share_second_mv = {groups['second_at_first_stage'] / parameters['gain_first'] * 1e3:.4f}")
    print(f"share_periphery_mv = {groups['mm_periphery'] * 1e3:.4f}")
    print(f"second_at_first_stage_mv = {groups['second_at_first_stage'] * 1e3:.3f}")
    print(f"gain_first = {parameters['gain_first']:.3f}")
    print(f"noise_uv = {parameters['noise'] * 1e6:.1f}")
    for exponent in (6, 9):
        split = split_for(amplifier, 10.0 ** -exponent)
        print(f"split_1e{exponent}_mv = {split * 1e3:.3f}")
    print(f"amplifiers = {amplifier_count()}")
    print(f"draw_mv = {named * 1e3:.6f}")
    print(f"cpu_s = {clock.process_time() - started:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
