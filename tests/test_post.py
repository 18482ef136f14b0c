import numpy
import pytest

from howlatch import stimulus
from howlatch import post
from howlatch.post import BITLINES, BLOCKS, read_errors, read_figures, read_table
from howlatch.waves import MeasureError, value_at

VDD = 1.2


def step_wave(time, edges, start):
    """A rail-to-rail wave that starts at start and toggles at each edge with a 50 ps ramp."""
    wave = numpy.full_like(time, VDD * start)
    value = start
    for edge in edges:
        value = 1 - value
        ramp = numpy.clip((time - edge) / 50e-12, 0, 1)
        wave = numpy.where(time >= edge, VDD * ((1 - value) + (2 * value - 1) * ramp), wave)
    return wave


def read_bench_table(access, split, current, cycles, period=stimulus.PERIOD, wordline_off=None, bump=0.0, lead=0.1e-9):
    """Waves of the read bench: sae at 0.8 ns, the wordline of each read's row off the given time after it, the
    supply current of each read flowing for 1 ns from lead after its window opens and shared by the blocks in
    the ratios 1 to 6, and bitline 2 lifted by bump above vdd for 0.1 ns."""
    wordline_off = wordline_off or (0.2e-9,) * len(cycles)
    stop = stimulus.rising_edge(len(cycles) - 1, period) + period
    time = numpy.linspace(0, stop, 400001)
    rises = [stimulus.rising_edge(index, period) for index in range(len(cycles))]
    clk_edges = sorted(rises + [rise + period / 2 for rise in rises])
    clk = step_wave(time, [edge - 25e-12 for edge in clk_edges], 0)
    dout = step_wave(time, [rise + delay - 25e-12 for rise, delay in zip(rises, access)], 1 - cycles[0].value)
    sae = step_wave(time, sorted([rise + 0.8e-9 - 25e-12 for rise in rises] + [rise + 2e-9 for rise in rises]), 0)
    wordlines = {}
    for name in post.wordlines(cycles):
        row = int(name[2:])
        edges = [(rise + 0.3e-9, rise + 0.8e-9 + off - 25e-12) for rise, off, cycle in zip(rises, wordline_off, cycles) if cycle.row == row]
        wordlines[name] = step_wave(time, [edge for pair in edges for edge in pair], 0)
    dl = numpy.full_like(time, VDD)
    dlb = numpy.full_like(time, VDD)
    for rise, cycle, amount in zip(rises, cycles, split):
        inside = (time > rise + 0.4e-9) & (time < rise + 1.5e-9)
        low = VDD - amount * (time - rise - 0.4e-9) / 0.4e-9
        if cycle.value:
            dlb = numpy.where(inside, low, dlb)
        else:
            dl = numpy.where(inside, low, dl)
    supply = numpy.zeros_like(time)
    for index, amount in enumerate(current):
        start = stimulus.read_window(index, period)[0] + lead
        supply = numpy.where((time > start) & (time < start + 1e-9), -amount, supply)
    zero = numpy.zeros_like(time)
    high = numpy.full_like(time, VDD - 0.1)
    table = {"time": time, "clk": clk, "dout": dout, "sae": sae, "saeb": zero, "dl": dl, "dlb": dlb, "di": zero, "dib": high}
    table |= wordlines
    table |= {name: numpy.full_like(time, VDD) for name in BITLINES}
    table["bl2"] = numpy.where((time > rises[1] + 3e-9) & (time < rises[1] + 3.1e-9), VDD + bump, VDD)
    for share, block in enumerate(BLOCKS, start=1):
        table[f"supply_{block}"] = supply * share / 21
    return table


def even(value):
    return [value] * len(stimulus.read_cycles())


