import math

import numpy as np
import pytest
from scipy.integrate import quad

from conftest import run_ngspice
from nerveband.measure import (MeasurementError, corners, gain_db_at, integrated_noise, loop_crossings,
                               output_swing, phase_margin, recovery_time, servo_transfer, settling_time,
                               time_within,
                               tian_loop_gain, tone_gains, worst)
from nerveband.rawfile import find_plot, read_raw, select_plots

FREQ = np.logspace(0, 6, 301)


def band_pass(freq, f_low, f_high, gain):
    s = 1j * freq
    return gain * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def band_edges(f_low, f_high, drop_db):
    """Exact edges of a first-order high-pass times low-pass, which is a
    second-order band-pass with centre sqrt(f_low f_high) and width f_low + f_high."""
    width = (f_low + f_high) * math.sqrt(10 ** (drop_db / 10) - 1)
    centre = math.sqrt(f_low * f_high + width ** 2 / 4)
    return centre - width / 2, centre + width / 2


# corners and gain

@pytest.mark.parametrize("f_low, f_high, gain", [
    (100, 5000, 21),
    (30, 7000, 21),
    (300, 3500, -21),
    (1000, 2000, 0.5),
    (5000, 100, 21),
    (10, 100e3, 21),
])
def test_corners_of_band_pass(f_low, f_high, gain):
    h = band_pass(FREQ, f_low, f_high, gain)
    expected = band_edges(min(f_low, f_high), max(f_low, f_high), 3.0)
    found = corners(FREQ, h)
    assert found[0] < found[1]
    assert found == pytest.approx(expected, rel=1e-3)


def test_corners_at_half_power():
    found = corners(FREQ, band_pass(FREQ, 100, 5000, 21), drop_db=10 * math.log10(2))
    expected = (math.sqrt(100 * 5000 + 5100 ** 2 / 4) - 2550, math.sqrt(100 * 5000 + 5100 ** 2 / 4) + 2550)
    assert found == pytest.approx(expected, rel=1e-3)


def test_corner_below_sweep_raises():
    with pytest.raises(MeasurementError, match="lower corner"):
        corners(FREQ, band_pass(FREQ, 0.5, 5000, 21))


def test_corner_above_sweep_raises():
    with pytest.raises(MeasurementError, match="upper corner"):
        corners(FREQ, band_pass(FREQ, 100, 2e6, 21))


@pytest.mark.parametrize("gain", [21, -21, 0.1])
@pytest.mark.parametrize("f0", [1000, 1234.5, 77])
def test_gain_at_frequency(gain, f0):
    expected = 20 * math.log10(abs(band_pass(np.array(f0), 100, 5000, gain)))
    assert gain_db_at(FREQ, band_pass(FREQ, 100, 5000, gain), f0) == pytest.approx(expected, abs=2e-3)


def test_midband_gain_is_positive_db():
    assert gain_db_at(FREQ, band_pass(FREQ, 100, 5000, 21), 1000) == pytest.approx(26.23, abs=0.01)
    assert gain_db_at(FREQ, band_pass(FREQ, 100, 5000, 0.1), 1000) == pytest.approx(-20.21, abs=0.01)


def test_gain_outside_sweep_raises():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        gain_db_at(FREQ, band_pass(FREQ, 100, 5000, 21), 2e6)


def test_unsorted_sweep_raises():
    with pytest.raises(MeasurementError, match="rising"):
        gain_db_at(FREQ[::-1], band_pass(FREQ, 100, 5000, 21)[::-1], 1000)


# integrated noise

def test_flat_noise():
    density = np.full_like(FREQ, 50e-9)
    assert integrated_noise(FREQ, density, 100, 5000) == pytest.approx(50e-9 * math.sqrt(4900), rel=1e-9)
    assert integrated_noise(FREQ, density, 123, 4567) == pytest.approx(50e-9 * math.sqrt(4444), rel=1e-9)


