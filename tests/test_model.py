# ==============================================================================
# test_model.py    the model's fit, DAC linearity, tracking and conversion
# ==============================================================================

import math

import numpy as np
import pytest

from measure.spectrum import sine_spectrum
from measure.converter import code_volts
from model import comparator, converter, dac, frontend, spice

LSB_TOP = 0.8 / 512 / 2      # one unit's step at one side's top plate, ideal array


def curve(vin, t0=0.5e-9, tau=40e-12, vsat=10e-3, skew=0.0):
    vin = np.asarray(vin)
    return t0 + tau * np.log1p(vsat / np.abs(vin)) + skew * np.sign(vin)


def ideal_dac(error_bit=None, error_units=0.0):
    steps = np.empty((9, 2, 2))
    for bit in range(9):
        units = 2 ** bit + (error_units if bit == error_bit else 0.0)
        steps[bit, 1] = [-units * LSB_TOP, units * LSB_TOP]      # DOWN_P
        steps[bit, 0] = [units * LSB_TOP, -units * LSB_TOP]      # UP_P
    ones = np.ones(2)
    return dac.Dac(steps, np.zeros((9, 2)), 2.15e-12 * ones, 2.15e-12 * ones,
                   np.array([0.0, 0.0, 1.0]))


def ideal_comparator(noise=0.0, offset=0.0, t0=0.5e-9):
    return comparator.Comparator(offset, noise, t0, 40e-12, 10e-3, 0.0, (), (), ())


# ------------------------------------------------------------------------------
# Decision time fit
# ------------------------------------------------------------------------------

FIT_V = np.array([3e-3, -3e-3, 10e-3, -10e-3, 30e-3, -30e-3, 100e-3, -100e-3])


def test_fit_recovers_a_known_curve_and_predicts_1mv():
    t0, tau, vsat, skew = comparator.fit(FIT_V, curve(FIT_V, skew=5e-12))
    assert t0 == pytest.approx(0.5e-9, rel=0.01)
    assert tau == pytest.approx(40e-12, rel=0.03)
    assert skew == pytest.approx(5e-12, abs=0.3e-12)
    model = comparator.Comparator(0, 0, t0, tau, vsat, skew, (), (), ())
    assert float(model.decision_time(1e-3)) == pytest.approx(float(curve(1e-3, skew=5e-12)), rel=0.005)


def test_fit_on_two_sizes_holds_vsat_at_the_top_of_its_grid():
    vin = np.array([30e-3, -30e-3, 100e-3, -100e-3])
    t0, tau, vsat, skew = comparator.fit(vin, curve(vin, tau=50e-12, vsat=1.0, skew=3e-12))
    assert vsat == 1.0
    assert tau == pytest.approx(50e-12, rel=1e-6)
    assert skew == pytest.approx(3e-12, rel=1e-6)


def test_fit_keeps_the_sign_of_the_skew():
    for skew in (8e-12, -8e-12):
        *_, fitted = comparator.fit(FIT_V, curve(FIT_V, skew=skew))
        assert fitted == pytest.approx(skew, abs=0.5e-12)


def test_fit_tells_a_doubled_time_constant():
    _, tau, _, _ = comparator.fit(FIT_V, curve(FIT_V, tau=80e-12))
    assert tau == pytest.approx(80e-12, rel=0.03)


@pytest.mark.parametrize("vin, times", [
    (FIT_V[:2], curve(FIT_V[:2])),                       # too few points
    (FIT_V, curve(FIT_V)[:-1]),                          # lengths differ
    (np.array([3e-3, -3e-3] * 4), curve([3e-3, -3e-3] * 4)),   # one size only
    (FIT_V, np.where(FIT_V > 0, np.nan, curve(FIT_V))),  # garbled times
    (np.zeros(8), curve(FIT_V)),                         # zero input
])
def test_fit_refuses_bad_input(vin, times):
    with pytest.raises(ValueError):
        comparator.fit(vin, times)


