import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

from . import model
from .measure import MeasurementError, integrated_noise, tone_gains
from .post import BAND_HZ, TONE_HZ, TONE_V
from .rawfile import RawFileError, find_plot, read_raw
from .spicelog import SimulationError, check_log

STEP_S = 5e-6
CORNERS = ("tt", "slow", "fast")

# drift under the signals
DRIFT_V = 0.05
DRIFT_START_S = 0.1
DRIFT_S = 2.0
DRIFT_RECORD_S = 2.6

# tone
HARMONICS = 5
WINDOW_PERIODS = 20
DRIFT_ORDER = 3
# windows before, along and after the ramp. None starts within 0.2 s of the ramp's ends,
# because each end steps its curvature and the servo answers with a few ms of exponential
# that the cubic cannot follow.
WINDOW_STARTS_S = (0.05, 0.3, 0.7, 1.1, 1.5, 1.9, 2.5)

# spikes
SPIKE_V = (50e-6, 100e-6, 200e-6, 500e-6)
SPIKE_SIGMA_S = 0.25e-3
SPIKE_CENTRES_S = tuple(0.3 + 0.25 * index for index in range(10))
SPIKE_WINDOW_S = (-2e-3, 8e-3)

# noise
NOISE_SEED = 20261224
NOISE_RECORD_S = 20.0
NOISE_SETTLE_S = 0.25
WELCH_SEGMENT = 2 ** 16
BAND_LIMIT_DB = 1.0

# step train
TRAIN_STEP_V = 0.05
TRAIN_HZ = 20.0
TRAIN_STEPS = 20
TRAIN_FAST_S = 2e-3
TRAIN_EDGE_S = 10e-6
IN_BAND_DB = 1.0
SETTLED_V = 0.010


class RecordError(RuntimeError):
    pass


# run folders

def load_parameters(path):
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not a JSON file ({error.msg}, line {error.lineno})") from None
    if not isinstance(values, dict):
        raise RecordError(f"{path}: holds no parameter set")
    try:
        return model.Parameters.from_dict(values)
    except (model.ModelError, TypeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def channel_output_noise(folder):
    """(frequency, out's density in V/rtHz) of one run of the noise bench."""
    folder = Path(folder)
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"{folder / 'run.log'}: cannot read ({error.strerror})") from None
    check_log(text)
    spectrum = find_plot(read_raw(folder / "noise.raw"), "Noise Spectral Density Curves")
    freq = spectrum["frequency"].real
    density = spectrum["onoise_spectrum"].real
    if np.any(density <= 0):
        raise RecordError(f"{folder / 'noise.raw'}: onoise_spectrum is not positive")
    return freq, density


def model_path(run, corner):
    return Path(run) / "spec" / "model" / corner / "model.json"


def noise_folder(run, corner):
    return Path(run) / "spec" / "noise" / corner


# signals

def time_grid(duration, step=STEP_S):
    return np.arange(int(round(duration / step))) * step


def drift(t):
    """Raised-cosine ramp of DRIFT_V over DRIFT_S, from rest."""
    phase = np.clip((t - DRIFT_START_S) / DRIFT_S, 0.0, 1.0)
    return DRIFT_V / 2 * (1 - np.cos(math.pi * phase))


def spikes(t, amplitude, centres=SPIKE_CENTRES_S, sigma=SPIKE_SIGMA_S):
    """Biphasic spikes, the first derivative of a Gaussian, with peaks of +-amplitude."""
    train = np.zeros_like(t)
    for centre in centres:
        x = (t - centre) / sigma
        train += amplitude * x * np.exp(0.5 - 0.5 * x ** 2)
    return train


def shaped_noise(density, count, step, rng):
    """count samples of Gaussian noise whose one-sided density is density(f) in V/rtHz.

    White noise of unit variance has a one-sided density of 2 step V^2/Hz, so each bin is
    scaled by density / sqrt(2 step). The DC bin is left empty.
    """
    white = rng.standard_normal(count)
    freq = np.fft.rfftfreq(count, step)
    gain = np.zeros_like(freq)
    gain[1:] = np.asarray(density(freq[1:]), dtype=float) / math.sqrt(2 * step)
    if not np.all(np.isfinite(gain)) or np.any(gain[1:] < 0):
        raise RecordError("noise density is not finite and non-negative")
    return np.fft.irfft(np.fft.rfft(white) * gain, count)


