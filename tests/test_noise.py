import math
from pathlib import Path

import numpy
import pytest

from howlatch.noise import (NoiseError, access_deck, band_integral, couplings, device_densities, first_stage,
                            gates_brought_out, poly_resistors, printed_values, read_raw, silent, subcircuit,
                            window_integral)

CASES = Path(__file__).parent / "cases" / "noise"
CELLS = Path(__file__).parent.parent / "cells"


def white(density=1e-16, low=1.0, high=1e11, per_decade=20):
    frequency = numpy.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    return frequency, numpy.full(frequency.shape, density)


# window integral

@pytest.mark.parametrize("window", [0.5e-9, 0.86e-9, 1.41e-9])
def test_a_white_density_over_the_window_gives_density_over_twice_the_window(window):
    frequency, power = white()
    assert window_integral(frequency, power, window) == pytest.approx(1e-16 / (2 * window), rel=5e-3)


def test_a_longer_window_integrates_less_noise_in_proportion():
    frequency, power = white()
    short, long = window_integral(frequency, power, 0.8e-9), window_integral(frequency, power, 1.6e-9)
    assert short / long == pytest.approx(2.0, rel=5e-3)
    assert long / short == pytest.approx(0.5, rel=5e-3)


def test_a_sweep_that_stops_below_the_window_is_completed_by_its_tail():
    frequency, power = white(high=2e10)
    assert window_integral(frequency, power, 1e-9) == pytest.approx(1e-16 / 2e-9, rel=5e-3)


def test_noise_far_below_the_window_passes_whole():
    # 1e-14 V^2/Hz up to 1 MHz, nothing above: the window is flat there, so the integral is 1e-8 V^2
    frequency = numpy.union1d(numpy.logspace(0, 11, 221), [1.000001e6])
    power = numpy.where(frequency <= 1e6, 1e-14, 0.0)
    assert window_integral(frequency, power, 1e-9) == pytest.approx(1e-14 * 1e6, rel=2e-2)


def test_the_band_below_an_edge_holds_only_its_own_part():
    frequency, power = white()
    assert band_integral(frequency, power, 1e-9, 1e6) == pytest.approx(1e-16 * 1e6, rel=1e-2)


@pytest.mark.parametrize("power", [[1e-16, -1e-16, 1e-16], [1e-16, float("nan"), 1e-16]])
def test_a_density_that_is_negative_or_not_a_number_fails(power):
    with pytest.raises(NoiseError):
        window_integral([1.0, 10.0, 100.0], power, 1e-9)


def test_a_frequency_that_does_not_increase_fails():
    with pytest.raises(NoiseError):
        window_integral([10.0, 1.0, 100.0], [1e-16] * 3, 1e-9)


def test_a_window_of_zero_fails():
    frequency, power = white()
    with pytest.raises(NoiseError):
        window_integral(frequency, power, 0.0)


# ngspice's noise output

def test_the_noise_spectra_are_read_from_the_raw_file():
    plot = read_raw((CASES / "differential_spectra.txt").read_text())[0]
    assert plot.title == "Noise Spectral Density Curves"
    assert list(plot.vector("frequency")) == pytest.approx([1.0, 1e3, 1e6, 1e9, 1e11])
    assert plot.vector("inoise_spectrum")[0] == pytest.approx(2.948663796736517e-05)
    assert plot.vector("onoise_spectrum")[3] == pytest.approx(1.849114600483462e-08)


def test_each_device_is_given_the_total_of_its_generators():
    plot = read_raw((CASES / "differential_spectra.txt").read_text())[0]
    densities = device_densities(plot)
    assert set(densities) == {"xbiasfeed", "xinp", "xtail", "xcouplep"}
    assert densities["xinp"][0] == pytest.approx(8.165232690978148e-05)
    assert densities["xtail"][0] == pytest.approx(3.435559261308098e-17)


def test_a_raw_file_with_a_value_missing_fails():
    with pytest.raises(NoiseError, match="numbers"):
        read_raw((CASES / "garbled_spectra.txt").read_text())


@pytest.mark.parametrize("text", ["", "Error: no such vector\n"])
def test_a_raw_file_without_a_plot_fails(text):
    with pytest.raises(NoiseError):
        read_raw(text)


