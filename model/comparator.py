# ==============================================================================
# comparator.py    offset, noise, kickback and decision time of the comparator
# ==============================================================================
"""Decision time against input follows the latch's regeneration from the
imbalance that the amplifiers hand it, which saturates for large inputs:

    t(v) = t0 + tau * ln(1 + vsat / |v|) + skew * sign(v)

tau is the regeneration time constant, t0 the time at which a large input is
decided and vsat the input at which the handed imbalance reaches the latch's
swing. skew is the difference between the two outputs' paths. A decision is
metastable when t(v) exceeds the time that the logic allows, and the SR latch
then still shows the previous decision when the flip-flop samples it.

The top-plate change that an evaluate and reset cycle leaves behind depends on
the sign of the decision and on the size of the input, because a steered
preamplifier hands the dynamic amplifier's swing to one top plate. It is taken
from the fit slots of the same sign, interpolated in ln |v| between the slot
sizes and held beyond the smallest and largest of them.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import spice

DECK = "benches/model_comparator.sp"
NOISE_DECK = "benches/comp_noise.sp"

# Inputs of the fit, in volts, smallest first: a decision after a sampling
# phase still leans towards a much larger previous one, so the slots grow.
FIT_INPUTS = (3e-3, 10e-3, 30e-3, 100e-3)
CHECK_INPUT = 1e-3

# Time from CLK rising to CLKC rising through the logic's clock gate, and the
# falling-edge flip-flop's setup time, both from the slow Liberty.
CLOCK_GATE_S = 0.2e-9
SETUP_S = 0.15e-9


class FitError(ValueError):
    """The transistors decided too few fit inputs in their sign for a fit."""

    def __init__(self, message, slots):
        super().__init__(message)
        self.slots = slots


@dataclass(frozen=True)
class Slot:
    target: float     # input that the slot applied about the offset
    vin: float        # differential input less the offset, as the comparator saw it
    decided: bool     # the SR output moved to the input's sign within the slot
    tdec: float       # CLKC to the deciding SR output, or the evaluate half if undecided
    kick: float       # top-plate change from before CLKC to the end of reset
    kick_peak: float  # largest change in that window


@dataclass(frozen=True)
class Comparator:
    offset: float
    noise: float
    t0: float
    tau: float
    vsat: float
    skew: float
    kick_high: tuple  # (input size, top-plate change) of each decided fit slot above zero
    kick_low: tuple   # the same below zero
    slots: tuple

    def decision_time(self, vin):
        vin = np.asarray(vin, dtype=float)
        return (self.t0 + self.tau * np.log1p(self.vsat / np.abs(vin))
                + self.skew * np.sign(vin))

    def kick(self, vin, decision):
        """Top-plate change left by a decision on input vin (offset removed)."""
        table = self.kick_high if decision else self.kick_low
        if not table:
            return 0.0
        sizes = np.array([size for size, _ in table])
        changes = np.array([change for _, change in table])
        size = min(max(abs(vin), sizes[0]), sizes[-1])
        return float(np.interp(math.log(size), np.log(sizes), changes))

    def metastable_below(self, allowed):
        """Largest |v| whose decision comes later than `allowed`, for the slower sign."""
        exponent = (allowed - self.t0 - abs(self.skew)) / self.tau
        if exponent > 700:
            return 0.0
        return self.vsat / math.expm1(max(exponent, 1e-12))


def allowed_time(fclk):
    """CLKC rising to the falling edge that registers the decision, less setup."""
    return 0.5 / fclk - CLOCK_GATE_S - SETUP_S


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(vin, tdec):
    """Least squares of t(v) over vsat on a log grid, linear in t0, tau and skew.

    The saturation needs three input sizes. With two, vsat is held at the top
    of its grid, 1 V, so that the fit is the logarithm of the latch's
    regeneration for inputs well below it.
    """
    vin = np.asarray(vin, dtype=float)
    tdec = np.asarray(tdec, dtype=float)
    if len(vin) < 3 or len(vin) != len(tdec) or not np.all(np.isfinite(vin * tdec)):
        raise ValueError("the fit needs at least three finite decision times")
    sizes = len(set(np.round(np.abs(vin), 6)))
    if np.any(vin == 0) or sizes < 2:
        raise ValueError("the fit needs at least two input sizes, none of them zero")

    grid = np.geomspace(0.5e-3, 1.0, 331) if sizes >= 3 else [1.0]
    best = None
    for vsat in grid:
        columns = np.column_stack([np.ones_like(vin), np.log1p(vsat / np.abs(vin)),
                                   np.sign(vin)])
        solution, *_ = np.linalg.lstsq(columns, tdec, rcond=None)
        error = float(np.sum((columns @ solution - tdec) ** 2))
        if solution[1] > 0 and (best is None or error < best[0]):
            best = (error, vsat, solution)
    if best is None:
        raise ValueError("no fit with a positive regeneration time constant")
    _, vsat, (t0, tau, skew) = best
    return t0, tau, vsat, skew


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def _slot_inputs(check):
    """A -1 mV slot that sets the SR latch, then each size up and down."""
    sizes = ((CHECK_INPUT,) if check else ()) + FIT_INPUTS
    inputs = [-CHECK_INPUT]
    for size in sizes:
        inputs += [size, -size]
    return inputs


def _read_slots(lines, inputs, half_period):
    offset = None
    slots = []
    for line in lines:
        words = line.split()
        if words[:1] == ["offset"] and words[2:4] == ["valid", "1"]:
            offset = float(words[1])
        elif words[:1] == ["slot"]:
            values = dict(zip(words[2::2], map(float, words[3::2])))
            slots.append(values)
    if offset is None:
        raise spice.SimulationError("model_comparator: the offset bisection failed")
    if len(slots) != len(inputs):
        raise spice.SimulationError(f"model_comparator: {len(slots)} slots, {len(inputs)} expected")

    # the first slot only sets the SR latch, which starts in that state
    measured = []
    for number, (values, target) in enumerate(zip(slots, inputs), start=1):
        if number == 1:
            continue
        if values["tck"] < 0 or abs(values["vref"]) > 9:
            raise spice.SimulationError(f"model_comparator: slot {number} was not read")

        # An SR output that did not move means the decision went the other
        # way, or that the slot before went this way already. Either way no
        # decision of this sign came within the evaluate half.
        edge = values["rise_p"] if target > 0 else values["rise_n"]
        decided = values["tck"] < edge < values["end"]
        tdec = edge - values["tck"] if decided else half_period
        vin = values["vref"] - offset
        if vin * target <= 0:
            raise spice.SimulationError(f"model_comparator: slot {number} held {vin * 1e3:+.3f} mV "
                                        f"for {target * 1e3:+g} mV")
        kick_peak = max(abs(values["vhigh"] - values["vref"]), abs(values["vlow"] - values["vref"]))
        measured.append(Slot(target, vin, decided, tdec, values["vend"] - values["vref"],
                             kick_peak))
    return offset, measured


def noise():
    """Input-referred noise in volts rms from comp_noise, on the sample's devices."""
    figures = spice.figures(spice.run(NOISE_DECK, "model_noise"))
    if "vn_mv" not in figures:
        raise spice.SimulationError("comp_noise gave no vn_mv (its loads showed no noise)")
    return figures["vn_mv"] * 1e-3


