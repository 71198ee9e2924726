import math
from collections import namedtuple

import numpy as np

MIN_PERIODS = 4


class MeasurementError(ValueError):
    pass


ServoTransfer = namedtuple("ServoTransfer", "gm i_zero i_source i_sink linear_range")


def _sweep(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape or len(freq) < 2:
        raise MeasurementError("frequency and values must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasurementError("sweep holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return freq, values


def _inside(freq, *points):
    for point in points:
        if not freq[0] <= point <= freq[-1]:
            raise MeasurementError(f"{point:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")


def _db(h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasurementError("response is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def _crossing(f_a, f_b, y_a, y_b, level):
    """Frequency where y reaches level between two points, y linear in log f."""
    fraction = (level - y_a) / (y_b - y_a)
    return float(10 ** (math.log10(f_a) + fraction * math.log10(f_b / f_a)))


def gain_db_at(freq, h, f0):
    """|h| in dB at f0, interpolated linearly in log frequency."""
    freq, h = _sweep(freq, h)
    _inside(freq, f0)
    return float(np.interp(math.log10(f0), np.log10(freq), _db(h)))


def corners(freq, h, drop_db=3.0):
    """(f_low, f_high), where |h| is drop_db below its peak on either side of it."""
    freq, h = _sweep(freq, h)
    gain = _db(h)
    peak = int(np.argmax(gain))
    level = gain[peak] - drop_db

    below = np.flatnonzero(gain[:peak] < level)
    if below.size == 0:
        raise MeasurementError("lower corner is below the start of the sweep")
    low = below[-1]
    f_low = _crossing(freq[low], freq[low + 1], gain[low], gain[low + 1], level)

    below = np.flatnonzero(gain[peak:] < level)
    if below.size == 0:
        raise MeasurementError("upper corner is above the end of the sweep")
    high = peak + below[0]
    f_high = _crossing(freq[high - 1], freq[high], gain[high - 1], gain[high], level)
    return f_low, f_high


def integrated_noise(freq, density, f1, f2):
    """Rms over f1..f2 of a V/rtHz density.

    density**2 is taken as a power law of f between points (and at the band
    edges), which is exact for white and 1/f noise.
    """
    freq, density = _sweep(freq, density)
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise MeasurementError("noise density must be real and positive")
    if not f1 < f2:
        raise MeasurementError(f"band {f1:g} to {f2:g} Hz is empty")
    _inside(freq, f1, f2)

    inside = (freq > f1) & (freq < f2)
    f = np.concatenate(([f1], freq[inside], [f2]))
    power = np.exp(np.interp(np.log(f), np.log(freq), np.log(density ** 2)))

    # each segment is power[i] * (f / f[i]) ** slope
    ratio = f[1:] / f[:-1]
    exponent = np.diff(np.log(power)) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    growth = np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return float(math.sqrt(np.sum(power[:-1] * f[:-1] * growth)))


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from Tian's two injections, positive at DC for negative feedback.

    The loop is broken at node x by a series source vinj whose positive
    terminal is on x, and a current source iinj drives x:

        vinj x other dc 0 ac 1    (run 1, iinj ac 0)
        iinj 0 x dc 0 ac 1        (run 2, vinj ac 0)

    v1, v2 are v(x) and i1, i2 are i(vinj) of the two runs, as ngspice gives
    them (current from x through vinj). x may be on either side of the break.
    """
    v1, i1, v2, i2 = (np.asarray(vector) for vector in (v1, i1, v2, i2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_crossings(freq, T):
    """(frequency, margin in deg) at every downward 0 dB crossing of |T|.

    Phase is unwrapped from the start of the sweep, whose value lies in
    (-180, 180]. A margin above 180 deg is mirrored to 360 - margin.
    """
    freq, T = _sweep(freq, T)
    gain = _db(T)
    phase = np.degrees(np.unwrap(np.angle(T)))

    found = []
    for index in np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0)):
        crossing = _crossing(freq[index], freq[index + 1], gain[index], gain[index + 1], 0.0)
        margin = 180 + np.interp(math.log10(crossing), np.log10(freq), phase)
        if margin > 180:
            margin = 360 - margin
        found.append((crossing, float(margin)))
    return found


def phase_margin(freq, T):
    """Least phase margin in deg over every downward 0 dB crossing of |T|."""
    found = loop_crossings(freq, T)
    if not found:
        raise MeasurementError("|T| never falls through 0 dB in the sweep")
    return min(margin for _, margin in found)


def _period_fits(t, v, f_tone, t_start):
    """(window start, tone amplitude, level at the window's centre) of each whole period from t_start.

    Each window is fitted with sin, cos and a quadratic, so a settling offset
    does not leak into the tone's amplitude, nor the tone into the level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("time and values must be finite 1-D arrays of one length")
    period = 1 / f_tone
    count = int(math.floor((t[-1] - t_start) / period * (1 + 1e-9)))
    if count < MIN_PERIODS:
        raise MeasurementError(f"record holds {max(count, 0)} tone periods after {t_start:g} s, needs {MIN_PERIODS}")

    omega = 2 * math.pi * f_tone
    starts = t_start + period * np.arange(count)
    amplitudes = []
    levels = []
    for start in starts:
        window = (t >= start) & (t <= start + period)
        if np.count_nonzero(window) < 8:
            raise MeasurementError(f"fewer than 8 samples in the period from {start:g} s")
        time = t[window]
        centred = (time - start) / period - 0.5
        basis = np.column_stack((np.sin(omega * time), np.cos(omega * time),
                                 np.ones_like(time), centred, centred ** 2))
        fit = np.linalg.lstsq(basis, v[window], rcond=None)[0]
        amplitudes.append(math.hypot(fit[0], fit[1]))
        levels.append(fit[2])
    return starts, np.array(amplitudes), np.array(levels)


def tone_gains(t, v, f_tone, amp_in, t_start):
    """(window start, gain in dB) of the tone in each whole period from t_start."""
    starts, amplitudes, _ = _period_fits(t, v, f_tone, t_start)
    return starts, 20 * np.log10(amplitudes / amp_in)


def recovery_time(t, v, f_tone, amp_in, t_step, ref_gain_db, tol_db=1.0):
    """Time after t_step from which the tone's gain stays within tol_db of ref_gain_db.

    Resolution is one tone period.
    """
    starts, gains = tone_gains(t, v, f_tone, amp_in, t_step)
    outside = np.flatnonzero(np.abs(gains - ref_gain_db) > tol_db)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(gains) - 1:
        raise MeasurementError(f"gain is {gains[-1]:.2f} dB in the last period, not back within "
                               f"{tol_db:g} dB of {ref_gain_db:.2f} dB")
    return float(starts[last + 1] - t_step)


def settling_time(t, v, f_tone, t_step, tol_v, still_periods=5):
    """Time after t_step from which the level under the tone stays within tol_v of its final level.

    The final level is the last period's. The last still_periods periods must
    agree within a tenth of tol_v, so a record cut before the end of the
    settling fails. Resolution is one tone period.
    """
    starts, _, levels = _period_fits(t, v, f_tone, t_step)
    if len(levels) < still_periods + 1:
        raise MeasurementError(f"record holds {len(levels)} tone periods after {t_step:g} s, "
                               f"needs {still_periods + 1}")
    final = levels[-1]
    drift = np.abs(levels[-still_periods:] - final).max()
    if drift > tol_v / 10:
        raise MeasurementError(f"level still moves by {drift * 1e3:.2f} mV over the last "
                               f"{still_periods} periods")
    outside = np.flatnonzero(np.abs(levels - final) > tol_v)
    if outside.size == 0:
        return 0.0
    return float(starts[outside[-1] + 1] - t_step)


def time_within(t, v, t_start, level, tol_v, hold):
    """Time after t_start from which v stays within tol_v of level, sample by sample.

    The record must go on for at least hold seconds after that time, so one cut
    before the end of the settling fails.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("time and values must be finite 1-D arrays of one length")
    after = t >= t_start
    if np.count_nonzero(after) < 10:
        raise MeasurementError(f"fewer than 10 samples after {t_start:g} s")
    outside = np.flatnonzero(after & (np.abs(v - level) > tol_v))
    settled = t_start if outside.size == 0 else None
    if outside.size:
        if outside[-1] == len(t) - 1:
            raise MeasurementError(f"still {abs(v[-1] - level) * 1e3:.2f} mV from the level at the "
                                   "end of the record")
        settled = t[outside[-1] + 1]
    if t[-1] - settled < hold:
        raise MeasurementError(f"record ends {(t[-1] - settled) * 1e3:.2f} ms after settling, "
                               f"needs {hold * 1e3:g} ms")
    return float(settled - t_start)


def worst(values, larger_is_worse=True):
    """The worst of several figures of one kind."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is NaN")
    return float(values.max() if larger_is_worse else values.min())



def _transfer(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise MeasurementError(f"{what} must be 1-D arrays of one length, at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{what} holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{what} must be rising in its input")
    if not x[0] < 0 < x[-1]:
        raise MeasurementError(f"{what} from {x[0]:g} to {x[-1]:g} V does not span 0 V")
    return x, y


def _edges(outside, start):
    """First index at or above start, and first below it walking down, where outside holds.

    None for a side where it never does.
    """
    edges = []
    for indices in (np.arange(start, len(outside)), np.arange(start - 1, -1, -1)):
        found = np.flatnonzero(outside[indices])
        edges.append(int(indices[found[0]]) if found.size else None)
    return edges


def servo_transfer(v_diff, i_nn):
    """DC transfer of the servo from a sweep of out - vcm (V) against the current into nn (A).

    The sweep must hold a point at exactly 0 V, where gm is the slope from its two
    neighbours. linear_range is read at the first sweep point out from 0 V whose
    local gm is at most gm / 2, so its resolution is one step.
    """
    v_diff, i_nn = _transfer(v_diff, i_nn, "servo sweep")
    zero = np.flatnonzero(v_diff == 0)
    if zero.size == 0:
        raise MeasurementError("servo sweep has no point at exactly 0 V")
    zero = int(zero[0])

    local_gm = -np.gradient(i_nn, v_diff)
    gm = float(local_gm[zero])
    if not gm > 0:
        raise MeasurementError(f"servo gm at 0 V is {gm:g} S, so the current into nn "
                               "does not fall as out rises")

    high, low = _edges(local_gm <= gm / 2, zero + 1)
    for edge, side in ((high, "high"), (low, "low")):
        if edge is None:
            raise MeasurementError(f"servo gm does not fall to half on the {side} side of the sweep")

    i_source = float(i_nn.max())
    i_sink = float(-i_nn.min())
    if i_source <= 0 or i_sink <= 0:
        raise MeasurementError(f"servo current runs from {-i_sink:g} to {i_source:g} A, "
                               "so it does not both source and sink")
    linear_range = float(min(v_diff[high], -v_diff[low]))
    return ServoTransfer(gm, float(i_nn[zero]), i_source, i_sink, linear_range)


def output_swing(v_in, v_out, tolerance=0.01):
    """(low, high): v_out's range over the stretch around v_in = 0 where d v_out / d v_in stays within tolerance of its value at v_in = 0.

    The stretch ends on each side before the first point whose slope is below
    (1 - tolerance) times the slope at 0 V, which is interpolated when no point
    lies exactly there. Resolution is one step.
    """
    v_in, v_out = _transfer(v_in, v_out, "swing sweep")
    if not 0 < tolerance < 1:
        raise MeasurementError(f"tolerance {tolerance:g} is not between 0 and 1")
    slope = np.gradient(v_out, v_in)
    middle = float(np.interp(0.0, v_in, slope))
    if middle == 0:
        raise MeasurementError("output does not move with the input at 0 V")

    start = int(np.searchsorted(v_in, 0.0))
    high, low = _edges(slope / middle < 1 - tolerance, start)
    for edge, side in ((high, "high"), (low, "low")):
        if edge is None:
            raise MeasurementError(f"slope stays within {tolerance:g} of its value at 0 V "
                                   f"up to the {side} end of the sweep")
    if high == start and low == start - 1:
        raise MeasurementError(f"slope is not within {tolerance:g} of its value at 0 V "
                               "at either point around 0 V")
    inside = v_out[low + 1:high]
    return float(inside.min()), float(inside.max())