def test_flicker_noise():
    density = np.sqrt(1e-12 / FREQ)
    expected = math.sqrt(1e-12 * math.log(5000 / 100))
    assert integrated_noise(FREQ, density, 100, 5000) == pytest.approx(expected, rel=1e-9)
    assert integrated_noise(FREQ, density, 123, 4567) == pytest.approx(math.sqrt(1e-12 * math.log(4567 / 123)), rel=1e-9)


def test_flat_plus_flicker_noise():
    white, flicker = (65e-9) ** 2, 1e-13
    density = np.sqrt(white + flicker / FREQ)
    expected = math.sqrt(white * 4900 + flicker * math.log(50))
    assert integrated_noise(FREQ, density, 100, 5000) == pytest.approx(expected, rel=1e-4)


def test_noise_band_outside_sweep_raises():
    density = np.full_like(FREQ, 50e-9)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        integrated_noise(FREQ, density, 0.5, 5000)
    with pytest.raises(MeasurementError, match="empty"):
        integrated_noise(FREQ, density, 5000, 100)


def test_noise_of_ngspice_run(band_pass_run):
    folder, _ = band_pass_run
    plots = read_raw(folder / "band_pass.raw")
    spectrum = find_plot(plots, "Noise Spectral Density Curves")
    freq, density = spectrum["frequency"], spectrum["onoise_spectrum"]

    total = find_plot(plots, "Integrated Noise")["v(onoise_total)"][0]
    assert integrated_noise(freq, density, freq[0], freq[-1]) == pytest.approx(total, rel=1e-4)

    r1, c1, gain, r2, c2 = 1e3, 1.591549e-6, 21, 10e3, 3.183099e-9
    kt = 1.380649e-23 * 300.15

    def power(f):
        w = 2 * math.pi * f
        return (gain ** 2 * 4 * kt * r1 / (1 + (w * r1 * c1) ** 2) + 4 * kt * r2) / (1 + (w * r2 * c2) ** 2)

    expected = math.sqrt(quad(power, 100, 5000)[0])
    assert integrated_noise(freq, density, 100, 5000) == pytest.approx(expected, rel=1e-4)


# loop gain and phase margin

GM, R1, C1, RS, RL, CL = 1e-3, 100e3, 1.6e-9, 10e3, 100e3, 160e-12


def return_ratio(freq):
    s = 2j * np.pi * freq
    z_out = 1 / (1 / R1 + s * C1)
    z_load = 1 / (1 / RL + s * CL)
    z_total = 1 / (1 / z_out + 1 / (RS + z_load))
    return GM * z_total * z_load / (RS + z_load)


@pytest.mark.parametrize("deck", ["tian_driver_side.cir", "tian_load_side.cir"])
def test_tian_matches_return_ratio(deck, tmp_path):
    run_ngspice(deck, tmp_path)
    first, second = select_plots(read_raw(tmp_path / deck.replace(".cir", ".raw")), "AC Analysis")
    freq = first["frequency"]
    loop = tian_loop_gain(first["v(x)"], first["i(vinj)"], second["v(x)"], second["i(vinj)"])

    expected = return_ratio(freq)
    assert expected[0].real == pytest.approx(47.6, rel=1e-3)
    np.testing.assert_allclose(loop, expected, rtol=1e-6)

    dense = np.logspace(0, 8, 8001)
    assert phase_margin(freq, loop) == pytest.approx(phase_margin(dense, return_ratio(dense)), abs=0.1)


def test_two_pole_margin():
    gain, pole1, pole2 = 1000, 1e3, 1e6
    freq = np.logspace(0, 9, 1801)
    s = 1j * freq
    loop = gain / ((1 + s / pole1) * (1 + s / pole2))

    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)
    assert loop_crossings(freq, loop)[0][0] == pytest.approx(crossing, rel=1e-3)


def test_three_pole_loop_past_180_is_negative():
    freq = np.logspace(0, 6, 1201)
    loop = 100 / (1 + 1j * freq / 1e3) ** 3
    crossing = math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing))
    assert expected == pytest.approx(-52.7, abs=0.1)
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)


