"""The start-up search of the calibration controller, stepped by pin."""

from . import sequences


def code_accesses(code):
    """The cycles of one step of the search: the preset before code 0, then eight accesses."""
    accesses = [sequences.IDLE]
    if code == 0:
        accesses += sequences.calibration_preset()
    return accesses + sequences.calibration_code(code) + [sequences.IDLE]


def search(run_code, contents, report=None):
    """First passing code of the search and the array contents it leaves.

    run_code(code, accesses, contents) simulates one step and returns its read
    errors and the contents after it. The search stops at the first code whose
    four reads all match, as the controller does.
    """
    for code in range(8):
        errors, contents = run_code(code, code_accesses(code), contents)
        if report:
            report(code, errors)
        if errors == 0:
            return code, contents
    return None, contents