def step_train(t, steps=TRAIN_STEPS):
    """Electrode offset stepping between 0 and TRAIN_STEP_V at TRAIN_HZ from t = 0, up first."""
    offset = np.zeros_like(t)
    for index in range(steps):
        sign = 1 if index % 2 == 0 else -1
        offset += sign * TRAIN_STEP_V * np.clip((t - index / TRAIN_HZ) / TRAIN_EDGE_S, 0.0, 1.0)
    return offset


def fast_pulses(t, steps=TRAIN_STEPS):
    """fast high for TRAIN_FAST_S from each step of the train."""
    starts = np.arange(steps) / TRAIN_HZ
    return np.any((t[:, None] >= starts) & (t[:, None] < starts + TRAIN_FAST_S), axis=1)


# measurements

def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("time and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("record holds a value that is not finite")
    return t, v


def harmonic_amplitudes(t, v, f_tone, start, periods, harmonics=HARMONICS, order=DRIFT_ORDER):
    """Amplitudes of the tone and its harmonics 2 to harmonics over whole periods from start.

    Each harmonic's sine and cosine are fitted together with a polynomial in time, which
    takes up the drift under the tone.
    """
    t, v = _record(t, v)
    end = start + periods / f_tone
    if start < t[0] or end > t[-1] + (t[1] - t[0]) / 2:
        raise MeasurementError(f"window {start:g} to {end:g} s is outside the record "
                               f"({t[0]:g} to {t[-1]:g} s)")
    step = t[1] - t[0]
    window = (t >= start - step / 2) & (t < end - step / 2)
    columns = 2 * harmonics + order + 1
    if np.count_nonzero(window) < 4 * columns:
        raise MeasurementError(f"{np.count_nonzero(window)} samples in the window from {start:g} s "
                               f"are too few for {columns} terms")
    time = t[window]
    centred = (time - (start + end) / 2) / (end - start)
    basis = []
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * f_tone * time
        basis += [np.sin(angle), np.cos(angle)]
    basis += [centred ** power for power in range(order + 1)]
    fit = np.linalg.lstsq(np.column_stack(basis), v[window], rcond=None)[0]
    return np.hypot(fit[0:2 * harmonics:2], fit[1:2 * harmonics:2])


def thd_db(amplitudes):
    """Harmonics 2 and up against the fundamental, in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 2:
        raise MeasurementError("need the fundamental and at least one harmonic")
    if not amplitudes[0] > 0:
        raise MeasurementError("the fundamental is missing from the window")
    power = np.sum(amplitudes[1:] ** 2)
    if power == 0:
        raise MeasurementError("the harmonics are exactly zero")
    return float(10 * math.log10(power / amplitudes[0] ** 2))


def worst_of(labels, values, key=lambda value: value):
    """(label, value) whose key is largest."""
    values = np.asarray(values, dtype=float)
    if len(labels) != len(values) or values.size == 0:
        raise MeasurementError("labels and values differ in number or are empty")
    if np.any(np.isnan(values)):
        raise MeasurementError("a value is NaN")
    index = int(np.argmax([key(value) for value in values]))
    return labels[index], float(values[index])


def spike_windows(t, centres=SPIKE_CENTRES_S, window=SPIKE_WINDOW_S):
    """One mask for all spike windows together."""
    return np.any(spike_masks(t, centres, window), axis=0)


def spike_masks(t, centres=SPIKE_CENTRES_S, window=SPIKE_WINDOW_S):
    """One mask for each spike's window."""
    t = np.asarray(t, dtype=float)
    masks = []
    for centre in centres:
        start, end = centre + window[0], centre + window[1]
        if start < t[0] or end > t[-1]:
            raise MeasurementError(f"spike window {start:g} to {end:g} s is outside the record")
        masks.append((t >= start) & (t < end))
    return np.array(masks)


def gain_matched(nonlinear, linear, masks):
    """(linear scaled to nonlinear by least squares in each window, the scales).

    The scale takes up the gain that the offset sets at each spike, so what is left of
    nonlinear - scaled is the spike's change of shape.
    """
    nonlinear = np.asarray(nonlinear, dtype=float)
    linear = np.asarray(linear, dtype=float)
    masks = np.asarray(masks, dtype=bool)
    if nonlinear.shape != linear.shape or masks.ndim != 2 or masks.shape[1] != len(linear):
        raise MeasurementError("responses and window masks differ in length")
    if masks.shape[0] == 0 or np.any(masks.sum(axis=0) > 1):
        raise MeasurementError("windows must exist and must not overlap")
    scaled = linear.copy()
    scales = []
    for mask in masks:
        power = np.sum(linear[mask] ** 2)
        if power == 0:
            raise MeasurementError("the linear response is zero in a window")
        scale = float(np.sum(nonlinear[mask] * linear[mask]) / power)
        scaled[mask] = scale * linear[mask]
        scales.append(scale)
    return scaled, np.array(scales)


def distortion_db(nonlinear, linear, inside):
    """Rms of nonlinear - linear against the rms of linear where inside holds, in dB."""
    nonlinear = np.asarray(nonlinear, dtype=float)
    linear = np.asarray(linear, dtype=float)
    if nonlinear.shape != linear.shape or linear.shape != np.shape(inside):
        raise MeasurementError("responses and window mask differ in length")
    if not (np.all(np.isfinite(nonlinear)) and np.all(np.isfinite(linear))):
        raise MeasurementError("a response holds a value that is not finite")
    if not np.any(inside):
        raise MeasurementError("no sample lies in a spike window")
    reference = math.sqrt(np.mean(linear[inside] ** 2))
    error = math.sqrt(np.mean((nonlinear[inside] - linear[inside]) ** 2))
    if reference == 0 or error == 0:
        raise MeasurementError("the linear response or the difference is exactly zero")
    return 20 * math.log10(error / reference)


def third_octave_bands(f_low, f_high):
    """(centre, lower, upper) of each base-10 third-octave band from the one holding f_low to the
    one holding f_high.

    Centres are 1 kHz times 10^(n/10), so the nominal 5 kHz band is centred at 5012 Hz.
    """
    first = round(10 * math.log10(f_low / 1e3))
    last = round(10 * math.log10(f_high / 1e3))
    if last < first:
        raise MeasurementError(f"no third-octave band lies in {f_low:g} to {f_high:g} Hz")
    return [(1e3 * 10 ** (n / 10), 1e3 * 10 ** ((n - 0.5) / 10), 1e3 * 10 ** ((n + 0.5) / 10))
            for n in range(first, last + 1)]


def band_rms(freq, density, bands):
    return np.array([integrated_noise(freq, density, lower, upper) for _, lower, upper in bands])


def welch_density(v, step, segment=WELCH_SEGMENT):
    """(frequency, one-sided density in V/rtHz) from Welch's method, without the DC bin."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 2 * segment:
        raise MeasurementError(f"record of {len(v)} samples is shorter than two segments of {segment}")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("record holds a value that is not finite")
    freq, power = signal.welch(v, fs=1 / step, nperseg=segment)
    return freq[1:], np.sqrt(power[1:])


def band_deviations_db(record, reference):
    record = np.asarray(record, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if record.shape != reference.shape or np.any(record <= 0) or np.any(reference <= 0):
        raise MeasurementError("band rms must be positive and of one length")
    return 20 * np.log10(record / reference)


def in_band_fraction(t, out, reference_db, f_tone=TONE_HZ, amplitude=TONE_V, tol_db=IN_BAND_DB):
    """Share of the tone's whole periods from t[0] whose gain is within tol_db of reference_db."""
    _, gains = tone_gains(t, out, f_tone, amplitude, t[0])
    return float(np.mean(np.abs(gains - reference_db) <= tol_db))


# records

def thd_record(p):
    """Figures of the tone and the spikes on the drift, for one parameter set."""
    t = time_grid(DRIFT_RECORD_S)
    offset = drift(t)

    tone = TONE_V * np.sin(2 * math.pi * TONE_HZ * t)
    out, _ = model.transient(p, t, offset + tone)
    windows = []
    for start in WINDOW_STARTS_S:
        amplitudes = harmonic_amplitudes(t, out, TONE_HZ, start, WINDOW_PERIODS)
        windows.append((start, float(np.interp(start, t, offset)),
                        20 * math.log10(amplitudes[0] / TONE_V), thd_db(amplitudes)))
    worst_start, worst_thd = worst_of([window[0] for window in windows],
                                      [window[3] for window in windows])

    # the drift's own response is taken off each spike run, linear and not
    masks = spike_masks(t)
    inside = np.any(masks, axis=0)
    rest = {linear: model.transient(p, t, offset, linear=linear)[0] for linear in (False, True)}
    spike_figures = []
    for amplitude in SPIKE_V:
        responses = {}
        for linear in (False, True):
            out, _ = model.transient(p, t, offset + spikes(t, amplitude), linear=linear)
            responses[linear] = out - rest[linear]
        peak = float(np.abs(responses[True][inside]).max())
        scaled, scales = gain_matched(responses[False], responses[True], masks)
        gain_change = float(np.max(np.abs(20 * np.log10(scales))))
        spike_figures.append((amplitude, peak, distortion_db(responses[False], responses[True], inside),
                              gain_change, distortion_db(responses[False], scaled, inside)))
    return {"windows": windows, "worst_start": worst_start, "worst_thd": worst_thd,
            "spikes": spike_figures}


def noise_record(p, freq, channel_density, seed=NOISE_SEED):
    """Band rms of the model's output record and of the channel's density, for one corner."""
    rng = np.random.default_rng(seed)
    t = time_grid(NOISE_RECORD_S)
    v_in = shaped_noise(lambda f: model.input_noise(p, f), len(t), STEP_S, rng)
    out, _ = model.transient(p, t, v_in)

    record_hz, record_density = welch_density(out[t >= NOISE_SETTLE_S], STEP_S)
    bands = third_octave_bands(*BAND_HZ)
    record_bands = band_rms(record_hz, record_density, bands)
    channel_bands = band_rms(freq, channel_density, bands)
    deviations = band_deviations_db(record_bands, channel_bands)
    worst_centre, worst_db = worst_of([band[0] for band in bands], deviations, key=abs)
    return {"bands": bands, "record": record_bands, "channel": channel_bands,
            "deviations": deviations, "worst_centre": worst_centre, "worst_db": worst_db,
            "record_rms": integrated_noise(record_hz, record_density, *BAND_HZ),
            "channel_rms": integrated_noise(freq, channel_density, *BAND_HZ)}


def step_train_record(p):
    """In-band share of the tone, and share of time out is near rest, over the step train.

    The tone's gain is read from the difference of two runs with and without it, because
    out's fall after each step is too fast for the per-period fit of the level once fast is
    pulsed, and was counted as a lost tone.
    """
    # one sample past the last period, so the record holds it whole
    t = time_grid(TRAIN_STEPS / TRAIN_HZ + STEP_S)
    offset = step_train(t)
    tone = TONE_V * np.sin(2 * math.pi * TONE_HZ * t)
    reference = model.gain_db(p)
    figures = {"reference_db": reference, "fast_gain_db": model.gain_db(p, fast=True),
               "f_low_fast_hz": model.band(p, fast=True)[0]}
    for label, fast in (("normal", None), ("fast", fast_pulses(t))):
        with_tone, _ = model.transient(p, t, offset + tone, fast=fast)
        without_tone, _ = model.transient(p, t, offset, fast=fast)
        figures[label] = in_band_fraction(t, with_tone - without_tone, reference)
        figures[f"{label}_rest"] = float(np.mean(np.abs(without_tone - without_tone[0]) <= SETTLED_V))
    return figures


# printing

def run_thd(run, corner):
    figures = thd_record(load_parameters(model_path(run, corner)))
    print(f"thd {corner}: tone {TONE_V * 1e6:g} uV at {TONE_HZ:g} Hz, harmonics 2 to {HARMONICS}, "
          f"{WINDOW_PERIODS} periods a window")
    print(f"  {'start (s)':>9} {'drift (mV)':>10} {'gain (dB)':>9} {'thd (dB)':>9}")
    for start, offset, gain, thd in figures["windows"]:
        print(f"  {start:9.2f} {offset * 1e3:10.1f} {gain:9.3f} {thd:9.1f}")
    print(f"  worst thd {figures['worst_thd']:.1f} dB in the window from {figures['worst_start']:.2f} s")
    print(f"  {'spike (uV)':>10} {'out peak (mV)':>13} {'difference (dB)':>15} "
          f"{'gain (dB)':>9} {'shape (dB)':>10}")
    for amplitude, peak, distortion, gain_change, shape in figures["spikes"]:
        print(f"  {amplitude * 1e6:10.0f} {peak * 1e3:13.2f} {distortion:15.1f} {gain_change:9.4f} "
              f"{shape:10.1f}")
    return True


def run_noise(run, corner):
    p = load_parameters(model_path(run, corner))
    figures = noise_record(p, *channel_output_noise(noise_folder(run, corner)))
    passed = abs(figures["worst_db"]) <= BAND_LIMIT_DB
    print(f"noise {corner}: {NOISE_RECORD_S:g} s record at {STEP_S * 1e6:g} us, seed {NOISE_SEED}, "
          f"out against the noise bench's onoise_spectrum")
    print(f"  {'band (Hz)':>9} {'record (uV)':>11} {'channel (uV)':>12} {'dev (dB)':>8}")
    for band, record, channel, deviation in zip(figures["bands"], figures["record"],
                                                figures["channel"], figures["deviations"]):
        print(f"  {band[0]:9.0f} {record * 1e6:11.3f} {channel * 1e6:12.3f} {deviation:8.2f}")
    print(f"  largest deviation {figures['worst_db']:+.2f} dB at {figures['worst_centre']:.0f} Hz "
          f"(limit {BAND_LIMIT_DB:g} dB), {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz: "
          f"record {figures['record_rms'] * 1e6:.2f} uVrms, channel {figures['channel_rms'] * 1e6:.2f} uVrms "
          f"at out: {'pass' if passed else 'FAIL'}")
    return passed


def run_step_train(run, corner):
    figures = step_train_record(load_parameters(model_path(run, corner)))
    period_ms = 1e3 / TRAIN_HZ
    print(f"step-train {corner}: {TRAIN_STEPS} steps of {TRAIN_STEP_V * 1e3:g} mV between 0 and "
          f"{TRAIN_STEP_V * 1e3:g} mV every {period_ms:g} ms, tone {TONE_V * 1e6:g} uV at "
          f"{TONE_HZ:g} Hz, against the ac gain of {figures['reference_db']:.3f} dB")
    for label, pulses in (("normal", "without fast"), ("fast", f"fast high {TRAIN_FAST_S * 1e3:g} ms a step")):
        print(f"  {pulses:>22}: tone {figures[label] * 100:6.2f} % in band (within {IN_BAND_DB:g} dB), "
              f"out {figures[label + '_rest'] * 100:6.2f} % within {SETTLED_V * 1e3:g} mV of rest")
    print(f"  ac gain with fast high {figures['fast_gain_db']:.3f} dB, lower corner "
          f"{figures['f_low_fast_hz']:.0f} Hz")
    return True


RECORDS = {"thd": run_thd, "noise": run_noise, "step-train": run_step_train}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nerveband.records",
        description="The model's long records. Exits with 1 when any corner fails or cannot run.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("run", help="--out folder of signoff sim with the model bench "
                                    "(and the noise bench for noise) at these corners")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    arguments = parser.parse_args(argv)

    failed = []
    for corner in arguments.corner.split(","):
        try:
            passed = RECORDS[arguments.record](arguments.run, corner)
        except (RecordError, MeasurementError, model.ModelError, RawFileError,
                SimulationError) as error:
            print(f"{arguments.record} {corner}: {error}", file=sys.stderr)
            passed = False
        if not passed:
            failed.append(corner)
    if failed:
        print(f"{arguments.record}: FAIL at {', '.join(failed)}")
        return 1
    print(f"{arguments.record}: pass at {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