def test_margin_above_180_is_mirrored():
    freq = np.logspace(0, 6, 601)
    loop = 10 ** (2 - np.log10(freq)) * np.exp(1j * math.radians(60))
    assert phase_margin(freq, loop) == pytest.approx(120, abs=1e-9)


def two_crossing_loop(phase_first, phase_second):
    """|T| falls through 0 dB at 100 Hz and again at 1 MHz, with the phase
    flat at each crossing."""
    freq = np.logspace(0, 7, 141)
    x = np.log10(freq)
    gain_db = np.interp(x, [1, 3, 4, 7], [20, -20, 20, -10])
    phase = np.interp(x, [0, 3, 4, 7], [phase_first, phase_first, phase_second, phase_second])
    return freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_first, phase_second", [(-90, -130), (-130, -90)])
def test_least_margin_over_two_crossings(phase_first, phase_second):
    freq, loop = two_crossing_loop(phase_first, phase_second)
    found = loop_crossings(freq, loop)
    assert [f for f, _ in found] == pytest.approx([100, 1e6], rel=1e-9)
    assert [m for _, m in found] == pytest.approx([180 + phase_first, 180 + phase_second], abs=1e-9)
    assert phase_margin(freq, loop) == pytest.approx(50, abs=1e-9)


def test_no_downward_crossing_raises():
    freq = np.logspace(0, 6, 601)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(freq, 1e-3 * (1 + 1j * freq / 10))


# recovery after a step

TONE, AMPLITUDE, REFERENCE, STEP = 1e3, 100e-6, 26.0, 10e-3


def record(gain_db, sign, seed=1):
    """Tone through a gain that varies in time, on an offset that jumps at
    STEP and decays, sampled unevenly as a transient run would be."""
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate((np.linspace(0, 60e-3, 3001), rng.uniform(0, 60e-3, 1000))))
    offset = 1.65 + np.where(t >= STEP, sign * 1.0 * np.exp(-(t - STEP) / 8e-3), 0)
    tone = AMPLITUDE * 10 ** (gain_db(t) / 20) * np.sin(2 * np.pi * TONE * t + 0.3)
    return t, offset + tone


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_gain_step(sign):
    back = STEP + 23.4e-3
    t, v = record(lambda t: np.where((t >= STEP) & (t < back), REFERENCE - 6, REFERENCE), sign)
    found = recovery_time(t, v, TONE, AMPLITUDE, STEP, REFERENCE)

    # the period that holds the return reads out of band, so the answer is the next boundary
    assert 23.4e-3 <= found <= 24.4e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_of_exponential_gain(sign):
    tau = 10e-3
    t, v = record(lambda t: REFERENCE - 6 * np.exp(-np.clip(t - STEP, 0, None) / tau), sign)
    found = recovery_time(t, v, TONE, AMPLITUDE, STEP, REFERENCE)
    assert tau * math.log(6) <= found <= tau * math.log(6) + 1e-3


def test_tone_gain_in_band():
    t, v = record(lambda t: np.full_like(t, REFERENCE), 1)
    starts, gains = tone_gains(t, v, TONE, AMPLITUDE, STEP)
    assert len(starts) == 50
    # the decaying offset is 1 V at the step
    np.testing.assert_allclose(gains, REFERENCE, atol=0.06)
    np.testing.assert_allclose(gains[20:], REFERENCE, atol=0.01)
    assert recovery_time(t, v, TONE, AMPLITUDE, STEP, REFERENCE) == 0


def test_never_recovers_raises():
    t, v = record(lambda t: np.where(t >= STEP, REFERENCE - 3, REFERENCE), 1)
    with pytest.raises(MeasurementError, match="last period"):
        recovery_time(t, v, TONE, AMPLITUDE, STEP, REFERENCE)


def test_short_record_raises():
    t, v = record(lambda t: np.full_like(t, REFERENCE), 1)
    with pytest.raises(MeasurementError, match="3 tone periods"):
        recovery_time(t, v, TONE, AMPLITUDE, 56.5e-3, REFERENCE)


