from howlatch.ngspice import fatal_lines


def test_a_singular_matrix_that_gmin_stepping_recovers_from_is_not_fatal():
    said = [
        "Using SPARSE 1.3 as Direct Linear Solver",
        "Note: Starting dynamic gmin stepping",
        "Warning: singular matrix:  check nodes xlow.net2 and vdrive#branch",
        "Note: Dynamic gmin stepping completed",
        "No. of Data Rows : 1",
    ]
    assert fatal_lines(said) == []


def test_an_operating_point_that_fails_is_fatal():
    said = [
        "Note: Starting source stepping",
        "Warning: source stepping failed",
        "Note: Transient op started",
        "Error: Transient op failed, timestep too small",
        "Error: The operating point could not be simulated successfully.",
        'doAnalyses: OP:  Timestep too small; trouble with node "bl0"',
        "op simulation(s) aborted",
    ]
    assert fatal_lines(said) == said[3:]


def test_a_transient_that_stops_is_fatal():
    said = ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node \"sp\""]
    assert fatal_lines(said) == said
