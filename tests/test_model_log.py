from benches.model import ngspice_failed

FALLBACK_TO_TRUE_GMIN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

FALLBACK_TO_SOURCE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""

ALL_FAILED = """Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op failed
"""


def test_gmin_fallbacks_that_hand_over_are_no_error():
    assert not ngspice_failed(FALLBACK_TO_TRUE_GMIN)
    assert not ngspice_failed(FALLBACK_TO_SOURCE)


def test_last_fallback_failing_is_an_error():
    assert ngspice_failed(ALL_FAILED)


def test_true_gmin_failing_at_the_end_of_the_log_is_an_error():
    # nothing takes over after it
    assert ngspice_failed("Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")


def test_errors_still_fail():
    assert ngspice_failed("Error: unknown subckt: xdut.xla1\n")
    assert ngspice_failed(FALLBACK_TO_TRUE_GMIN + "Error: no such vector zt\n")
