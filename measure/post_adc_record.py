# ==============================================================================
# post_adc_record.py    codes of one part of the transistor sine record
# ==============================================================================

import csv
import os
import sys

import measure
from measure import MeasureError, adc_record

CYCLES = 15
SAMPLES = 32
PARTS = 4
PER_PART = SAMPLES // PARTS
CLOCKS_PER_CONVERSION = 13
FIRST_KEPT_CLOCKS = 16.5
PART_FILE = "adc_record_part.csv"
PART_COLUMNS = ["sample", "instant_s", "vdiff_v", "code"]


def part_number(text):
    """The part from signoff's SIGNOFF_PART, a whole number in 0..PARTS-1."""
    return measure.part_number(text, PARTS)


def check_instants(instants, fclk):
    """The kept sampling instants must fall where the deck's phase expects them.

    The first must lie within half a clock period of 16.5 periods and the
    others must follow it every 13 periods to a tenth of a period, so that a
    missed or extra conversion cannot shift the part's samples.
    """
    period = 1 / fclk
    if abs(instants[0] - FIRST_KEPT_CLOCKS * period) > 0.5 * period:
        raise MeasureError(f"first kept sample at {instants[0] * 1e9:.2f} ns, "
                           f"expected near {FIRST_KEPT_CLOCKS * period * 1e9:.2f} ns")
    for earlier, later in zip(instants, instants[1:]):
        if abs(later - earlier - CLOCKS_PER_CONVERSION * period) > 0.1 * period:
            raise MeasureError(f"samples at {earlier * 1e9:.2f} and {later * 1e9:.2f} ns "
                               f"are not one conversion apart")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        part = part_number(os.environ.get("SIGNOFF_PART"))
        fclk = float(os.environ["SIGNOFF_FCLK"])
        results = adc_record.kept_conversions(folder, "adc_record.dat", PER_PART)
        check_instants([instant for instant, _, _ in results], fclk)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"post_adc_record: {error}", file=sys.stderr)
        return 1

    rows = []
    for offset, (instant, vdiff, code) in enumerate(results):
        sample = PER_PART * part + offset
        rows.append([sample, f"{instant:.6e}", f"{vdiff:.6e}", code])
        print(f"sample {sample:2d} at {instant * 1e9:8.2f} ns  vdiff {vdiff * 1e3:8.2f} mV  code {code:4d}")
    with open(os.path.join(folder, PART_FILE), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PART_COLUMNS)
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
