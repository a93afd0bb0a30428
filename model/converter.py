# ==============================================================================
# converter.py    one SAR conversion at a time, from the blocks' figures
# ==============================================================================
"""Each sample is the tracked top-plate value plus kT/C noise on each side,
held as charge on each side's top plate. Decision j (b9 first) sees the
differential top-plate voltage that the charge gives, less the offset, plus
the comparator's noise and the part of the last DAC step that has not settled
yet:

    u = v - offset + n - lag * step

COMP_P follows the sign of u unless the decision comes later than the logic
allows, in which case the SR latch still holds the previous decision. The
kickback of that decision, for its sign and the size of v - offset, then moves
the floating top plates, and every decision but the last moves DAC bit j - 1
by its own weight for that sign.
"""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
FULL_SCALE = 0.8                     # differential amplitude at 0 dBFS, volts
LEVEL_DBFS = -1.0

# 4096 samples of the odd bin nearest Nyquist: 2047 cycles, 4.998 MHz at 10 MS/s
SAMPLES = 4096
CYCLES = 2047


@dataclass(frozen=True)
class Record:
    codes: np.ndarray
    metastable: int


def amplitude():
    return FULL_SCALE * 10 ** (LEVEL_DBFS / 20)


def phases(samples=SAMPLES, cycles=CYCLES, start=0.0):
    return 2 * math.pi * cycles * np.arange(samples) / samples + start


def convert(inputs, comparator, dac, temp_c, allowed, rng, noise=True):
    """Codes of the sampled differential inputs, in order; noise=False leaves out
    the comparator's and the sampling noise, as a transient simulation does."""
    kelvin = temp_c + 273.15
    sampling_noise = [math.sqrt(BOLTZMANN * kelvin / c) * noise for c in dac.c_sample]
    comparator_noise = comparator.noise * noise
    slow = comparator.metastable_below(allowed)

    codes = np.empty(len(inputs), dtype=int)
    metastable = 0
    previous = 0
    for index, vin in enumerate(inputs):
        held = vin + rng.normal(0, sampling_noise[0]) - rng.normal(0, sampling_noise[1])
        sides = dac.sampled(held)
        kicked = 0.0
        code = 0
        last = None
        for bit in range(BITS - 1, -1, -1):
            top = dac.comparator_input(sides) + kicked
            seen = top - comparator.offset + rng.normal(0, comparator_noise)
            if last is not None:
                seen -= dac.lag[last] * dac.move(*last)
            if abs(seen) < slow:
                decision = previous
                metastable += 1
            else:
                decision = int(seen > 0)
            previous = decision
            code |= decision << bit
            kicked += comparator.kick(top - comparator.offset, decision)
            if bit > 0:
                last = (bit - 1, decision)
                sides = sides + dac.steps[last]
        codes[index] = code
    return Record(codes, metastable)
