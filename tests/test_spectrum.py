# ==============================================================================
# test_spectrum.py  Tests of the held-sample spectrum measurement
# ==============================================================================
from pathlib import Path

import numpy as np
import pytest

from minthold.spectrum import (RecordError, analyze, analyze_held, harmonic_phasor, hd3_phase_deg, hold_terms,
                               read_record, sidebands, tone_amplitude)

CASES = Path(__file__).resolve().parent / "cases"
N, C = 64, 31
n = np.arange(N)
A = 0.18


def tone(bin_, amp, phase=0.0):
    return amp * np.sin(2 * np.pi * bin_ * n / N + phase)


def test_known_third_harmonic_read_in_power_dbc():
    x = tone(C, A) + tone(3 * C, A * 10 ** (-70.0 / 20))
    r = analyze(x, C)
    # a factor of 2 (amplitude taken as power) would read -35 or -140; a swapped sign +70
    assert r["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert r["sfdr_dbc"] == pytest.approx(70.0, abs=0.01)
    assert r["spur_bin"] == 29  # 3 x 31 = 93 folds to 64 - 29
    assert r["amplitude_v"] == pytest.approx(A, rel=1e-9)


def test_known_second_harmonic_and_gain():
    x = 0.9 * A * np.sin(2 * np.pi * C * n / N) + tone(2 * C, 0.9 * A * 10 ** (-80.0 / 20), 0.3)
    r = analyze(x, C, amplitude_in=A)
    assert r["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert r["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-6)


@pytest.mark.parametrize("first,second", [(-65.0, -72.0), (-72.0, -65.0)])
def test_worst_of_two_unequal_spurs_either_order(first, second):
    x = tone(C, A) + tone(5, A * 10 ** (first / 20)) + tone(17, A * 10 ** (second / 20))
    r = analyze(x, C)
    assert r["sfdr_dbc"] == pytest.approx(65.0, abs=0.01)
    assert r["spur_bin"] == (5 if first > second else 17)


def test_held_record_from_file_has_known_hd3_and_no_change():
    rec = read_record(CASES / "held_hd3_70.txt", 2)
    r = analyze_held(rec[:, 0], rec[:, 1], C, n_expected=N)
    assert r["hd3_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert r["sinad_db"] == pytest.approx(70.0, abs=0.01)
    assert r["hold_change_mv"] == 0.0


def test_early_to_late_change_counts_as_error():
    late = tone(C, A)
    early = late - 1e-3  # every hold moves by 1 mV
    r = analyze_held(early, late, C)
    assert r["hold_change_mv"] == pytest.approx(1.0, rel=1e-9)
    assert r["sinad_db"] == pytest.approx(10 * np.log10(A**2 / 2 / 1e-6), abs=0.01)


def test_tracking_only_record_scores_near_zero_sinad():
    rec = read_record(CASES / "tracking_only.txt", 2)
    r = analyze_held(rec[:, 0], rec[:, 1], C, n_expected=N)
    assert r["sinad_db"] < 6.0
    # the late readings alone look like a clean tone: only the change reveals it
    assert r["sfdr_dbc"] > 100


def test_constant_record_is_rejected():
    rec = read_record(CASES / "constant.txt", 2)
    with pytest.raises(RecordError, match="no tone"):
        analyze_held(rec[:, 0], rec[:, 1], C, n_expected=N)


def test_truncated_record_is_rejected():
    rec = read_record(CASES / "truncated.txt", 2)
    with pytest.raises(RecordError, match="truncated"):
        analyze_held(rec[:, 0], rec[:, 1], C, n_expected=N)


def test_garbled_file_is_rejected():
    with pytest.raises(RecordError):
        read_record(CASES / "garbled.txt", 2)


def test_empty_file_is_rejected(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_record(p, 2)


def test_non_finite_record_is_rejected():
    x = tone(C, A)
    x[7] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        analyze(x, C)


def test_non_coherent_record_is_rejected():
    x = A * np.sin(2 * np.pi * 31.3 * n / N)
    with pytest.raises(RecordError, match="not coherent"):
        analyze(x, C)


def test_cycles_sharing_a_factor_with_n_are_rejected():
    with pytest.raises(RecordError, match="coprime"):
        analyze(tone(30, A), 30)


def test_unequal_early_and_late_lengths_are_rejected():
    with pytest.raises(RecordError, match="differ"):
        analyze_held(tone(C, A)[:63], tone(C, A), C)


def test_tone_amplitude_reads_peak_volts_among_larger_content():
    m = np.arange(25)
    x = 0.3 + 0.5e-3 * np.cos(2 * np.pi * m / 25 + 1.0) + 0.01 * np.sin(2 * np.pi * 7 * m / 25)
    # 0.5 mV peak: a factor of 2 (power taken as amplitude) would read 0.25 uV or 1 mV
    assert tone_amplitude(x, 1) == pytest.approx(0.5e-3, rel=1e-9)


def test_tone_amplitude_rejects_a_truncated_record():
    with pytest.raises(RecordError, match="truncated"):
        tone_amplitude(np.ones(24), 1, n_expected=25)


@pytest.mark.parametrize("k3,want", [(-0.01, 180.0), (0.01, 0.0)])
def test_hd3_phase_of_a_static_cubic_any_origin(k3, want):
    # y = x + k3 x^3: a compressive cubic (k3 < 0) puts the third harmonic at 180 deg against
    # the fundamental's cube, an expansive one at 0, wherever the record starts
    for origin in (0.0, 0.7, 2.1):
        x = A * np.sin(2 * np.pi * C * n / N + origin)
        got = hd3_phase_deg(x + k3 * x ** 3, C)
        assert abs((got - want + 180) % 360 - 180) < 1e-6


def test_hd3_phase_of_a_quadrature_term():
    # a third harmonic leading the fundamental's cube by 90 deg
    phi = 0.4
    x = A * np.cos(2 * np.pi * C * n / N + phi) + 1e-4 * np.cos(3 * (2 * np.pi * C * n / N + phi) + np.pi / 2)
    assert hd3_phase_deg(x, C) == pytest.approx(90.0, abs=1e-6)


# ---- track and hold-mode terms ----------------------------------------------------------------
def test_three_window_record_splits_track_and_hold_terms():
    # |1 + 10^(-2/20) e^(j150)| = |0.3121 + 0.3972j| = 0.5052, so the held HD3 is 5.93 dB under
    # the track one; a factor of 2 in the term would read -62 dBc, a swapped sign -30 deg
    rec = read_record(CASES / "three_window.txt", 5)
    r = hold_terms(rec[:, 2], rec[:, 1], C, n_expected=N)
    assert r["track_hd3_dbc"] == pytest.approx(-66.0, abs=0.01)
    assert r["track_hd3_deg"] == pytest.approx(180.0, abs=0.01) or r["track_hd3_deg"] == pytest.approx(-180.0, abs=0.01)
    assert r["hold_term_dbc"] == pytest.approx(-68.0, abs=0.01)
    assert r["hold_term_deg"] == pytest.approx(150.0, abs=0.05)
    assert r["cancel_db"] == pytest.approx(5.93, abs=0.01)
    held = analyze_held(rec[:, 0], rec[:, 1], C, n_expected=N)
    assert held["hd3_dbc"] == pytest.approx(-71.93, abs=0.01)


def test_hold_term_that_adds_reads_negative_cancellation():
    # the same term at -30 deg against the track term adds to it: |1.6879 - 0.3972j| = 1.7340
    track = tone(C, A) + tone(3 * C, A * 10 ** (-66 / 20))
    held = tone(C, A) + tone(3 * C, A * 10 ** (-66 / 20)) + tone(3 * C, A * 10 ** (-68 / 20), -np.radians(30))
    r = hold_terms(track, held, C)
    assert r["hold_term_dbc"] == pytest.approx(-68.0, abs=0.01)
    assert r["hold_term_deg"] == pytest.approx(-30.0, abs=0.01)
    assert r["cancel_db"] == pytest.approx(-4.78, abs=0.01)


def test_harmonic_phasor_is_the_same_for_any_time_origin():
    for origin in (0.0, 0.9, 2.5):
        x = A * np.sin(2 * np.pi * C * n / N + origin)
        x = x - 0.01 * x ** 3
        z = harmonic_phasor(x, C)
        # -0.01 A^3 / 4 against A: -0.01 x 0.18^2 / 4 = 8.1e-5, compressive
        assert abs(z) == pytest.approx(0.01 * A ** 2 / 4 / (1 - 0.0075 * A ** 2), rel=1e-6)
        assert abs(abs(np.degrees(np.angle(z))) - 180.0) < 1e-6


def test_three_window_record_without_its_track_column_is_refused():
    with pytest.raises(RecordError, match="4 fields, 5 expected"):
        read_record(CASES / "three_window_missing.txt", 5)


def test_three_window_record_with_a_garbled_track_reading_is_refused():
    with pytest.raises(RecordError, match="not a number"):
        read_record(CASES / "three_window_garbled.txt", 5)


def test_track_and_held_records_of_unequal_length_are_refused():
    with pytest.raises(RecordError, match="differ"):
        hold_terms(tone(C, A)[:63], tone(C, A), C)


def _modulated(kind, depth, start):
    """64 samples of a tone at 31 cycles whose gain ('am') or phase ('pm') moves at 3 cycles."""
    k = np.arange(64)
    ripple = depth * np.cos(2 * np.pi * 3 * k / 64 + start)
    if kind == "am":
        return (1 + ripple) * np.cos(2 * np.pi * 31 * k / 64 + 0.7)
    return np.cos(2 * np.pi * 31 * k / 64 + 0.7 + ripple)


@pytest.mark.parametrize("start", [0.0, 1.0, 2.5])
def test_gain_modulation_reads_as_am_at_any_ripple_phase(start):
    r = sidebands(_modulated("am", 2e-3, start), 31, 3, n_expected=64)
    assert r["lower_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["upper_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["am_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["pm_dbc"] < -150
    assert (r["lower_deg"] + r["upper_deg"] + 180) % 360 - 180 == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("start", [0.0, 1.0, 2.5])
def test_time_modulation_reads_as_pm_at_any_ripple_phase(start):
    r = sidebands(_modulated("pm", 2e-3, start), 31, 3, n_expected=64)
    assert r["pm_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert r["am_dbc"] < -150
    assert (r["lower_deg"] + r["upper_deg"]) % 360 == pytest.approx(180.0, abs=0.01)


def test_gain_and_time_modulation_together_make_unequal_sidebands():
    # the time part a quarter ripple period from the gain part: one sideband adds, one subtracts
    x = _modulated("am", 2e-3, 0.0) + _modulated("pm", 1e-3, np.pi / 2) - _modulated("pm", 0.0, 0.0)
    r = sidebands(x, 31, 3, n_expected=64)
    assert r["am_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert r["pm_dbc"] == pytest.approx(-66.0, abs=0.05)
    assert r["upper_dbc"] != pytest.approx(r["lower_dbc"], abs=0.5)
    assert r["sideband_dbc"] == max(r["lower_dbc"], r["upper_dbc"])


def test_sidebands_on_the_tone_bin_are_refused():
    with pytest.raises(RecordError):
        sidebands(_modulated("am", 2e-3, 0.0), 31, 2, n_expected=64)  # 33 folds to 31


def test_unequal_sidebands_in_the_other_order():
    # the time part a quarter period the other way: the other sideband is the larger
    x = _modulated("am", 2e-3, 0.0) + _modulated("pm", 1e-3, -np.pi / 2) - _modulated("pm", 0.0, 0.0)
    y = _modulated("am", 2e-3, 0.0) + _modulated("pm", 1e-3, np.pi / 2) - _modulated("pm", 0.0, 0.0)
    r, q = sidebands(x, 31, 3, n_expected=64), sidebands(y, 31, 3, n_expected=64)
    assert r["lower_dbc"] == pytest.approx(q["upper_dbc"], abs=0.01)
    assert r["upper_dbc"] == pytest.approx(q["lower_dbc"], abs=0.01)
    assert (r["lower_dbc"] > r["upper_dbc"]) != (q["lower_dbc"] > q["upper_dbc"])
    assert r["sideband_dbc"] == max(r["lower_dbc"], r["upper_dbc"])
