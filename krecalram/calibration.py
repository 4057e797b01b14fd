"""The start-up search of the calibration controller, stepped by pin."""

from . import sequences


def code_accesses(code, preset=True):
    """The cycles of one step of the search: the preset before code 0, then eight accesses.

    Without `preset` code 0 starts from the preset's contents (preset_contents)
    instead of simulating its two writes.
    """
    accesses = [sequences.IDLE]
    if code == 0 and preset:
        accesses += sequences.calibration_preset()
    return accesses + sequences.calibration_code(code) + [sequences.IDLE]


def preset_contents(contents):
    """Array contents after the preset writes, one word per row."""
    after = list(contents)
    for access in sequences.calibration_preset():
        after[access.address] = access.data
    return after


def search(run_code, contents, report=None, preset=True):
    """First passing code of the search and the array contents it leaves.

    run_code(code, accesses, contents) simulates one step and returns its read
    errors and the contents after it. The search stops at the first code whose
    four reads all match, as the controller does. Without `preset` the search
    starts from the contents that the preset writes leave.
    """
    if not preset:
        contents = preset_contents(contents)
    for code in range(8):
        errors, contents = run_code(code, code_accesses(code, preset), contents)
        if report:
            report(code, errors)
        if errors == 0:
            return code, contents
    return None, contents
