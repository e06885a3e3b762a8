# the open list for tests/test_ledger.tcl
unbuilt {block readout item failing why "its row fails" issue 1}
unbuilt {block readout item stale why "listed although built" issue 2}
