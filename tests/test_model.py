import json
import math
import shutil
from pathlib import Path

import pytest

from howlatch.devices import named_device, transistors
from howlatch.sensitivity import perturbed
from model import failure, offset, parameters
from model.agreement import compare
from model.bench import shares
from model.draws import weights
from model.kit import KitError, read_mismatch

CASES = Path(__file__).parent / "cases" / "model"


# gaussian tail against printed tables of the normal distribution
@pytest.mark.parametrize("x, tail", [(1.0, 0.158655), (3.0, 1.349898e-3), (4.753424, 1.0e-6), (6.0, 9.865876e-10)])
def test_gaussian_tail_matches_the_table(x, tail):
    assert failure.gaussian_tail(x) == pytest.approx(tail, rel=1e-5)


# offset equation
def test_offset_sigma_adds_the_terms_in_quadrature():
    assert offset.offset_sigma(3e-3, 4e-3, 0.0, 30.0, 0.0) == pytest.approx(5e-3)
    assert offset.offset_sigma(0.0, 0.0, 30e-3, 30.0, 0.0) == pytest.approx(1e-3)
    assert offset.offset_sigma(1e-3, 0.0, 0.0, 30.0, 1e-3) == pytest.approx(math.sqrt(2) * 1e-3)


def test_offset_sigma_rejects_a_gain_that_cannot_refer():
    with pytest.raises(ValueError):
        offset.offset_sigma(1e-3, 1e-3, 10e-3, 0.0, 0.0)


def test_a_pair_counts_both_devices():
    assert offset.group_sigma([(3e-3, 0.0), (-3e-3, 0.0)]) == pytest.approx(3e-3 * math.sqrt(2))
    assert offset.group_sigma([(3e-3, 4e-3, 0.0, 0.0)]) == pytest.approx(5e-3)


def case_parameters():
    entry = parameters.sensitivity(CASES / "blocks" / "spec" / "sensitivity" / "tt_1p20V_27C" / "sensitivity.json")
    entry["gain_first"] = 40.0
    return entry


def printed_offset(entry, draws, input_share=None):
    """The model bench's printed figure for one sample, with the input share taken from `input_share` if given."""
    groups = shares(entry)
    if input_share is not None:
        groups["mm_input"] = input_share(entry)
    sigma = offset.offset_sigma(groups["mm_input"], groups["mm_load"], groups["second_at_first_stage"],
                                entry["gain_first"], groups["mm_periphery"])
    return sigma * offset.score(draws, weights(entry["devices"]))


def test_an_equation_with_one_device_of_the_pair_moves_the_printed_figure():
    entry = case_parameters()
    draws = [(1.2, 0.0, 0.5, -0.5), (-0.4, 0.0, 1.0, 0.0), (0.3, 0.0, 0.0, 2.0), (0.9, 0.0, 0.0, 0.0)]
    right = printed_offset(entry, draws)

    def one_device(parameters_of_corner):
        first = next(row for row in parameters_of_corner["devices"] if row["group"] == "mm_input")
        return offset.device_sigma(first["weights"].values())

    wrong = printed_offset(entry, draws, one_device)
    # The weights put this sample at 4.98 mV over a spread of 4.247 mV, and the equation gives 4.245 mV from
    # the pair and the second stage (6 mV at di over a gain of 40). One device alone gives 3.004 mV.
    assert right == pytest.approx(4.9776e-3, rel=1e-3)
    assert wrong / right == pytest.approx(0.70755, rel=1e-3)


def test_the_score_has_unit_variance_over_draws():
    device_weights = [(3e-3, 1e-3, 2e-4, 0.0), (-2e-3, 0.0, 0.0, 4e-4), (5e-4, 5e-4, 0.0, 0.0)]
    # unit draws on one parameter at a time: the squares of the scores add up to one
    total = 0.0
    for device in range(3):
        for parameter in range(4):
            draws = [[0.0] * 4 for _ in range(3)]
            draws[device][parameter] = 1.0
            total += offset.score(draws, device_weights) ** 2
    assert total == pytest.approx(1.0)


# read failure
def test_a_read_of_one_fails_against_a_positive_mean():
    amplifier = failure.Amplifier(mean=1e-3, sigma=2e-3, noise=0.0)
    assert failure.bit_failure(amplifier, 7e-3, 1) == pytest.approx(1.349898e-3, rel=1e-5)
    assert failure.bit_failure(amplifier, 7e-3, 0) == pytest.approx(3.167124e-5, rel=1e-5)