def test_read_bench_changes_the_row_and_the_column_in_both_settings():
    cycles = stimulus.read_cycles()
    stimulus.check_alternation(cycles)
    for robust in (0, 1):
        moves = [(previous.row ^ cycle.row, previous.column != cycle.column)
                 for previous, cycle in zip(cycles, cycles[1:]) if cycle.robust == robust]
        assert (0, True) in moves
        assert (15, True) in moves
    assert {cycle.value for cycle in cycles if cycle.row == 0} == {0}
    assert {(cycle.robust, cycle.value) for cycle in cycles} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_read_figures_have_the_known_values_and_pick_the_worst_of_each_setting():
    cycles = stimulus.read_cycles()
    settings = [cycle.robust for cycle in cycles]
    assert settings == [0, 0, 1, 1, 0, 0, 1, 1]
    access = [1.0e-9, 1.4e-9, 2.2e-9, 1.8e-9, 1.1e-9, 1.2e-9, 1.9e-9, 2.0e-9]
    split = [0.090, 0.070, 0.150, 0.170, 0.080, 0.095, 0.160, 0.155]
    current = [500e-6, 400e-6, 300e-6, 600e-6, 450e-6, 350e-6, 550e-6, 320e-6]
    off = (0.2e-9, 0.5e-9, 0.3e-9, 0.1e-9, 0.25e-9, 0.3e-9, 0.35e-9, 0.2e-9)
    table = read_bench_table(access, split, current, cycles, wordline_off=off, bump=0.03)
    figures = read_figures(table, cycles, VDD)
    assert figures["access_fast_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["access_robust_ns"] == pytest.approx(2.2, abs=0.01)
    assert figures["split_fast_mv"] == pytest.approx(70, abs=1)
    assert figures["split_robust_mv"] == pytest.approx(150, abs=1)
    assert figures["energy_fast_pj"] == pytest.approx(0.6, rel=0.01)
    assert figures["energy_robust_pj"] == pytest.approx(0.72, rel=0.01)
    assert figures["high_node_drop_mv"] == pytest.approx(100, abs=1)
    assert figures["robust_extra_split_mv"] == pytest.approx(80, abs=2)
    assert figures["wordline_off_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["bitline_over_vdd_mv"] == pytest.approx(30, abs=0.1)


def test_the_worst_read_is_found_in_the_reads_that_change_the_row():
    cycles = stimulus.read_cycles()
    current = [300e-6, 310e-6, 320e-6, 330e-6, 560e-6, 340e-6, 350e-6, 610e-6]
    off = (0.2e-9, 0.2e-9, 0.2e-9, 0.2e-9, 0.6e-9, 0.2e-9, 0.2e-9, 0.2e-9)
    figures = read_figures(read_bench_table(even(1e-9), even(0.1), current, cycles, wordline_off=off), cycles, VDD)
    assert figures["energy_fast_pj"] == pytest.approx(0.672, rel=0.01)
    assert figures["energy_robust_pj"] == pytest.approx(0.732, rel=0.01)
    assert figures["wordline_off_ns"] == pytest.approx(0.6, abs=0.02)


def test_a_read_owns_the_charge_that_follows_its_own_input_change():
    cycles = stimulus.read_cycles()
    current = [100e-6, 100e-6, 100e-6, 100e-6, 500e-6, 100e-6, 100e-6, 100e-6]
    # the charge of read 4 flows just after its inputs move, a nanosecond before its clock edge
    table = read_bench_table(even(1e-9), even(0.1), current, cycles, lead=0.05e-9)
    figures = read_figures(table, cycles, VDD)
    assert figures["energy_fast_pj"] == pytest.approx(0.6, rel=0.01)
    assert figures["energy_robust_pj"] == pytest.approx(0.12, rel=0.01)


def test_energy_shares_add_up_and_keep_each_block_apart():
    cycles = stimulus.read_cycles()
    figures = read_figures(read_bench_table(even(1e-9), even(0.1), even(420e-6), cycles), cycles, VDD)
    shares = [figures[f"energy_fast_{block}_pj"] for block in BLOCKS]
    assert sum(shares) == pytest.approx(figures["energy_fast_pj"], rel=1e-6)
    # 420 uA for 1 ns at 1.2 V is 0.504 pJ, of which the sense amplifier, last of the six, takes 6/21
    assert figures["energy_fast_sense_pj"] == pytest.approx(0.144, rel=0.01)
    assert figures["energy_fast_control_pj"] == pytest.approx(0.024, rel=0.01)


def test_read_figures_follow_the_slow_clock():
    cycles = stimulus.read_cycles()
    table = read_bench_table(even(1.2e-9), even(0.1), even(500e-6), cycles, period=stimulus.SLOW_PERIOD)
    figures = read_figures(table, cycles, VDD, stimulus.SLOW_PERIOD)
    assert figures["access_fast_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["energy_fast_pj"] == pytest.approx(0.6, rel=0.01)
    assert read_errors(table["time"], table["dout"], stimulus.reads(cycles, stimulus.SLOW_PERIOD), VDD, stimulus.SLOW_PERIOD)["errors"] == 0


def test_a_wordline_that_never_falls_fails():
    cycles = stimulus.read_cycles()
    table = read_bench_table(even(1e-9), even(0.1), even(1e-4), cycles)
    table["wl0"] = numpy.full_like(table["time"], VDD)
    with pytest.raises(MeasureError):
        read_figures(table, cycles, VDD)


def test_a_robust_setting_at_the_fast_timing_adds_no_split():
    cycles = stimulus.read_cycles()
    figures = read_figures(read_bench_table(even(1e-9), [0.12, 0.09, 0.09, 0.12, 0.1, 0.1, 0.1, 0.1], even(1e-4), cycles), cycles, VDD)
    assert figures["robust_extra_split_mv"] == pytest.approx(0, abs=2)


def test_a_split_of_the_wrong_sign_reads_negative():
    cycles = stimulus.read_cycles()
    table = read_bench_table(even(1e-9), even(0.1), even(1e-4), cycles)
    table["dl"], table["dlb"] = table["dlb"], table["dl"]
    assert read_figures(table, cycles, VDD)["split_fast_mv"] < -50


def test_a_setting_with_a_missed_read_gets_no_access_time():
    cycles = stimulus.read_cycles()
    table = read_bench_table(even(1e-9), even(0.1), even(1e-4), cycles)
    start, stop = stimulus.rising_edge(2), stimulus.rising_edge(4)
    # dout stays at the value of read 1 through the first two robust reads, so both of them miss
    table["dout"] = numpy.where((table["time"] > start) & (table["time"] < stop), VDD * cycles[1].value, table["dout"])
    figures = read_figures(table, cycles, VDD)
    assert "access_robust_ns" not in figures
    assert figures["access_fast_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["split_robust_mv"] == pytest.approx(100, abs=1)


def test_a_missing_sense_enable_fails():
    cycles = stimulus.read_cycles()
    table = read_bench_table(even(1e-9), even(0.1), even(1e-4), cycles)
    table["sae"] = numpy.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        read_figures(table, cycles, VDD)


def dout_wave(time, schedule, skipped=()):
    """dout that starts opposite to the first read and turns 1 ns into every read cycle but the skipped ones."""
    dout = numpy.full_like(time, VDD * (1 - schedule[0][3]))
    for index, _, _, value in schedule:
        if index not in skipped:
            dout = numpy.where(time >= stimulus.rising_edge(index) + 1e-9, VDD * value, dout)
    return dout


def test_checkerboard_counts_each_wrong_read_in_its_setting():
    cycles = stimulus.checkerboard_cycles()
    schedule = stimulus.reads(cycles)
    time = numpy.linspace(0, stimulus.rising_edge(len(cycles)), 100001)
    expected = dout_wave(time, schedule)
    assert read_errors(time, expected, schedule, VDD) == {"errors_fast": 0, "errors_robust": 0, "errors": 0}

    fast = next(moment for _, moment, robust, _ in schedule if robust == 0)
    robust = [moment for _, moment, robust, _ in schedule if robust == 1][:2]
    damaged = expected.copy()
    # the damage ends before the next clock edge, so the following read still starts from the right value
    for moment in [fast, *robust]:
        near = (time > moment - 0.5e-9) & (time < moment + 0.1e-9)
        damaged[near] = VDD - damaged[near]
    assert read_errors(time, damaged, schedule, VDD) == {"errors_fast": 1, "errors_robust": 2, "errors": 3}


def test_checkerboard_counts_a_read_that_leaves_dout_alone_even_when_it_holds_the_expected_value():
    cycles = stimulus.checkerboard_cycles()
    schedule = stimulus.reads(cycles)
    time = numpy.linspace(0, stimulus.rising_edge(len(cycles)), 100001)
    # two robust reads in a row that never fire: the second finds dout at the value it expects
    first, second = next((a, b) for a, b in zip(schedule, schedule[1:]) if a[2] == b[2] == 1)
    dout = dout_wave(time, schedule, skipped=(first[0], second[0]))
    assert value_at(time, dout, second[1]) > VDD / 2 if second[3] else value_at(time, dout, second[1]) < VDD / 2
    assert read_errors(time, dout, schedule, VDD) == {"errors_fast": 0, "errors_robust": 2, "errors": 2}


def test_checkerboard_counts_a_dout_between_the_rails_as_an_error():
    cycles = stimulus.checkerboard_cycles()
    schedule = stimulus.reads(cycles)
    time = numpy.linspace(0, stimulus.rising_edge(len(cycles)), 1001)
    assert read_errors(time, numpy.full_like(time, VDD / 2), schedule, VDD)["errors"] == len(schedule)


def test_checkerboard_reads_alternate_and_cover_every_address_in_both_settings():
    cycles = stimulus.checkerboard_cycles()
    assert len(cycles) == 96
    stimulus.check_alternation(cycles)
    reads = [(cycle.row, cycle.column, cycle.robust, cycle.value) for cycle in cycles if not cycle.write]
    assert len(reads) == 64
    assert {(row, column, robust) for row, column, robust, _ in reads} == {
        (row, column, robust) for row in stimulus.CHECKER_ROWS for column in range(4) for robust in (0, 1)}


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.txt", ["dout"])
    (tmp_path / "bad.txt").write_text("time v(dout)\n0 1.2\n1e-9 oops\n")
    with pytest.raises(MeasureError, match="not numbers"):
        read_table(tmp_path / "bad.txt", ["dout"])
    (tmp_path / "short.txt").write_text("time v(dout)\n0 1.2 3\n1e-9 1.2\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "short.txt", ["dout"])
    (tmp_path / "wrong.txt").write_text("time v(a) v(b)\n0 1 2\n1 1 2\n")
    with pytest.raises(MeasureError, match="columns"):
        read_table(tmp_path / "wrong.txt", ["dout"])
