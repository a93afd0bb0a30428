# ==============================================================================
# post_adc_dc.py    endpoint linearity of the held-input conversions
# ==============================================================================
"""Conversions 1 to 9 of benches/adc_dc.sp sit at fixed levels, 9 at the level
of 1, and 10 to 33 at the six codes around each b8 and b7 carry (10 to 15
around one carry in a run of part 0), placed by the run itself where the line
through the two end points, conversions 1 and 8, gives each code. A run of
part 1, 2 or 3 converts only the end points and the repeat, conversions 1 to
3, and its carry in 4 to 9. The endpoint line of a run is the line through the
first lowest and the highest input, which are its two end points, so a carry
input that landed where it was meant to lies on that line at its target code.
One that did not means the run's placement failed, and the figures are
withheld.
"""

import os
import sys

import numpy as np

from measure import MeasureError, adc_record, converter, part_number

FIXED = 9
FIXED_SHORT = 3
CARRIES = (256, 384, 640, 768)
CARRY_CODES = [code for carry in CARRIES for code in range(carry - 3, carry + 3)]
CONVERSIONS = FIXED + len(CARRY_CODES)
PLACEMENT_LSB = 0.05


def run_part(part):
    """The run's part, 0 to 3, or None for a run of all four carries.

    part is signoff's SIGNOFF_PART as text (-1 for all four), or None when the
    run has none.
    """
    if part is None:
        return None
    try:
        if float(part) == -1:
            return None
    except ValueError:
        pass    # part_number says what is wrong with it
    return part_number(part, len(CARRIES))


def carry_codes(part):
    """Target codes of the run: all four carries without a part, else part's one."""
    number = run_part(part)
    if number is None:
        return CARRY_CODES
    carry = CARRIES[number]
    return list(range(carry - 3, carry + 3))


def fixed_count(part):
    """Kept fixed-level conversions of the run: 9, or 3 in a part above 0."""
    number = run_part(part)
    return FIXED_SHORT if number is not None and number > 0 else FIXED


def check_placement(codes, deviations, targets):
    """Fails unless each carry input lies on the endpoint line at its target code.

    The carry conversions are the last len(targets) of codes.
    """
    first = len(codes) - len(targets)
    lines = np.asarray(codes[first:], dtype=float) - np.asarray(deviations[first:])
    misplaced = [(target, line) for target, line in zip(targets, lines)
                 if abs(line - target) > PLACEMENT_LSB]
    if misplaced:
        target, line = misplaced[0]
        raise MeasureError(f"{len(misplaced)} carry inputs off their codes, "
                           f"the first at {line:.2f} for code {target}")


def missing_codes(codes, targets):
    """Target codes of the carry inputs that no carry conversion gave."""
    given = set(codes)
    return [target for target in targets if target not in given]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        targets = carry_codes(os.environ.get("SIGNOFF_PART"))
        fixed = fixed_count(os.environ.get("SIGNOFF_PART"))
        results = adc_record.kept_conversions(folder, "adc_dc.dat", fixed + len(targets))
        inputs = [vdiff for _, vdiff, _ in results]
        codes = [code for _, _, code in results]
        inl, gain, deviations = converter.endpoint_line(inputs, codes)
        check_placement(codes, deviations, targets)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"post_adc_dc: {error}", file=sys.stderr)
        return 1

    for (instant, vdiff, code), deviation, target in zip(results, deviations, [None] * fixed + targets):
        placed = f"  target {target:4d}" if target is not None else ""
        print(f"conversion at {instant * 1e9:8.2f} ns  vdiff {vdiff * 1e3:8.2f} mV  "
              f"code {code:4d}  ideal {converter.ideal_code(vdiff):4d}  "
              f"deviation {deviation:+.2f} LSB{placed}")
    carry = float(np.max(np.abs(deviations[fixed:])))
    missing = missing_codes(codes[fixed:], targets)
    print(f"codes at the carries that no conversion gave: {missing if missing else 'none'}")
    print(f"carry_inl_lsb = {carry:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain_err_pct = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
