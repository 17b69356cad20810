# ngspice session output checks

from parzel.ngspice import refused


def test_errors_and_the_lost_cosimulation_are_refused():
    print("ngspice: lines that void a command")
    assert refused("Error: no such vector v(x)")
    assert refused("  fatal error in tran")
    assert refused("doAnalyses: TRAN:  Timestep too small; time = 1e-7")
    assert refused("Warning: mismatched XSPICE/co-simulator input counts: 11/0")


def test_ordinary_output_is_kept():
    print("ngspice: lines that pass")
    assert not refused("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored")
    assert not refused("No. of Data Rows : 2357")
    assert not refused("")