# settling of the level under the tone

def settling_record(tau, sign, jump=1.0, seed=2):
    rng = np.random.default_rng(seed)
    t = np.sort(np.concatenate((np.linspace(0, 60e-3, 3001), rng.uniform(0, 60e-3, 1000))))
    offset = 1.65 + np.where(t >= STEP, sign * jump * np.exp(-(t - STEP) / tau), 0)
    return t, offset + 2e-3 * np.sin(2 * np.pi * TONE * t + 0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_exponential(sign):
    tau = 4e-3
    found = settling_time(*settling_record(tau, sign), TONE, STEP, 10e-3)

    # 1 V decays to 10 mV after tau ln(100), read to one period
    assert abs(found - tau * math.log(100)) <= 1e-3


def test_settling_scales_with_tolerance():
    t, v = settling_record(4e-3, 1)
    assert settling_time(t, v, TONE, STEP, 1e-3) > settling_time(t, v, TONE, STEP, 10e-3) + 8e-3


def test_small_step_settles_at_once():
    assert settling_time(*settling_record(4e-3, 1, jump=5e-3), TONE, STEP, 10e-3) == 0


def test_record_cut_before_settling_raises():
    with pytest.raises(MeasurementError, match="still moves"):
        settling_time(*settling_record(20e-3, 1), TONE, STEP, 10e-3)


def test_settling_of_short_record_raises():
    with pytest.raises(MeasurementError, match="needs 6"):
        settling_time(*settling_record(4e-3, 1), TONE, 55.5e-3, 10e-3)


# worst of several

@pytest.mark.parametrize("values", [[0.3, 0.7], [0.7, 0.3]])
def test_worst_of_two_offsets(values):
    assert worst(values) == 0.7
    assert worst(values, larger_is_worse=False) == 0.3


@pytest.mark.parametrize("values", [[-12.0, 3.5, 1.0], [1.0, 3.5, -12.0]])
def test_worst_keeps_sign(values):
    assert worst(values) == 3.5
    assert worst(values, larger_is_worse=False) == -12.0


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError, match="no values"):
        worst([])


def test_worst_with_nan_raises():
    with pytest.raises(MeasurementError, match="NaN"):
        worst([0.4, float("nan")])


# servo transfer

GM_S = 1.3e-9
HALF_GM = math.atanh(1 / math.sqrt(2))


def servo_current(v, i_source, i_sink, i_zero=0.0):
    """i_zero - I tanh(gm v / I), with I = i_source below 0 V and i_sink above it.

    The local gm is gm / cosh^2, so it falls to half where tanh = 1 / sqrt(2).
    """
    limit = np.where(v < 0, i_source, i_sink)
    return i_zero - limit * np.tanh(GM_S * v / limit)


SERVO_SWEEP = np.arange(-3000, 3001) * 1e-4


@pytest.mark.parametrize("i_source, i_sink", [(130e-12, 90e-12), (90e-12, 130e-12)])
@pytest.mark.parametrize("i_zero", [0.0, 4e-12, -6e-12])
def test_servo_transfer_of_tanh(i_source, i_sink, i_zero):
    found = servo_transfer(SERVO_SWEEP, servo_current(SERVO_SWEEP, i_source, i_sink, i_zero))
    assert found.gm == pytest.approx(GM_S, rel=1e-6)
    assert found.i_zero == pytest.approx(i_zero, abs=1e-18)

    # the sweep ends at 0.3 V, so neither current reaches its limit
    assert found.i_source == pytest.approx(i_zero + i_source * math.tanh(GM_S * 0.3 / i_source), rel=1e-9)
    assert found.i_sink == pytest.approx(i_sink * math.tanh(GM_S * 0.3 / i_sink) - i_zero, rel=1e-9)

    nearer = HALF_GM * min(i_source, i_sink) / GM_S
    assert nearer == pytest.approx(0.0610, abs=1e-4)
    assert nearer <= found.linear_range <= nearer + 1e-4


