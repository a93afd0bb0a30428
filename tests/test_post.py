# ==============================================================================
# test_post.py    post scripts of the whole-converter benches
# ==============================================================================

import numpy as np
import pytest

from measure import converter, post_adc_dc
from tests.test_adc_record import _write_record

FIXED_INPUTS = [0.0, -0.72, -0.5137, -0.3071, -0.1013, 0.1029, 0.3087, 0.5143, 0.72, -0.72]
# a run of part 1, 2 or 3: the end points and the repeat alone
SHORT_INPUTS = [0.0, -0.72, 0.72, -0.72]


def _figures(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def _passing_run(capsys):
    """post_adc_dc's printout and figures, for a record that it must accept."""
    assert post_adc_dc.main() == 0
    out = capsys.readouterr().out
    return out, _figures(out)


def _dc_case(tmp_path, monkeypatch, gain=1.0, shift=None, volts_a_code=None, part=None):
    """adc_dc's record for a converter of the given gain. The carry inputs are
    placed as the deck places them, on the line through conversions 1 and 8;
    shift maps a target code to the code that the converter gives instead.
    With a part, the run converts around that one carry, and a part above 0
    converts only the end points and the repeat before it."""
    def convert(v):
        return int(min(1023, max(0, np.floor(v * gain / converter.LSB_V) + 512)))
    fixed = SHORT_INPUTS if part is not None and part > 0 else FIXED_INPUTS
    codes = [convert(v) for v in fixed]
    lo, hi = codes[1], codes[fixed.index(0.72)]
    step = (0.72 - fixed[1]) / (hi - lo)
    if volts_a_code is not None:
        step = volts_a_code
    zero = fixed[1] - lo * step
    targets = post_adc_dc.carry_codes(None if part is None else str(part))
    carry_inputs = [zero + step * target for target in targets]
    carry_codes = [convert(v) for v in carry_inputs]
    if shift:
        carry_codes = [shift.get(code, code) for code in carry_codes]
    _write_record(tmp_path / "adc_dc.dat", codes + carry_codes, fixed + carry_inputs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    if part is not None:
        monkeypatch.setenv("SIGNOFF_PART", str(part))
    return codes + carry_codes


def test_post_adc_dc_carry_codes_lie_around_b8_and_b7_carries():
    assert post_adc_dc.CARRY_CODES[:6] == [253, 254, 255, 256, 257, 258]
    assert post_adc_dc.CARRY_CODES[-6:] == [765, 766, 767, 768, 769, 770]
    assert len(post_adc_dc.CARRY_CODES) == 24


def test_post_adc_dc_carry_codes_of_each_part():
    assert post_adc_dc.carry_codes(None) == post_adc_dc.CARRY_CODES
    assert post_adc_dc.carry_codes("-1") == post_adc_dc.CARRY_CODES
    assert post_adc_dc.carry_codes("0") == [253, 254, 255, 256, 257, 258]
    assert post_adc_dc.carry_codes("1.0") == [381, 382, 383, 384, 385, 386]
    assert post_adc_dc.carry_codes("2") == [637, 638, 639, 640, 641, 642]
    assert post_adc_dc.carry_codes("3") == [765, 766, 767, 768, 769, 770]
    for bad in ("4", "1.5", "-2", "b8", ""):
        with pytest.raises(post_adc_dc.MeasureError):
            post_adc_dc.carry_codes(bad)


def test_post_adc_dc_fixed_conversions_of_each_part():
    assert post_adc_dc.fixed_count(None) == 9
    assert post_adc_dc.fixed_count("-1") == 9
    assert post_adc_dc.fixed_count("0.0") == 9
    for part in ("1", "2.0", "3"):
        assert post_adc_dc.fixed_count(part) == 3
    for bad in ("4", "0.5", "-2", "b8", ""):
        with pytest.raises(post_adc_dc.MeasureError):
            post_adc_dc.fixed_count(bad)


def test_post_adc_dc_short_part_takes_its_end_points(tmp_path, monkeypatch, capsys):
    # part 2 converts -0.72, +0.72 and -0.72 V, then 637 to 642; a converter
    # 3% high in gain must show its gain and place every carry input
    _dc_case(tmp_path, monkeypatch, part=2, gain=1.03)
    out, figures = _passing_run(capsys)
    assert figures["gain_err_pct"] == pytest.approx(3.0, abs=0.2)
    assert figures["carry_inl_lsb"] < 0.1
    assert out.count("target") == 6 and out.count("conversion at") == 9
    assert "target  637" in out and "target  642" in out


def test_post_adc_dc_short_part_sees_a_pulled_code(tmp_path, monkeypatch, capsys):
    # 383 read as 385 in part 1: 2 LSB, and 383 missing
    _dc_case(tmp_path, monkeypatch, part=1, shift={383: 385})
    out, figures = _passing_run(capsys)
    assert figures["carry_inl_lsb"] == pytest.approx(2.0, abs=0.05)
    assert figures["inl_lsb"] == pytest.approx(2.0, abs=0.05)
    assert "no conversion gave: [383]" in out


def test_post_adc_dc_part_0_record_read_as_a_short_part_fails(tmp_path, monkeypatch, capsys):
    # part 0's fixed levels are not part 1's carry inputs
    _dc_case(tmp_path, monkeypatch, part=0)
    monkeypatch.setenv("SIGNOFF_PART", "1")
    assert post_adc_dc.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_post_adc_dc_short_record_read_as_part_0_fails(tmp_path, monkeypatch, capsys):
    # a short part has 9 conversions after the first, part 0 needs 15
    _dc_case(tmp_path, monkeypatch, part=3)
    monkeypatch.setenv("SIGNOFF_PART", "0")
    assert post_adc_dc.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_post_adc_dc_part_sees_its_own_carry(tmp_path, monkeypatch, capsys):
    # part 3 converts 765 to 770 only; the pull at 767/768 shows, a shift
    # elsewhere cannot
    _dc_case(tmp_path, monkeypatch, part=3, shift={766: 768, 767: 768, 256: 255})
    out, figures = _passing_run(capsys)
    assert figures["carry_inl_lsb"] == pytest.approx(2.0, abs=0.05)
    assert "no conversion gave: [766, 767]" in out
    assert out.count("target") == 6


def test_post_adc_dc_part_refuses_a_whole_record_cut_short(tmp_path, monkeypatch, capsys):
    # a part's record read as a run of all four carries has too few conversions
    _dc_case(tmp_path, monkeypatch, part=0)
    monkeypatch.delenv("SIGNOFF_PART")
    assert post_adc_dc.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_post_adc_dc_ideal_codes(tmp_path, monkeypatch, capsys):
    _dc_case(tmp_path, monkeypatch)
    out, figures = _passing_run(capsys)
    assert figures["inl_lsb"] < 1.0
    assert figures["carry_inl_lsb"] < 0.1
    assert abs(figures["gain_err_pct"]) < 0.2
    assert "no conversion gave: none" in out


def test_post_adc_dc_discards_first_and_sees_gain(tmp_path, monkeypatch, capsys):
    # a first conversion far off the line must not count
    codes = _dc_case(tmp_path, monkeypatch, gain=1.03)
    codes[0] = 1023
    _write_record(tmp_path / "adc_dc.dat", codes, FIXED_INPUTS + _carry_inputs(codes))
    assert post_adc_dc.main() == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["gain_err_pct"] == pytest.approx(3.0, abs=0.2)
    assert figures["inl_lsb"] < 1.0


def _carry_inputs(codes):
    step = (FIXED_INPUTS[8] - FIXED_INPUTS[1]) / (codes[8] - codes[1])
    zero = FIXED_INPUTS[1] - codes[1] * step
    return [zero + step * target for target in post_adc_dc.CARRY_CODES]


def test_post_adc_dc_sees_codes_pulled_up_to_a_carry(tmp_path, monkeypatch, capsys):
    # a comparator that remembers a high b9 decision: 765 to 767 read 768
    _dc_case(tmp_path, monkeypatch, shift={765: 768, 766: 768, 767: 768})
    out, figures = _passing_run(capsys)
    assert figures["carry_inl_lsb"] == pytest.approx(3.0, abs=0.05)
    assert figures["inl_lsb"] == pytest.approx(3.0, abs=0.05)
    assert "no conversion gave: [765, 766, 767]" in out
    assert "code  768  ideal" in out and "deviation +3.00 LSB  target  765" in out


def test_post_adc_dc_sees_codes_pulled_down_to_a_carry(tmp_path, monkeypatch, capsys):
    # and one that remembers a low b9 decision: 256 and 257 read 255
    _dc_case(tmp_path, monkeypatch, shift={256: 255, 257: 255})
    out, figures = _passing_run(capsys)
    assert figures["carry_inl_lsb"] == pytest.approx(2.0, abs=0.05)
    assert "no conversion gave: [256, 257]" in out
    assert "deviation -2.00 LSB  target  257" in out


def test_post_adc_dc_sees_the_repeated_level_differ(tmp_path, monkeypatch, capsys):
    # conversion 9 repeats conversion 1's level; two codes up must show as 2 LSB
    codes = _dc_case(tmp_path, monkeypatch)
    codes[9] += 2
    _write_record(tmp_path / "adc_dc.dat", codes, FIXED_INPUTS + _carry_inputs(codes))
    assert post_adc_dc.main() == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["inl_lsb"] == pytest.approx(2.0, abs=0.01)
    assert figures["carry_inl_lsb"] < 0.1


def test_post_adc_dc_refuses_carry_inputs_off_their_codes(tmp_path, monkeypatch, capsys):
    # the run's placement left at zero: every carry input at 0 V
    _dc_case(tmp_path, monkeypatch, volts_a_code=1e-12)
    assert post_adc_dc.main() == 1
    captured = capsys.readouterr()
    assert "inl_lsb" not in captured.out
    assert "carry inputs off their codes" in captured.err


def test_post_adc_dc_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post_adc_dc.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


def test_post_adc_dc_fails_with_too_few_conversions(tmp_path, monkeypatch, capsys):
    codes = [converter.ideal_code(v) for v in FIXED_INPUTS]
    _write_record(tmp_path / "adc_dc.dat", codes, FIXED_INPUTS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post_adc_dc.main() == 1
    assert "inl_lsb" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

SINE_ENVIRONMENT = (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VREFP", "1.05"),
                    ("SIGNOFF_VREFN", "0.25"), ("SIGNOFF_FCLK", "130000000.0"))


def _sine_case(tmp_path, monkeypatch, bad_code=None):
    from measure import post_adc_sine
    period = 1 / 130e6
    instants = 1.5 * period + 13 * period * np.arange(8)
    vdiffs = 0.713 * np.sin(2 * np.pi * 10e6 * 3 / 7 * instants + 0.35)
    codes = [converter.ideal_code(v) for v in vdiffs]
    if bad_code is not None:
        codes[bad_code] += 9
    _write_record(tmp_path / "adc_sine.dat", codes, list(vdiffs))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in SINE_ENVIRONMENT:
        monkeypatch.setenv(name, value)
    return post_adc_sine


def test_post_adc_sine_fit(tmp_path, monkeypatch, capsys):
    post_adc_sine = _sine_case(tmp_path, monkeypatch)
    assert post_adc_sine.main() == 0
    output = capsys.readouterr().out
    figures = _figures(output)
    assert output.count("conversion at") == 7
    assert figures["fit_err_lsb"] < 1.0
    assert "power_mw" not in figures


def test_post_adc_sine_sees_one_bad_code(tmp_path, monkeypatch, capsys):
    # a 3-parameter fit of 7 evenly spread phases leaves 4/7 of a lone error
    post_adc_sine = _sine_case(tmp_path, monkeypatch, bad_code=4)
    assert post_adc_sine.main() == 0
    assert _figures(capsys.readouterr().out)["fit_err_lsb"] > 4.5


def test_post_adc_sine_sees_wrong_frequency(tmp_path, monkeypatch, capsys):
    # codes of the deck's sine read at twice the clock no longer fit
    post_adc_sine = _sine_case(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_FCLK", "260000000.0")
    assert post_adc_sine.main() == 0
    assert _figures(capsys.readouterr().out)["fit_err_lsb"] > 50


def test_post_adc_sine_fails_without_clock(tmp_path, monkeypatch, capsys):
    post_adc_sine = _sine_case(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_FCLK")
    assert post_adc_sine.main() == 1
    assert "fit_err_lsb" not in capsys.readouterr().out


def test_post_adc_sine_fails_with_too_few_conversions(tmp_path, monkeypatch, capsys):
    post_adc_sine = _sine_case(tmp_path, monkeypatch)
    period = 1 / 130e6
    instants = 1.5 * period + 13 * period * np.arange(7)
    vdiffs = 0.713 * np.sin(2 * np.pi * 10e6 * 3 / 7 * instants + 0.35)
    _write_record(tmp_path / "adc_sine.dat", [converter.ideal_code(v) for v in vdiffs], list(vdiffs))
    assert post_adc_sine.main() == 1
    assert "fit_err_lsb" not in capsys.readouterr().out