def test_noise_adds_in_quadrature():
    amplifier = failure.Amplifier(mean=0.0, sigma=3e-3, noise=4e-3)
    assert failure.bit_failure(amplifier, 15e-3, 1) == pytest.approx(1.349898e-3, rel=1e-5)


def test_a_doubled_sigma_would_move_the_probability():
    right = failure.Amplifier(mean=0.0, sigma=2e-3, noise=0.0)
    assert failure.bit_failure(right, 6e-3, 1) == pytest.approx(1.349898e-3, rel=1e-5)
    assert failure.bit_failure(failure.Amplifier(0.0, 4e-3, 0.0), 6e-3, 1) == pytest.approx(0.0668072, rel=1e-5)


def test_the_buffer_holds_one_amplifier_a_slice():
    assert failure.amplifier_count() == 1024
    with pytest.raises(ValueError):
        failure.amplifier_count(1000, 64)


def test_buffer_failure_and_its_inverse():
    amplifier = failure.Amplifier(mean=-1e-3, sigma=6e-3, noise=0.4e-3)
    for probability in (1e-6, 1e-9):
        split = failure.split_for(amplifier, probability)
        assert failure.buffer_failure(amplifier, split) == pytest.approx(probability, rel=1e-3)
    one = failure.bit_failure(amplifier, 40e-3, 1) + failure.bit_failure(amplifier, 40e-3, 0)
    assert failure.buffer_failure(amplifier, 40e-3) == pytest.approx(1024 * one, rel=1e-3)


def test_a_negative_mean_makes_the_zero_read_the_weak_one():
    amplifier = failure.Amplifier(mean=-2e-3, sigma=5e-3, noise=0.0)
    assert failure.bit_failure(amplifier, 20e-3, 0) > failure.bit_failure(amplifier, 20e-3, 1)
    assert failure.bit_failure(amplifier, 20e-3, 0) == pytest.approx(failure.gaussian_tail(3.6), rel=1e-9)


# block figures
def test_collect_reads_every_figure():
    entry = parameters.collect(CASES / "blocks", ["tt_1p20V_27C"])["tt_1p20V_27C"]
    assert entry["gain_first"] == 40.0
    assert entry["noise"] == pytest.approx(150e-6)
    assert entry["fixture_gain"] == 30.0
    assert len(entry["devices"]) == 4