def test_metastable_window_grows_with_decision_time():
    fast = ideal_comparator(t0=0.5e-9)
    slow = ideal_comparator(t0=3.2e-9)
    assert fast.metastable_below(3.5e-9) < 1e-12
    assert slow.metastable_below(3.5e-9) > 1e-6
    assert float(slow.decision_time(slow.metastable_below(3.5e-9))) == pytest.approx(3.5e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# DAC linearity
# ------------------------------------------------------------------------------

def test_ideal_weights_have_no_carry_dnl():
    assert dac.carry_dnl(ideal_dac()) == pytest.approx(0.0, abs=1e-9)


def test_one_unit_on_bit_6_shows_at_the_carries():
    # bit 6 a unit heavy: the codes at multiples of 64 move by about one LSB
    assert dac.carry_dnl(ideal_dac(6, 1.0)) == pytest.approx(1.0, abs=0.05)
    assert dac.carry_dnl(ideal_dac(6, -1.0)) == pytest.approx(1.0, abs=0.05)
    assert dac.carry_dnl(ideal_dac(7, 2.0)) == pytest.approx(2.0, abs=0.1)


def test_transitions_of_ideal_weights_are_evenly_spaced():
    levels = dac.transitions(ideal_dac())
    assert np.allclose(np.diff(levels), 2 * LSB_TOP)
    assert levels[511] == pytest.approx(0.0)            # code 512 starts at zero input


# ------------------------------------------------------------------------------
# Tracking distortion
# ------------------------------------------------------------------------------

def tone(third_dbc, phase=0.3):
    times = np.linspace(0, 2 / frontend.FREQUENCY, 8001)
    omega = 2 * math.pi * frontend.FREQUENCY
    ratio = 10 ** (third_dbc / 20)
    return times, 0.7 * (np.cos(omega * times) + ratio * np.cos(3 * omega * times + phase))


def test_tracking_gives_a_known_third_harmonic():
    times, values = tone(-75.0)
    track = frontend.tracking(times, values, 1 / frontend.FREQUENCY)
    assert track.distortion_dbc() == pytest.approx(-75.0, abs=0.05)
    assert track.phase[2] == pytest.approx(0.3, abs=1e-3)
    assert track.ratio[0] == pytest.approx(1.0)


def test_tracking_sampled_values_follow_the_series():
    times, values = tone(-60.0)
    track = frontend.tracking(times, values, 1 / frontend.FREQUENCY)
    theta = np.linspace(0, 2 * math.pi, 17)
    expected = 0.7 * (np.cos(theta) + 1e-3 * np.cos(3 * theta + 0.3))
    assert np.allclose(track.sampled(0.7, theta), expected, atol=1e-7)


def test_tracking_refuses_a_short_waveform():
    times, values = tone(-75.0)
    with pytest.raises(ValueError):
        frontend.tracking(times[:6000], values[:6000], 1 / frontend.FREQUENCY)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def test_ideal_converter_matches_the_transfer_function():
    rng = np.random.default_rng(1)
    inputs = np.linspace(-0.79, 0.79, 301)
    record = converter.convert(inputs, ideal_comparator(), ideal_dac(), 27.0, 3.5e-9, rng)
    assert not record.metastable

    # the ideal array carries the sampled charge over the same capacitance,
    # so the codes follow floor(v / LSB) + 512 apart from kT/C noise
    lsb = 0.8 / 512
    expected = np.clip(np.floor(inputs / lsb) + 512, 0, 1023)
    assert np.max(np.abs(record.codes - expected)) <= 1
    assert np.mean(record.codes == expected) > 0.9


def test_ideal_converter_sndr_is_near_the_quantisation_limit():
    rng = np.random.default_rng(2)
    inputs = converter.amplitude() * np.cos(converter.phases())
    record = converter.convert(inputs, ideal_comparator(), ideal_dac(), 27.0, 3.5e-9, rng)
    sndr = sine_spectrum(code_volts(record.codes), converter.CYCLES).sndr_db
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)


def test_comparator_noise_costs_what_it_should():
    # 0.451 mV of quantisation and 0.5 mV of noise: 20 log(0.504 / 0.673 mV) = 57.5 dB
    rng = np.random.default_rng(3)
    inputs = converter.amplitude() * np.cos(converter.phases())
    record = converter.convert(inputs, ideal_comparator(noise=0.5e-3), ideal_dac(), 27.0,
                               3.5e-9, rng)
    sndr = sine_spectrum(code_volts(record.codes), converter.CYCLES).sndr_db
    assert sndr == pytest.approx(57.5, abs=0.6)


def kick_comparator(high, low):
    return comparator.Comparator(0, 0, 0.5e-9, 40e-12, 10e-3, 0.0, high, low, ())


def test_a_kick_after_each_decision_of_one_sign_moves_the_code():
    # 0.25 LSB decides 1 then nine 0s, 100.5 LSB mixes both signs
    lsb = 0.8 / 512
    inputs = np.array([0.25 * lsb, 100.5 * lsb])

    def codes(high, low):
        rng = np.random.default_rng(5)
        record = converter.convert(inputs, kick_comparator(high, low), ideal_dac(), 27.0,
                                   3.5e-9, rng, noise=False)
        return list(record.codes)

    assert codes(((1e-3, 0.0),), ((1e-3, 0.0),)) == [512, 612]
    assert codes(((1e-3, lsb),), ((1e-3, 0.0),)) == [513, 615]
    assert codes(((1e-3, 0.0),), ((1e-3, lsb),)) == [518, 615]
    assert codes(((1e-3, -lsb),), ((1e-3, 0.0),)) == [512, 609]
    assert codes(((1e-3, 2 * lsb),), ((1e-3, 0.0),)) != [513, 615]


def test_kick_follows_the_slots_of_its_sign_and_size():
    model = kick_comparator(((3e-3, 1e-6), (30e-3, 3e-6), (300e-3, 5e-6)),
                            ((3e-3, -2e-6), (300e-3, -8e-6)))
    assert model.kick(30e-3, 1) == pytest.approx(3e-6)
    assert model.kick(-30e-3, 1) == pytest.approx(3e-6)
    assert model.kick(30e-3, 0) == pytest.approx(-5e-6)
    assert model.kick(math.sqrt(3e-3 * 30e-3), 1) == pytest.approx(2e-6)
    assert model.kick(3e-3, 0) == pytest.approx(-2e-6)


