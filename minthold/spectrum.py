# ==============================================================================
# spectrum.py  Held-sample spectrum: SFDR, SINAD, HD2, HD3, gain
# ==============================================================================
import math

import numpy as np


class RecordError(ValueError):
    """The record cannot be measured: empty, truncated, non-finite, constant or not coherent."""


MIN_SAMPLES = 16
# A coherent tone puts nothing in the bins beside it; leakage above this level
# (relative to the fundamental) means the record is not coherent.
LEAKAGE_LIMIT_DBC = -30.0


# Coherent record: cycles and N coprime, no window, so that every sample falls on
# a new phase and every harmonic on a bin of its own.
def _check(x, cycles, n_expected=None):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size == 0:
        raise RecordError("the record is empty")
    n = x.size
    if n_expected is not None and n != n_expected:
        raise RecordError(f"the record is truncated: {n} samples, {n_expected} expected")
    if n < MIN_SAMPLES:
        raise RecordError(f"the record is too short: {n} samples, at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(x)):
        raise RecordError("the record holds a non-finite sample")
    if not (0 < cycles < n / 2) or int(cycles) != cycles:
        raise RecordError(f"{cycles} cycles cannot be a tone in {n} samples")
    if math.gcd(int(cycles), n) != 1:
        raise RecordError(f"{cycles} cycles in {n} samples are not coprime: the record is not coherent")
    return x, n, int(cycles)


def one_sided_power(x):
    """One-sided power of each bin 0..N/2 in V^2, from X = fft(x) / N."""
    n = len(x)
    spec = np.abs(np.fft.rfft(x) / n) ** 2
    spec[1:] *= 2.0
    if n % 2 == 0:
        spec[-1] /= 2.0  # the Nyquist bin has no mirror
    return spec


def harmonic_bin(k, cycles, n):
    """Bin that the k-th harmonic folds to in an N-point record."""
    b = (k * cycles) % n
    return min(b, n - b)


def analyze(x, cycles, n_expected=None, amplitude_in=None):
    """Measure one coherent record. Returns a dict of figures (dB, dBc, V)."""
    x, n, c = _check(x, cycles, n_expected)
    p = one_sided_power(x)
    p_fund = p[c]
    if np.ptp(x) == 0.0 or p_fund <= 1e-30:
        raise RecordError("the record holds no tone")
    others = p.copy()
    others[0] = 0.0
    others[c] = 0.0
    if others.max() >= p_fund:
        raise RecordError(f"the largest bin is {int(np.argmax(p[1:]) + 1)}, not the tone's bin {c}: "
                          "the record is not coherent")
    beside = [p[b] for b in (c - 1, c + 1) if 0 < b <= n // 2]
    if max(beside) > p_fund * 10 ** (LEAKAGE_LIMIT_DBC / 10):
        raise RecordError("the bins beside the tone hold leakage: the record is not coherent")
    spur = int(np.argmax(others))
    out = {
        "amplitude_v": math.sqrt(2.0 * p_fund),
        "sfdr_dbc": 10 * math.log10(p_fund / max(others[spur], 1e-300)),
        "spur_bin": spur,
        "sinad_db": 10 * math.log10(p_fund / max(others.sum(), 1e-300)),
        "hd2_dbc": 10 * math.log10(max(p[harmonic_bin(2, c, n)], 1e-300) / p_fund),
        "hd3_dbc": 10 * math.log10(max(p[harmonic_bin(3, c, n)], 1e-300) / p_fund),
    }
    if amplitude_in is not None:
        out["gain_db"] = 20 * math.log10(out["amplitude_v"] / amplitude_in)
    return out


def hd3_phase_deg(x, cycles, n_expected=None):
    """Phase of the third harmonic against the cube of the fundamental, deg (-180 to 180].

    The same for any time origin of the record. A compressive static cubic reads 180, an
    expansive one 0.
    """
    x, n, c = _check(x, cycles, n_expected)
    spec = np.fft.fft(x)
    return math.degrees(np.angle(spec[(3 * c) % n] / spec[c] ** 3))


def harmonic_phasor(x, cycles, k=3, n_expected=None):
    """The k-th harmonic against the fundamental as one complex number.

    Its size is the harmonic's amplitude over the fundamental's, its phase the harmonic's
    phase less k times the fundamental's, so two records of one tone read at different
    instants of each period can be compared and subtracted.
    """
    x, n, c = _check(x, cycles, n_expected)
    spec = np.fft.fft(x)
    fund = spec[c]
    if abs(fund) <= 1e-30 * n:
        raise RecordError("the record holds no tone")
    return complex(spec[(k * c) % n] / fund * (abs(fund) / fund) ** (k - 1))


def hold_terms(track, held, cycles, n_expected=None):
    """Split the held third harmonic into the track term and the hold-mode term.

    track is read in each period just before the hold edge, held late in the same hold.
    The hold-mode term is the held third harmonic less the track one, as complex numbers
    against each record's own fundamental. cancel_db is the track HD3 over the held HD3:
    positive when the hold cancels part of the track term.
    """
    track = np.asarray(track, dtype=float)
    held = np.asarray(held, dtype=float)
    if track.shape != held.shape:
        raise RecordError(f"track and held records differ in length: {track.size} and {held.size}")
    t3 = harmonic_phasor(track, cycles, 3, n_expected)
    h3 = harmonic_phasor(held, cycles, 3, n_expected)
    analyze(track, cycles, n_expected)  # the track record must be a coherent tone too
    return split_phasors(t3, h3)


def split_phasors(track, held):
    """Track and held third harmonics (complex, against the fundamental) as the five figures."""
    term = held - track
    db = lambda z: 20 * math.log10(max(abs(z), 1e-15))  # noqa: E731
    return {
        "track_hd3_dbc": db(track),
        "track_hd3_deg": math.degrees(np.angle(track)),
        "hold_term_dbc": db(term),
        "hold_term_deg": math.degrees(np.angle(term / track)) if abs(track) > 0 else 0.0,
        "cancel_db": db(track) - db(held),
    }


def sidebands(x, cycles, offset, n_expected=None):
    """The two sidebands of a tone moved by a slower tone, against the tone.

    A record of `cycles` periods whose gain or sampling instant moves at `offset` cycles
    carries sidebands at cycles - offset (lower) and cycles + offset (upper, folded when
    above N/2). Each is returned as a complex number against the tone. The upper one is
    read unfolded (the conjugate of its folded bin), so that a gain modulation gives
    U = conj(L) and a time (phase) modulation U = -conj(L): am is (U + conj(L)) / 2, the
    gain part, pm is (U - conj(L)) / 2, the time part, each against the tone. The sum of
    the two phases is 0 deg for a pure gain modulation and 180 deg for a pure time one,
    whatever instant the record starts at. am and pm are also returned as complex numbers,
    so that the parts of two records of one tone can be subtracted.
    """
    x, n, c = _check(x, cycles, n_expected)
    f = int(offset)
    lo, up = c - f, c + f
    folded = sorted({lo, c, min(up % n, n - up % n)})
    if f != offset or not (0 < f < c) or up >= n or len(folded) != 3:
        raise RecordError(f"the sidebands of {c} +- {offset} cycles in {n} samples do not fall on bins of their own")
    spec = np.fft.fft(x)
    tone = spec[c]
    if abs(tone) <= 1e-30 * n:
        raise RecordError("the record holds no tone")
    lower = complex(spec[lo] / tone)
    upper = complex(spec[up % n] / tone)  # bin up % n = conj of the folded bin n - up
    am = (upper + lower.conjugate()) / 2
    pm = (upper - lower.conjugate()) / 2
    db = lambda z: 20 * math.log10(max(abs(z), 1e-15))  # noqa: E731
    deg = lambda z: math.degrees(np.angle(z)) if abs(z) > 0 else 0.0  # noqa: E731
    return {
        "lower_dbc": db(lower),
        "upper_dbc": db(upper),
        "lower_deg": deg(lower),
        "upper_deg": deg(upper),
        "sideband_dbc": max(db(lower), db(upper)),
        "am_dbc": db(am),
        "pm_dbc": db(pm),
        "am": am,
        "pm": pm,
    }


def tone_amplitude(x, cycles, n_expected=None):
    """Peak amplitude (V) of the tone that completes `cycles` periods in the record.

    Unlike analyze(), the tone may be far below the record's other content (a supply
    ripple's trace in a held output): only the record's shape is checked.
    """
    x, n, c = _check(x, cycles, n_expected)
    return math.sqrt(2.0 * one_sided_power(x)[c])


def analyze_held(early, late, cycles, n_expected=None, amplitude_in=None):
    """Measure held samples read twice in each hold.

    The held value is the late reading. SFDR, HD2, HD3 and gain come from the late
    record; in sinad_db the early-to-late change of each hold counts as error, so a
    circuit that tracks but does not hold scores near 0 dB. hold_change_mv is the rms
    early-to-late change.
    """
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if early.shape != late.shape:
        raise RecordError(f"early and late records differ in length: {early.size} and {late.size}")
    _check(early, cycles, n_expected)
    out = analyze(late, cycles, n_expected, amplitude_in)
    p_late = one_sided_power(late)
    c = int(cycles)
    p_fund = p_late[c]
    p_nad = p_late[1:].sum() - p_fund
    p_change = float(np.mean((late - early) ** 2))
    out["sinad_db"] = 10 * math.log10(p_fund / max(p_nad + p_change, 1e-300))
    out["hold_change_mv"] = 1e3 * math.sqrt(p_change)
    return out


def read_record(path, columns):
    """Read a whitespace table of `columns` numbers a line; '#' starts a comment line."""
    rows = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            s = line.split()
            if not s or s[0].startswith("#"):
                continue
            if len(s) != columns:
                raise RecordError(f"{path}:{lineno}: {len(s)} fields, {columns} expected")
            try:
                rows.append([float(v) for v in s])
            except ValueError:
                raise RecordError(f"{path}:{lineno}: not a number: {line.strip()!r}") from None
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    return np.array(rows)