def copy_blocks(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(CASES / "blocks", folder)
    return folder


def test_a_missing_sensitivity_table_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    (folder / "spec" / "sensitivity" / "tt_1p20V_27C" / "sensitivity.json").unlink()
    with pytest.raises(parameters.ParameterError, match="sensitivity.json is missing"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_a_missing_corner_fails():
    with pytest.raises(parameters.ParameterError, match="ss_1p08V_105C"):
        parameters.collect(CASES / "blocks", ["ss_1p08V_105C"])


def test_a_garbled_weight_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    path = folder / "spec" / "sensitivity" / "tt_1p20V_27C" / "sensitivity.json"
    table = json.loads(path.read_text())
    table["devices"][0]["weights"]["delvto"] = "nan"
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError, match="weights delvto of xdut.xinp"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_a_truncated_table_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    path = folder / "spec" / "sensitivity" / "tt_1p20V_27C" / "sensitivity.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(parameters.ParameterError, match="not JSON"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_a_missing_gain_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(parameters.ParameterError, match="0 values of first_stage_gain"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_a_garbled_noise_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    (folder / "spec" / "noise" / "tt_1p20V_27C" / "command.log").write_text("noise_uv = lots\n")
    with pytest.raises(parameters.ParameterError, match="noise_uv"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_load_names_the_missing_file(tmp_path):
    with pytest.raises(parameters.ParameterError, match="make model"):
        parameters.load(tmp_path / "parameters.json", "tt_1p20V_27C")


# netlist and kit
def test_transistors_of_a_flat_core():
    devices = transistors(CASES / "netlist.spice", "core", "xdut")
    assert [device.path for device in devices] == ["xdut.x1", "xdut.x2", "xdut.x3", "xdut.x4", "xdut.x5"]
    assert devices[0].instance == "n.xdut.x1.nsg13_lv_nmos"
    assert devices[0].parameter("delvto") == "@n.xdut.x1.nsg13_lv_nmos[delvto]"
    assert devices[4].length == pytest.approx(0.5e-6)
    assert devices[1].group == "kit"
    assert [device.path for device in perturbed(devices)] == ["xdut.x1", "xdut.x3", "xdut.x5"]
    assert named_device(devices).path == "xdut.x1"


def test_transistors_of_a_hierarchy_keep_the_leaf_group():
    devices = transistors(CASES / "netlist.spice", "hierarchy", "xdut")
    assert [(device.path, device.group, device.gate, device.source) for device in devices] == [
        ("xdut.xsa.xdevice", "mm_input", "gatep", "node"), ("xdut.xtimer", "mm_timer", "vss", "vss")]


def test_kit_mismatch_from_its_library():
    kinds = read_mismatch(CASES / "mismatch_complete.lib")
    nmos = kinds["sg13_lv_nmos"]
    assert nmos.threshold_sigma(5e-6, 0.6e-6) == pytest.approx(0.0039 / math.sqrt(3.0))
    assert nmos.sigmas(2e-6, 0.5e-6) == pytest.approx({"delvto": 0.0039, "factuo": 0.005, "w": 4e-9, "l": 2e-9})


def test_kit_library_without_a_parameter_fails():
    with pytest.raises(KitError, match="dl for sg13_lv_pmos"):
        read_mismatch(CASES / "mismatch.lib")


# pairing of the offset and model benches
def write_sample(folder, bench, sample, offset_mv, draw_mv):
    run = folder / "spec" / bench / f"tt_1p20V_27C_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"offset_mv = {offset_mv}\ndraw_mv = {draw_mv}\n")


def test_agreement_pairs_the_samples(tmp_path):
    for sample, (measured, predicted, draw) in enumerate([(5.0, 4.0, 1.5), (-3.0, -2.5, -0.2), (1.0, 1.5, 0.7)], 1):
        write_sample(tmp_path, "offset", sample, measured, draw)
        write_sample(tmp_path, "model", sample, predicted, draw)
    result = compare(tmp_path, "tt_1p20V_27C")
    assert result["samples"] == 3
    assert result["sigma_extracted"] == pytest.approx(4.0)
    assert result["ratio"] == pytest.approx(3.278719 / 4.0, rel=1e-5)


def test_agreement_fails_on_another_draw(tmp_path):
    write_sample(tmp_path, "offset", 1, 5.0, 1.5)
    write_sample(tmp_path, "model", 1, 4.0, 1.25)
    write_sample(tmp_path, "offset", 2, 1.0, 0.5)
    write_sample(tmp_path, "model", 2, 1.0, 0.5)
    with pytest.raises(parameters.ParameterError, match="another threshold"):
        compare(tmp_path, "tt_1p20V_27C")


def test_a_weight_table_without_the_length_draw_fails(tmp_path):
    folder = copy_blocks(tmp_path)
    path = folder / "spec" / "sensitivity" / "tt_1p20V_27C" / "sensitivity.json"
    table = json.loads(path.read_text())
    del table["devices"][1]["weights"]["l"]
    path.write_text(json.dumps(table))
    with pytest.raises(parameters.ParameterError, match="weights of xdut.xinn must give delvto, factuo, w, l"):
        parameters.collect(folder, ["tt_1p20V_27C"])


def test_fingers_on_the_same_nets_are_altered_once():
    from howlatch.devices import Device
    from howlatch.sensitivity import fingers
    first = Device("xdut.x9", "sg13_lv_nmos", "xsa_tail", "xsa_gatep", "xsa_di", "vss", 2.5e-6, 0.6e-6, "mm_input")
    second = Device("xdut.x49", "sg13_lv_nmos", "xsa_di", "xsa_gatep", "xsa_tail", "vss", 2.5e-6, 0.6e-6, "mm_input")
    other_side = Device("xdut.x5", "sg13_lv_nmos", "xsa_tail", "xsa_gaten", "xsa_dib", "vss", 2.5e-6, 0.6e-6, "mm_input")
    assert [[device.path for device in group] for group in fingers([first, other_side, second])] == [
        ["xdut.x9", "xdut.x49"], ["xdut.x5"]]
