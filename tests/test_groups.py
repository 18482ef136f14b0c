import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "groups.py"
CASES = Path(__file__).resolve().parent / "cases" / "groups"


def run(extracted, output, cell="amplifier"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / "schematic.spice"), cell, str(extracted),
                           str(output)], capture_output=True, text=True)


def device_lines(path):
    return {line.split()[0]: line for line in path.read_text().splitlines() if line.startswith("X")}


def test_groups_follow_the_hierarchy(tmp_path):
    output = tmp_path / "grouped.spice"
    result = run(CASES / "extracted.spice", output)
    assert result.returncode == 0, result.stderr
    assert "5 transistors grouped, 1 dummies" in result.stdout
    lines = device_lines(output)

    # both fingers of the left input device, in either orientation, and the right one
    for name in ("X0", "X1", "X2"):
        assert lines[name].endswith("mm_ok={mm_input}")
    assert lines["X3"].endswith("mm_ok={mm_load}")
    assert lines["X5"].endswith("mm_ok=1")
    assert "mm_ok" not in lines["X4"]


def test_top_parameters_reach_the_subcircuit_line(tmp_path):
    output = tmp_path / "grouped.spice"
    assert run(CASES / "extracted.spice", output).returncode == 0
    header = [line for line in output.read_text().splitlines() if line.startswith(".subckt")]
    assert header == [".subckt amplifier inp inn out vdd vss mm_input=1 mm_load=1"]
    assert "C0 left vss 1.5f" in output.read_text()


def test_a_device_the_schematic_lacks_fails(tmp_path):
    output = tmp_path / "grouped.spice"
    result = run(CASES / "unmatched.spice", output)
    assert result.returncode == 1
    assert "X1" in result.stderr
    assert not output.exists()


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "out.spice").returncode == 1
    result = run(CASES / "headless.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert ".subckt" in result.stderr


def test_a_wrong_cell_fails(tmp_path):
    result = run(CASES / "extracted.spice", tmp_path / "out.spice", cell="core")
    assert result.returncode == 1
