# -----------------------------------------------------------------------------
# test_ngspice.py  Failure signs in ngspice logs
# -----------------------------------------------------------------------------

from akeso import ngspice

GMIN_THEN_TRUE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

ALL_METHODS_FAIL = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
"""


def test_clean_log_passes():
    assert ngspice.failure("Note: Dynamic gmin stepping completed\n") is None


def test_gmin_method_replaced_by_a_later_one_passes():
    assert ngspice.failure(GMIN_THEN_TRUE) is None


def test_source_stepping_after_both_gmin_methods_passes():
    log = GMIN_THEN_TRUE.replace("Note: True gmin stepping completed",
                                 "Warning: True gmin stepping failed\n"
                                 "Note: Source stepping completed")
    assert ngspice.failure(log) is None


def test_every_method_failing_fails():
    assert ngspice.failure(ALL_METHODS_FAIL) == "failed"


def test_gmin_failure_with_nothing_completed_fails():
    assert ngspice.failure("Warning: Dynamic gmin stepping failed\n") == "failed"


def test_later_failure_still_counts():
    log = GMIN_THEN_TRUE + "Error: measure tdel failed\n"
    assert ngspice.failure(log) == "Error"


def test_timestep_failure_counts():
    assert ngspice.failure(GMIN_THEN_TRUE + "doAnalyses: TRAN:  Timestep too small\n") is not None