def test_servo_transfer_on_the_benchs_grid():
    """Two 1 mV halves swept out from 0 V and joined, as the servo_dc bench gives them."""
    sweep = np.concatenate((-np.arange(1450, 0, -1) * 1e-3, np.arange(0, 1401) * 1e-3))
    found = servo_transfer(sweep, servo_current(sweep, 128e-12, 129e-12))
    assert found.gm == pytest.approx(GM_S, rel=1e-4)
    nearer = HALF_GM * 128e-12 / GM_S
    assert nearer <= found.linear_range <= nearer + 1e-3


@pytest.mark.parametrize("start, side", [(-0.08, "low"), (-0.3, "high")])
def test_servo_gm_that_never_halves_raises(start, side):
    sweep = SERVO_SWEEP[SERVO_SWEEP >= start]
    if side == "high":
        sweep = sweep[sweep <= 0.05]
    with pytest.raises(MeasurementError, match=f"{side} side"):
        servo_transfer(sweep, servo_current(sweep, 130e-12, 90e-12))


def test_servo_current_rising_with_out_raises():
    with pytest.raises(MeasurementError, match="does not fall"):
        servo_transfer(SERVO_SWEEP, -servo_current(SERVO_SWEEP, 130e-12, 90e-12))


def test_servo_that_only_sources_raises():
    with pytest.raises(MeasurementError, match="both source and sink"):
        servo_transfer(SERVO_SWEEP, servo_current(SERVO_SWEEP, 130e-12, 90e-12, 100e-12))


def test_servo_sweep_without_zero_raises():
    current = servo_current(SERVO_SWEEP, 130e-12, 90e-12)
    with pytest.raises(MeasurementError, match="does not span 0"):
        servo_transfer(SERVO_SWEEP + 0.31, current)
    with pytest.raises(MeasurementError, match="exactly 0 V"):
        servo_transfer(SERVO_SWEEP + 0.5e-4, current)


def test_garbled_servo_sweep_raises():
    current = servo_current(SERVO_SWEEP, 130e-12, 90e-12)
    with pytest.raises(MeasurementError, match="rising"):
        servo_transfer(SERVO_SWEEP[::-1], current[::-1])
    broken = current.copy()
    broken[2500] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        servo_transfer(SERVO_SWEEP, broken)
    with pytest.raises(MeasurementError, match="one length"):
        servo_transfer(SERVO_SWEEP, current[:-1])


# output swing

VCM, STAGE_GAIN = 1.65, 20.0


def tanh_stage(v_in, span_low, span_high):
    """vcm + A tanh(g v_in / A), with A = span_low below 0 V and span_high above it.

    The slope is g / cosh^2, so it is 1 - tolerance times g where
    tanh^2 = tolerance, that is at vcm -+ A sqrt(tolerance).
    """
    span = np.where(v_in < 0, span_low, span_high)
    return VCM + span * np.tanh(STAGE_GAIN * v_in / span)


SWING_SWEEP = np.arange(-2000, 2001) * 1e-5


@pytest.mark.parametrize("span_low, span_high", [(1.5, 1.2), (1.2, 1.5)])
@pytest.mark.parametrize("tolerance", [0.01, 0.04])
def test_swing_of_tanh_stage(span_low, span_high, tolerance):
    low, high = output_swing(SWING_SWEEP, tanh_stage(SWING_SWEEP, span_low, span_high), tolerance)

    # one input step moves out by 0.2 mV
    edge = math.sqrt(tolerance)
    assert low == pytest.approx(VCM - span_low * edge, abs=3e-4)
    assert high == pytest.approx(VCM + span_high * edge, abs=3e-4)


def test_swing_with_zero_between_points():
    sweep = SWING_SWEEP[:-1] + 0.5e-5
    low, high = output_swing(sweep, tanh_stage(sweep, 1.5, 1.2))
    assert low == pytest.approx(VCM - 0.15, abs=3e-4)
    assert high == pytest.approx(VCM + 0.12, abs=3e-4)


