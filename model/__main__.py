# ==============================================================================
# __main__.py    the model bench: characterise, convert, print figures
# ==============================================================================

import json
import math
import os
import resource
import sys
import time
import zlib

import numpy as np

from measure import MeasureError
from measure.converter import code_volts
from measure.spectrum import sine_spectrum
from model import comparator, converter, dac, frontend, spice


# The transistor record of make record: 15 cycles in 32 samples, its sine
# starting a quarter of a sample step past zero (benches/adc_record.sp)
RECORD_SAMPLES = 32
RECORD_CYCLES = 15
RECORD_START = math.radians(2.8125) - math.pi / 2


def short_record(track, comp, arrays, temp, allowed, seed, noise):
    inputs = track.sampled(converter.amplitude(),
                           converter.phases(RECORD_SAMPLES, RECORD_CYCLES, RECORD_START))
    rng = np.random.default_rng(seed)
    record = converter.convert(inputs, comp, arrays, temp, allowed, rng, noise)
    return sine_spectrum(code_volts(record.codes), RECORD_CYCLES).sndr_db


def checked(comp):
    return [slot for slot in comp.slots if abs(slot.target) == comparator.CHECK_INPUT]


def agreement(comp):
    """Model against transistors at +1 mV and -1 mV, the worse of the two."""
    worst = 0.0
    for slot in checked(comp):
        predicted = float(comp.decision_time(slot.vin))
        worst = max(worst, abs(predicted - slot.tdec) / slot.tdec * 100)
    return worst


def undecided(comp):
    return sum(not slot.decided for slot in comp.slots)


def report_unfitted(error, arrays, track):
    """A comparator that decides too few fit inputs in their sign has no
    decision-time curve, so no model of it predicts the 1 mV decisions. The
    agreement is then printed as 100%, which fails its row, and the figures
    that do not need the comparator are printed as usual. No SNDR is given."""
    print(f"model: {error}")
    for slot in error.slots:
        state = "" if slot.decided else "  no decision of this sign"
        print(f"  slot {slot.vin * 1e3:+9.3f} mV  transistors {slot.tdec * 1e9:.4f} ns{state}")
    print("no fit, so the model predicts no decision time")
    print(f"tdec_agree_pct = {100:.6g}")
    print(f"tracking_dbc = {track.distortion_dbc():.6g}")
    print(f"dnl_carry_lsb = {dac.carry_dnl(arrays):.6g}")
    return 0


def main():
    started = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")
    check = seed == ""
    try:
        vcm = float(os.environ["SIGNOFF_VCM"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        fclk = float(os.environ["SIGNOFF_FCLK"])
        folder = spice.environment()[2]

        unfitted = None
        try:
            comp = comparator.characterise(check, fclk)
        except comparator.FitError as error:
            if not check:
                raise
            unfitted = error
        arrays = dac.characterise(vcm)
        track = frontend.characterise()
        if unfitted:
            return report_unfitted(unfitted, arrays, track)

        allowed = comparator.allowed_time(fclk)
        inputs = track.sampled(converter.amplitude(), converter.phases())
        run_seed = zlib.crc32(f"{corner}/{seed or 0}".encode())
        rng = np.random.default_rng(run_seed)
        record = converter.convert(inputs, comp, arrays, temp, allowed, rng)
        spectrum = sine_spectrum(code_volts(record.codes), converter.CYCLES)
        if check:
            short = [short_record(track, comp, arrays, temp, allowed, run_seed, noise)
                     for noise in (True, False)]
    except (spice.SimulationError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime

    figures = {
        "sndr_db": spectrum.sndr_db,
        "snr_db": spectrum.snr_db,
        "thd_db": spectrum.thd_db,
        "tracking_dbc": track.distortion_dbc(),
        "dnl_carry_lsb": dac.carry_dnl(arrays),
        "vos_mv": comp.offset * 1e3,
        "vn_mv": comp.noise * 1e3,
        "gain": float(np.mean(arrays.gain)),
        "kick_mv": max(abs(slot.kick_peak) for slot in comp.slots) * 1e3,
        "metastable": record.metastable,
        "undecided_slots": undecided(comp),
    }
    if check:
        figures["tdec_agree_pct"] = agreement(comp)
        figures["tdec_1mv_ns"] = max(slot.tdec for slot in checked(comp)) * 1e9
        figures["sndr_32_db"], figures["sndr_32_quiet_db"] = short

    print(f"comparator: t(v) = {comp.t0 * 1e9:.4f} ns + {comp.tau * 1e12:.2f} ps "
          f"ln(1 + {comp.vsat * 1e3:.3f} mV/|v|) {comp.skew * 1e12:+.2f} ps sign(v)")
    for slot in comp.slots:
        state = "" if slot.decided else "  no decision of this sign, taken as the evaluate half"
        print(f"  slot {slot.vin * 1e3:+9.3f} mV  transistors {slot.tdec * 1e9:.4f} ns  "
              f"model {float(comp.decision_time(slot.vin)) * 1e9:.4f} ns{state}")
    for sign, table in (("+", comp.kick_high), ("-", comp.kick_low)):
        changes = ", ".join(f"{size * 1e3:g} mV {change * 1e6:+.2f} uV" for size, change in table)
        print(f"  kick after {sign} decisions: {changes}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model run: {cpu:.0f} CPU-s, {time.time() - started:.0f} s wall")

    summary = {
        "corner": corner, "seed": seed, "figures": figures, "cpu_s": cpu,
        "fit": {"t0": comp.t0, "tau": comp.tau, "vsat": comp.vsat, "skew": comp.skew},
        "slots": [[slot.vin, slot.tdec] for slot in comp.slots],
        "power_db": (10 * np.log10(np.maximum(spectrum.power, 1e-30))).tolist(),
        "signal_bin": spectrum.signal_bin,
    }
    (folder / "model.json").write_text(json.dumps(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