def test_a_missing_vector_fails():
    plot = read_raw((CASES / "differential_spectra.txt").read_text())[0]
    with pytest.raises(NoiseError, match="xlatchpp"):
        plot.vector("onoise_n.xsa.xlatchpp.nsg13_lv_pmos")


def test_printed_values_are_read_and_other_lines_left():
    said = "Using SPARSE 1.3 as Direct Linear Solver\nv(xsa.di) = 2.5375511857e-01\ncoupling_f = 2.179e-13\n"
    assert printed_values(said) == {"v(xsa.di)": pytest.approx(0.25375511857), "coupling_f": pytest.approx(2.179e-13)}


# devices that must make noise

def test_a_device_without_noise_is_named_whatever_its_place():
    loud, quiet = numpy.array([1e-9, 2e-9]), numpy.zeros(2)
    assert silent({"xinp": loud, "xtail": quiet}, ["xinp", "xtail"]) == ["xtail"]
    assert silent({"xinp": quiet, "xtail": loud}, ["xinp", "xtail"]) == ["xinp"]


def test_a_device_missing_from_the_output_or_not_a_number_is_silent():
    loud = numpy.array([1e-9, 2e-9])
    densities = {"xinp": loud, "xinn": numpy.array([1e-9, float("nan")])}
    assert silent(densities, ["xinp", "xinn", "xlatchpp"]) == ["xinn", "xlatchpp"]


def test_the_first_stage_is_found_by_its_nets():
    lines = subcircuit((CELLS / "sense_amp.spice").read_text(), "sense_amp")
    assert set(first_stage(lines)) == {"xtail", "xinp", "xinn", "xprep", "xpren",
                                       "xlatchnp", "xlatchnn", "xlatchpp", "xlatchpn"}
    assert poly_resistors(lines) == []


def test_both_halves_of_the_coupling_capacitor_are_measured_together():
    lines = subcircuit((CELLS / "sense_amp.spice").read_text(), "sense_amp")
    found = couplings(lines)
    assert [line.split()[0] for line in found] == ["xcouplep_upper", "xcouplep_lower"]
    deck = access_deck("header.spice", "cells.spice", found)
    measured = [line.split() for line in deck.splitlines() if line.startswith("xcapmeasure")]
    assert measured == [["xcapmeasure0", "cap_top", "cap_bottom", "cap_cmim", "w=4.5u", "l=15.9u"],
                        ["xcapmeasure1", "cap_top", "cap_bottom", "cap_cmim", "w=4.5u", "l=15.9u"]]


def test_a_whole_coupling_capacitor_is_one_line_and_none_fails():
    lines = subcircuit((CASES / "amplifier_with_resistor.spice").read_text(), "amplifier")
    assert [line.split()[0] for line in couplings(lines)] == ["xcouplep"]
    with pytest.raises(NoiseError, match="gatep"):
        couplings([".subckt plain gatep b", "xn gatep b 0 0 sg13_lv_nmos w=1u l=0.13u", ".ends plain"])


def test_a_poly_resistor_is_required_as_well():
    lines = subcircuit((CASES / "amplifier_with_resistor.spice").read_text(), "amplifier")
    assert poly_resistors(lines) == ["xloadp", "xloadn"]
    assert set(first_stage(lines)) == {"xtail", "xinp", "xinn"}


def test_the_gates_are_brought_out_as_ports_of_a_copy():
    lines = subcircuit((CELLS / "sense_amp.spice").read_text(), "sense_amp")
    copy = gates_brought_out(lines)
    assert copy[0].split()[:12] == [".subckt", "sense_amp_gates", "sae", "saeb", "pre_n", "inp", "inn", "dout",
                                    "vdd", "vss", "gatep", "gaten"]
    assert copy[0].split()[12:] == ["mm_input=1", "mm_load=1", "mm_second=1"]
    assert copy[-1] == ".ends sense_amp_gates"
    assert copy[1:-1] == lines[1:-1]


def test_an_amplifier_without_gate_nets_fails():
    lines = [".subckt plain a b", "xn a b 0 0 sg13_lv_nmos w=1u l=0.13u", ".ends plain"]
    with pytest.raises(NoiseError, match="gatep"):
        gates_brought_out(lines)


def test_a_missing_subcircuit_fails():
    with pytest.raises(NoiseError, match="sense_amp"):
        subcircuit(".subckt other a\n.ends other\n", "sense_amp")
