import numpy
import pytest

from howlatch import stimulus
from howlatch.hold import cell_errors, check_table, end_order, label, smallest_clean, waveform_names
from howlatch.waves import MeasureError

VDD = 1.2
STEP = 10e-12


def level(time, edges, start=0):
    """A rail-to-rail wave that starts at start and toggles at each edge with a 40 ps ramp."""
    wave = numpy.full_like(time, VDD * start)
    value = start
    for edge in sorted(edges):
        value = 1 - value
        ramp = numpy.clip((time - edge) / 40e-12, 0, 1)
        wave = numpy.where(time >= edge, VDD * ((1 - value) + (2 * value - 1) * ramp), wave)
    return wave


def slice_table(cycles, wordline_fall=0.4e-9, wen_fall=0.1e-9, precharge_fall=0.9e-9):
    """Control waves of the slice, with each end of access given as a delay after the falling clock edge."""
    stop = stimulus.rising_edge(len(cycles) - 1) + stimulus.PERIOD
    time = numpy.arange(0, stop + STEP / 2, STEP)
    rises = [stimulus.rising_edge(index) for index in range(len(cycles))]
    falls = [rise + stimulus.PERIOD / 2 for rise in rises]
    table = {"time": time, "clk": level(time, rises + falls), "dout": numpy.zeros_like(time)}
    table["pre_n"] = level(time, [rise + 0.15e-9 for rise in rises] + [fall + precharge_fall for fall in falls])
    table["wen"] = level(time, [edge for rise, fall, cycle in zip(rises, falls, cycles) if cycle.write for edge in (rise + 0.15e-9, fall + wen_fall)])
    col_ends = [fall + wen_fall if cycle.write else rise + 1.4e-9 for rise, fall, cycle in zip(rises, falls, cycles)]
    table["col_en"] = level(time, [rise + 0.15e-9 for rise in rises] + col_ends)
    for row in {cycle.row for cycle in cycles}:
        edges = []
        for rise, fall, cycle in zip(rises, falls, cycles):
            if cycle.row == row:
                edges += [rise + 0.3e-9, fall + wordline_fall if cycle.write else rise + 1.0e-9]
        table[f"wl{row}"] = level(time, edges)
    return table


CYCLES = stimulus.hold_cycles()


def test_the_sequence_alternates_and_flips_a_cell_with_every_write():
    stimulus.check_alternation(CYCLES)
    array = stimulus.hold_array()
    for cycle in CYCLES:
        if cycle.write:
            assert array[cycle.row, cycle.column] != cycle.value
            array[cycle.row, cycle.column] = cycle.value
        else:
            assert array[cycle.row, cycle.column] == cycle.value
    assert {cycle.robust for cycle in CYCLES if not cycle.write} == {0, 1}


def test_inputs_move_at_the_named_edge():
    rise, fall = stimulus.rising_edge(3), stimulus.rising_edge(2) + stimulus.PERIOD / 2
    assert stimulus.change_time(3, setup=0.2e-9, edge="setup") == pytest.approx(rise - 0.2e-9)
    assert stimulus.change_time(3, hold=-0.1e-9, edge="hold") == pytest.approx(fall - 0.1e-9)
    assert stimulus.change_time(3) == pytest.approx(rise - stimulus.SETUP)
    assert stimulus.change_time(4) == pytest.approx(stimulus.rising_edge(3) + stimulus.PERIOD / 2 + stimulus.HOLD)


def test_the_known_order_passes_in_every_cycle():
    assert end_order(slice_table(CYCLES), CYCLES, VDD) == [True] * len(CYCLES)


def test_precharge_before_the_wordline_is_off_fails_only_the_writes():
    # the writes hold their wordline to the falling edge, so a late wordline meets the precharge there
    order = end_order(slice_table(CYCLES, wordline_fall=1.0e-9), CYCLES, VDD)
    assert order == [not cycle.write for cycle in CYCLES]


def test_a_write_driver_released_after_the_wordline_fails():
    order = end_order(slice_table(CYCLES, wordline_fall=0.4e-9, wen_fall=0.5e-9), CYCLES, VDD)
    assert order == [not cycle.write for cycle in CYCLES]


def test_cells_are_counted_by_their_final_level():
    expected = {(0, 0): 1, (0, 1): 0, (0, 2): 1}
    assert cell_errors({(0, 0): 1.19, (0, 1): 0.01, (0, 2): 1.2}, expected, VDD) == 0
    assert cell_errors({(0, 0): 0.02, (0, 1): 0.01, (0, 2): 0.6}, expected, VDD) == 2


def test_the_smallest_clean_value_in_either_order():
    assert smallest_clean({0.5e-9: 0, 0.1e-9: 0, 0.0: 3, 0.2e-9: 0}) == 0.1e-9
    assert smallest_clean({0.2e-9: 0, 0.0: 3, 0.1e-9: 0, 0.5e-9: 0}) == 0.1e-9
    # a clean value below a failing one is not taken, since the slice would fail between them
    assert smallest_clean({0.0: 0, 0.1e-9: 2, 0.5e-9: 0, 1.0e-9: 0}) == 0.5e-9
    assert smallest_clean({1.0e-9: 0, 0.5e-9: 0, 0.1e-9: 2, 0.0: 0}) == 0.5e-9
    assert smallest_clean({0.0: 0, 1.0e-9: 1}) is None


def test_labels_name_the_value_and_its_sign():
    assert label(0.2e-9) == "0p20"
    assert label(-0.4e-9) == "m0p40"


def test_a_missing_or_garbled_waveform_fails():
    table = slice_table(CYCLES)
    names = waveform_names(CYCLES)
    stop = stimulus.rising_edge(len(CYCLES) - 1) + stimulus.PERIOD
    check_table(table, names, stop)
    missing = {name: wave for name, wave in table.items() if name != "pre_n"}
    with pytest.raises(MeasureError, match="no waveform pre_n"):
        check_table(missing, names, stop)
    garbled = dict(table, wen=numpy.where(table["time"] > 50e-9, numpy.nan, table["wen"]))
    with pytest.raises(MeasureError, match="not a number"):
        check_table(garbled, names, stop)
    ragged = dict(table, dout=table["dout"][:-5])
    with pytest.raises(MeasureError, match="points"):
        check_table(ragged, names, stop)
    short = {name: wave[: len(wave) // 2] for name, wave in table.items()}
    with pytest.raises(MeasureError, match="stopped"):
        check_table(short, names, stop)
    with pytest.raises(MeasureError, match="cell"):
        cell_errors({(0, 0): 1.2}, {(0, 0): 1, (0, 1): 0}, VDD)
    with pytest.raises(MeasureError, match="not a number"):
        cell_errors({(0, 0): float("nan")}, {(0, 0): 1}, VDD)