def test_kick_is_held_beyond_the_slots():
    model = kick_comparator(((3e-3, 1e-6), (300e-3, 5e-6)), ((3e-3, -2e-6), (300e-3, -8e-6)))
    assert model.kick(0.0, 1) == pytest.approx(1e-6)
    assert model.kick(1e-3, 0) == pytest.approx(-2e-6)
    assert model.kick(0.78, 1) == pytest.approx(5e-6)
    assert model.kick(-0.78, 0) == pytest.approx(-8e-6)


def test_kick_table_takes_one_sign_smallest_first():
    slots = [comparator.Slot(100e-3, 100e-3, True, 0.5e-9, 4e-6, 0),
             comparator.Slot(-3e-3, -3e-3, True, 0.6e-9, -1e-6, 0),
             comparator.Slot(3e-3, 3e-3, True, 0.6e-9, 2e-6, 0)]
    assert comparator.kick_table(slots, 1) == ((3e-3, 2e-6), (100e-3, 4e-6))
    assert comparator.kick_table(slots, -1) == ((3e-3, -1e-6),)
    assert comparator.kick_table([], 1) == ()


def test_a_slow_comparator_repeats_its_previous_decision():
    rng = np.random.default_rng(4)
    slow = ideal_comparator(t0=3.45e-9)
    record = converter.convert(np.array([0.3, 0.0005, -0.3]), slow, ideal_dac(), 27.0, 3.5e-9, rng)
    assert record.metastable > 0


# ------------------------------------------------------------------------------
# Reading the comparator deck, and the agreement at 1 mV
# ------------------------------------------------------------------------------

def slot_line(number, tck, rise_p, rise_n, vref, end):
    return (f"slot {number} end {end:.6e} tck {tck:.6e} rise_p {rise_p:.6e} rise_n {rise_n:.6e} "
            f"vref {vref:.6e} vend {vref + 1e-6:.6e} vhigh {vref + 2e-6:.6e} vlow {vref - 1e-6:.6e}")


def deck_log(offset=0.5e-3, second_edge=None):
    inputs = comparator._slot_inputs(True)
    lines = [f"offset {offset} valid 1"]
    for number, target in enumerate(inputs, start=1):
        start = number * 30e-9
        tck = start + 20e-9
        edge = tck + 0.6e-9 - 0.01e-9 * number
        if number == 2 and second_edge is not None:
            edge = second_edge
        rise_p, rise_n = (edge, -1) if target > 0 else (-1, edge)
        lines.append(slot_line(number, tck, rise_p, rise_n, target + offset, start + 29e-9))
    return lines, inputs


def test_slots_are_read_about_the_offset_without_the_first():
    lines, inputs = deck_log()
    offset, slots = comparator._read_slots(lines, inputs, 3.846e-9)
    assert offset == pytest.approx(0.5e-3)
    assert len(slots) == len(inputs) - 1
    assert [slot.target for slot in slots] == inputs[1:]
    assert slots[0].vin == pytest.approx(1e-3)
    assert slots[0].tdec == pytest.approx(0.58e-9)
    assert all(slot.decided for slot in slots)


def test_a_slot_without_its_edge_is_undecided_and_takes_the_half_period():
    lines, inputs = deck_log(second_edge=-1)
    _, slots = comparator._read_slots(lines, inputs, 3.846e-9)
    assert not slots[0].decided
    assert slots[0].tdec == pytest.approx(3.846e-9)


@pytest.mark.parametrize("damage", ["drop_offset", "drop_slot", "bad_offset", "unread"])
def test_a_damaged_deck_log_fails(damage):
    lines, inputs = deck_log()
    if damage == "drop_offset":
        lines = lines[1:]
    elif damage == "drop_slot":
        lines = lines[:-1]
    elif damage == "bad_offset":
        lines[0] = "offset 0.0005 valid 0"
    else:
        lines[3] = lines[3].replace("tck ", "tck -1 unused ")
    with pytest.raises((spice.SimulationError, ValueError)):
        comparator._read_slots(lines, inputs, 3.846e-9)


def test_agreement_takes_the_worse_of_the_two_1mv_slots():
    from model.__main__ import agreement

    def model_with(first, second):
        slots = (comparator.Slot(1e-3, 1e-3, True, first, 0, 0),
                 comparator.Slot(-1e-3, -1e-3, True, second, 0, 0),
                 comparator.Slot(3e-3, 3e-3, True, 0.1e-9, 0, 0))
        return comparator.Comparator(0, 0, 0.5e-9, 40e-12, 10e-3, 0.0, (), (), slots)

    exact = float(curve(1e-3))
    assert agreement(model_with(exact, exact)) == pytest.approx(0.0, abs=1e-9)
    assert agreement(model_with(exact * 1.25, exact)) == pytest.approx(20.0, rel=1e-6)
    assert agreement(model_with(exact, exact * 1.25)) == pytest.approx(20.0, rel=1e-6)
    assert agreement(model_with(exact * 0.5, exact * 1.25)) == pytest.approx(100.0, rel=1e-6)
