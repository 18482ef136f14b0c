import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
LIMITS = ROOT / "signoff" / "howlatch.limits.toml"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


@pytest.fixture
def run(tmp_path):
    return Path(shutil.copytree(CASES / "run", tmp_path / "run"))


def limits():
    return plots.read_limits(LIMITS)


def values(run):
    return plots.read_values(run / "spec" / "values.csv")


def drop_rows(run, row, corner):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not (line.startswith(f"{row},") and f'"{corner},' in line)))


def test_values_are_keyed_by_row_and_corner(run):
    table = values(run)
    assert table[("offset_sigma", "ss_1p08V_105C")]["value"] == 4.4
    assert table[("offset_window", "ff_1p32V_m40C sample 1")]["value"] == 0.095


def test_repeated_row_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + 'offset_sigma,"ss_1p08V_105C, sigma of 4 samples",4.5,mV,schematic\n')
    with pytest.raises(plots.PlotError, match="appears twice at ss_1p08V_105C"):
        values(run)


def test_empty_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text() + 'offset_mean,"tt_1p20V_27C, mean of 4 samples",,mV,schematic\n')
    with pytest.raises(plots.PlotError, match="not a number"):
        values(run)


def test_histogram_takes_the_corner_of_largest_sigma(run):
    rows, _ = limits()
    data = plots.histogram_data(run, values(run), rows)
    assert data["corner"] == "ff_1p32V_m40C"
    assert data["samples"] == [3.0, -5.0, 8.0, -2.0]
    assert data["mean"] == pytest.approx(1.0)
    assert data["sigma"] == pytest.approx(math.sqrt(98 / 3))
    assert data["limit"] == 7.0


def test_missing_sample_fails(run):
    shutil.rmtree(run / "spec" / "offset" / "ff_1p32V_m40C_sample_3")
    rows, _ = limits()
    with pytest.raises(plots.PlotError, match="ff_1p32V_m40C_sample_3 is missing"):
        plots.histogram_data(run, values(run), rows)


def test_unparsed_offset_fails(run):
    log = run / "spec" / "offset" / "ff_1p32V_m40C_sample_2" / "command.log"
    log.write_text(log.read_text().replace("offset_mv = -5.0", "offset_mv = nan"))
    with pytest.raises(plots.PlotError, match="sample_2/command.log: offset_mv is nan"):
        plots.read_offset(log.parent)
    log.write_text("search stopped\n")
    with pytest.raises(plots.PlotError, match="holds 0 lines of offset_mv"):
        plots.read_offset(log.parent)


def test_schematic_sample_fails(run):
    shutil.copy(ROOT / "tests" / "cases" / "netlists" / "schematic_core.spice",
                run / "spec" / "offset" / "ff_1p32V_m40C_sample_4" / "cells.spice")
    rows, _ = limits()
    with pytest.raises(plots.PlotError, match="schematic core"):
        plots.histogram_data(run, values(run), rows)


def test_samples_that_disagree_with_the_run_fail(run):
    log = run / "spec" / "offset" / "ff_1p32V_m40C_sample_1" / "command.log"
    log.write_text(log.read_text().replace("offset_mv = 3.0", "offset_mv = 3.5"))
    rows, _ = limits()
    with pytest.raises(plots.PlotError, match="but the run reported 5.7155 mV"):
        plots.histogram_data(run, values(run), rows)


def test_corners_hold_both_rows(run):
    rows, _ = limits()
    data = plots.corners_data(run, values(run), rows)
    assert list(data["transistors"]) == ["tt_1p20V_27C", "ss_1p08V_105C", "ff_1p32V_m40C", "sf_1p08V_m40C", "fs_1p32V_105C"]
    assert data["model"]["fs_1p32V_105C"] == 5.5
    assert data["limit"] == 7.0


@pytest.mark.parametrize("row", ["offset_sigma", "offset_sigma_model"])
def test_row_missing_at_a_corner_fails(run, row):
    drop_rows(run, row, "sf_1p08V_m40C")
    rows, _ = limits()
    with pytest.raises(plots.PlotError, match=f"row {row} is missing at sf_1p08V_m40C"):
        plots.corners_data(run, values(run), rows)


def test_main_fails_before_writing(run, tmp_path, capsys):
    drop_rows(run, "offset_sigma_model", "tt_1p20V_27C")
    out = tmp_path / "out"
    assert plots.main([str(run), str(CASES / "access.md"), "--name", "case", "--out", str(out)]) == 1
    assert "offset_sigma_model is missing at tt_1p20V_27C" in capsys.readouterr().err
    assert not out.exists()


def test_access_record():
    rows, corners = limits()
    data = plots.access_data(CASES / "access.md", rows, corners)
    assert data["commit"] == "0000000"
    assert data["slow"] == "ss_1p08V_105C"
    assert (data["fast_limit"], data["robust_limit"]) == (3.0, 6.0)
    assert data["supply"] == (1.08, 1.32)
    assert data["table"][("tt_1p20V_27C", 1.2)]["access_robust_ns"] == 1.935
    assert set(data["table"]) == {("ss_1p08V_105C", 1.0), ("ss_1p08V_105C", 1.08), ("tt_1p20V_27C", 1.0),
                                  ("tt_1p20V_27C", 1.2)}


def test_read_with_errors_has_no_access_time():
    entry = plots.read_access(CASES / "access.md")["table"][("ss_1p08V_105C", 1.0)]
    assert entry["access_fast_ns"] is None
    assert entry["errors_fast"] == 2
    assert entry["access_robust_ns"] == 3.795


def write_record(tmp_path, text):
    path = tmp_path / "access.md"
    path.write_text(text)
    return path


def test_unparsed_access_fails(tmp_path):
    text = (CASES / "access.md").read_text().replace("| 2.659 |", "| fast |")
    with pytest.raises(plots.PlotError, match="could not convert string to float: 'fast'"):
        plots.read_access(write_record(tmp_path, text))


def test_repeated_supply_fails(tmp_path):
    text = (CASES / "access.md").read_text()
    row = "| tt_1p20V_27C | 1.2 | 1.802 | 1.935 | 0 | 0 | 127.9 | 188.1 |\n"
    with pytest.raises(plots.PlotError, match="tt_1p20V_27C at 1.2 V appears twice"):
        plots.read_access(write_record(tmp_path, text.replace(row, row + row)))


def test_record_without_commit_fails(tmp_path):
    text = (CASES / "access.md").read_text().replace(" on commit 0000000", "")
    with pytest.raises(plots.PlotError, match="names 0 commits"):
        plots.read_access(write_record(tmp_path, text))


def test_record_without_slow_corner_fails(tmp_path):
    text = "".join(line for line in (CASES / "access.md").read_text().splitlines(keepends=True)
                   if not line.startswith("| ss_1p08V_105C"))
    rows, corners = limits()
    with pytest.raises(plots.PlotError, match="holds no read at ss_1p08V_105C"):
        plots.access_data(write_record(tmp_path, text), rows, corners)


def test_record_of_the_sweep_parses():
    data = plots.read_access(ROOT / "runs" / "access-supply.md")
    assert len(data["table"]) == 8
    assert data["table"][("ss_1p08V_105C", 1.08)]["access_fast_ns"] == 2.979