def characterise(check, fclk):
    """One comparator sample; with check, the 1 mV slots too, which the fit leaves out."""
    inputs = _slot_inputs(check)
    params = {f"v{index}": f"{value:.6g}" for index, value in enumerate(inputs, start=1)}
    params["nslot"] = len(inputs)
    offset, slots = _read_slots(spice.run(DECK, "model_comparator", params), inputs, 0.5 / fclk)

    fitted = [slot for slot in slots if abs(slot.target) in FIT_INPUTS and slot.decided]
    try:
        t0, tau, vsat, skew = fit([slot.vin for slot in fitted], [slot.tdec for slot in fitted])
    except ValueError as error:
        raise FitError(f"model_comparator: {error}; {len(fitted)} of "
                       f"{2 * len(FIT_INPUTS)} fit inputs decided in their sign", slots) from None
    high = kick_table(fitted, 1)
    low = kick_table(fitted, -1)
    if not high or not low:
        raise FitError("model_comparator: no decided fit slot of one sign for the kickback",
                       slots)
    return Comparator(offset, noise(), t0, tau, vsat, skew, high, low, tuple(slots))


def kick_table(slots, sign):
    """(size, top-plate change) of the slots of one sign, smallest size first."""
    return tuple(sorted((abs(slot.target), slot.kick) for slot in slots if slot.target * sign > 0))