def test_swing_stops_at_the_first_dip():
    """Slope 20 with a 1 mV stretch at 18 from 5 mV and a fall to 10 past -10 mV and 10 mV.

    Each point's slope is the mean of the stretches beside it, so the dip reads
    19 at 5 and 6 mV and the outer edges read 15 at -10 and 10 mV.
    """
    sweep = np.arange(-20, 21) * 1e-3
    segments = np.where(np.abs(sweep[:-1] + 0.5e-3) > 10e-3, 10.0, 20.0)
    segments[(sweep[:-1] >= 5e-3) & (sweep[:-1] < 6e-3)] = 18.0
    rise = np.concatenate(([0], np.cumsum(segments * 1e-3)))
    out = VCM + rise - rise[20]
    low, high = output_swing(sweep, out)
    assert low == pytest.approx(VCM - 0.180, abs=1e-12)
    assert high == pytest.approx(VCM + 0.080, abs=1e-12)
    assert output_swing(sweep, out, tolerance=0.06) == pytest.approx((VCM - 0.180, VCM + 0.178), abs=1e-12)


@pytest.mark.parametrize("span_low, span_high, side", [(20.0, 1.2, "low"), (1.2, 20.0, "high")])
def test_swing_beyond_the_sweep_raises(span_low, span_high, side):
    with pytest.raises(MeasurementError, match=f"{side} end"):
        output_swing(SWING_SWEEP, tanh_stage(SWING_SWEEP, span_low, span_high))


def test_flat_output_raises():
    with pytest.raises(MeasurementError, match="does not move"):
        output_swing(SWING_SWEEP, np.full_like(SWING_SWEEP, VCM))


def test_garbled_swing_sweep_raises():
    out = tanh_stage(SWING_SWEEP, 1.5, 1.2)
    with pytest.raises(MeasurementError, match="rising"):
        output_swing(SWING_SWEEP[::-1], out[::-1])
    with pytest.raises(MeasurementError, match="does not span 0"):
        output_swing(SWING_SWEEP + 0.05, out)
    broken = out.copy()
    broken[-1] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        output_swing(SWING_SWEEP, broken)
    with pytest.raises(MeasurementError, match="between 0 and 1"):
        output_swing(SWING_SWEEP, out, tolerance=1.5)


def exponential(tau, sign=1):
    t = np.linspace(0, 20e-3, 20001)
    v = 1.65 + sign * 0.5 * np.exp(-np.clip(t - 1e-3, 0, None) / tau) * (t >= 1e-3)
    return t, v


@pytest.mark.parametrize("sign", [1, -1])
def test_time_within_known_exponential(sign):
    # 0.5 V decaying to 10 mV takes tau ln 50
    tau = 1e-3
    found = time_within(*exponential(tau, sign), 1e-3, 1.65, 10e-3, 2e-3)
    assert found == pytest.approx(tau * math.log(50), abs=2e-6)


def test_time_within_slower_is_later():
    fast = time_within(*exponential(0.5e-3), 1e-3, 1.65, 10e-3, 2e-3)
    slow = time_within(*exponential(2e-3), 1e-3, 1.65, 10e-3, 2e-3)
    assert slow == pytest.approx(4 * fast, rel=1e-3)


def test_time_within_fails_when_still_outside_or_cut_short():
    t, v = exponential(5e-3)
    with pytest.raises(MeasurementError, match="end of the record"):
        time_within(t, v, 1e-3, 1.65, 1e-3, 2e-3)
    with pytest.raises(MeasurementError, match="needs"):
        time_within(*exponential(2e-3), 1e-3, 1.65, 10e-3, 12e-3)
    with pytest.raises(MeasurementError):
        time_within(t[:5], v[:5], 0.0, 1.65, 10e-3, 0.0)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        time_within(t, v, 1e-3, 1.65, 10e-3, 2e-3)
