import json
import math
from dataclasses import fields

import numpy as np
import pytest

from nerveband import model, records
from nerveband.measure import MeasurementError
from nerveband.rawfile import RawFileError
from nerveband.spicelog import SimulationError

STEP = records.STEP_S


# harmonics on a drift

def tone(t, levels_db, f=1e3, amplitude=1e-3):
    v = amplitude * np.sin(2 * math.pi * f * t)
    for harmonic, level in levels_db.items():
        v += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * harmonic * f * t + 0.3 * harmonic)
    return v


@pytest.mark.parametrize("levels_db", [{2: -40, 3: -60}, {5: -40, 4: -60}])
def test_harmonics_under_a_drift(levels_db):
    t = records.time_grid(0.05)
    drift = 0.02 + 0.5 * t - 3 * t ** 2
    amplitudes = records.harmonic_amplitudes(t, tone(t, levels_db) + drift, 1e3, 0.01, 20)

    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-6)
    for harmonic in range(2, 6):
        level = 20 * math.log10(amplitudes[harmonic - 1] / amplitudes[0])
        if harmonic in levels_db:
            assert level == pytest.approx(levels_db[harmonic], abs=0.01)
        else:
            assert level < -120
    assert records.thd_db(amplitudes) == pytest.approx(10 * math.log10(1e-4 + 1e-6), abs=0.01)


def test_harmonic_window_outside_record_fails():
    t = records.time_grid(0.05)
    with pytest.raises(MeasurementError, match="outside the record"):
        records.harmonic_amplitudes(t, tone(t, {}), 1e3, 0.04, 20)


def test_harmonic_record_with_nan_fails():
    t = records.time_grid(0.05)
    v = tone(t, {})
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        records.harmonic_amplitudes(t, v, 1e3, 0.01, 20)


def test_thd_without_fundamental_fails():
    with pytest.raises(MeasurementError, match="fundamental"):
        records.thd_db([0.0, 1e-6, 1e-7])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_window_in_either_order(reverse):
    windows = [(0.3, -106.0), (1.1, -95.0), (2.5, -121.0)]
    if reverse:
        windows.reverse()
    labels, values = zip(*windows)
    assert records.worst_of(labels, values) == (1.1, -95.0)


@pytest.mark.parametrize("deviations, expected", [
    ([0.4, -0.9, 0.6], (200, -0.9)),
    ([0.6, -0.9, 0.4], (200, -0.9)),
    ([0.9, -0.4, 0.2], (100, 0.9)),
    ([0.2, -0.4, 0.9], (300, 0.9)),
])
def test_largest_band_deviation_keeps_its_sign(deviations, expected):
    assert records.worst_of([100, 200, 300], deviations, key=abs) == expected


def test_worst_of_nan_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        records.worst_of([1, 2], [-90.0, np.nan])


# spikes

def test_spikes_peak_at_their_amplitude():
    t = records.time_grid(records.DRIFT_RECORD_S)
    train = records.spikes(t, 200e-6)
    assert train.max() == pytest.approx(200e-6, rel=1e-3)
    assert train.min() == pytest.approx(-200e-6, rel=1e-3)
    first = t < records.SPIKE_CENTRES_S[0]
    assert t[first][np.argmin(train[first])] == pytest.approx(
        records.SPIKE_CENTRES_S[0] - records.SPIKE_SIGMA_S, abs=STEP)


def test_distortion_counts_only_the_spike_windows():
    t = records.time_grid(records.DRIFT_RECORD_S)
    linear = records.spikes(t, 1e-3)
    inside = records.spike_windows(t)
    nonlinear = 1.01 * linear
    nonlinear[~inside] += 1.0
    assert records.distortion_db(nonlinear, linear, inside) == pytest.approx(-40.0, abs=1e-6)


def test_spike_window_outside_record_fails():
    t = records.time_grid(1.0)
    with pytest.raises(MeasurementError, match="outside the record"):
        records.spike_windows(t)


def test_distortion_without_response_fails():
    t = records.time_grid(records.DRIFT_RECORD_S)
    inside = records.spike_windows(t)
    with pytest.raises(MeasurementError, match="zero"):
        records.distortion_db(records.spikes(t, 1e-3), np.zeros_like(t), inside)


# noise

def test_third_octave_bands_from_100_hz_to_5_khz():
    bands = records.third_octave_bands(100, 5e3)
    assert len(bands) == 18
    assert bands[0][0] == pytest.approx(100)
    assert bands[-1][0] == pytest.approx(5011.87, rel=1e-5)
    for (_, lower, upper), (_, next_lower, _) in zip(bands, bands[1:]):
        assert upper / lower == pytest.approx(10 ** 0.1)
        assert next_lower == pytest.approx(upper)


def test_welch_density_of_a_white_record():
    rng = np.random.default_rng(7)
    sigma = 2e-6
    freq, density = records.welch_density(sigma * rng.standard_normal(2 ** 20), STEP)
    used = (freq > 1e3) & (freq < 50e3)
    assert np.mean(density[used] ** 2) == pytest.approx(2 * STEP * sigma ** 2, rel=0.02)


def test_shaped_noise_in_every_band():
    # the density steps up fourfold inside the 1 kHz band
    def density(f):
        return np.where(f < 1e3, 100e-9, 400e-9)

    record = records.shaped_noise(density, 2 ** 22, STEP, np.random.default_rng(11))
    bands = records.third_octave_bands(100, 5e3)
    measured = records.band_rms(*records.welch_density(record, STEP), bands)
    expected = [math.sqrt(max(0.0, min(upper, 1e3) - lower) * 1e-14 +
                          max(0.0, upper - max(lower, 1e3)) * 16e-14) for _, lower, upper in bands]
    assert np.all(np.abs(records.band_deviations_db(measured, expected)) < 0.4)


def test_band_deviation_in_db():
    assert records.band_deviations_db([2.0, 1.0], [1.0, 2.0]) == pytest.approx([6.0206, -6.0206])
    with pytest.raises(MeasurementError):
        records.band_deviations_db([1.0, 0.0], [1.0, 1.0])


# run folders

RAW = """Title: noise record test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\t{name}\tvoltage
Values:
 0\t10
\t2e-6
 1\t1000
\t1e-6
 2\t100000
\t1e-7
"""


def noise_run(folder, name="onoise_spectrum", log="Note: Simulation executed from .control section\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    (folder / "noise.raw").write_text(RAW.format(name=name))
    return folder


def test_channel_noise_is_read(tmp_path):
    freq, density = records.channel_output_noise(noise_run(tmp_path / "tt"))
    assert list(freq) == [10, 1000, 100000]
    assert list(density) == [2e-6, 1e-6, 1e-7]


def test_channel_noise_without_onoise_fails(tmp_path):
    with pytest.raises(RawFileError, match="onoise_spectrum"):
        records.channel_output_noise(noise_run(tmp_path / "tt", name="inoise_spectrum"))


def test_channel_noise_with_failed_log_fails(tmp_path):
    with pytest.raises(SimulationError):
        records.channel_output_noise(noise_run(tmp_path / "tt", log="Error: no such vector onoise\n"))


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="run.log"):
        records.channel_output_noise(tmp_path / "tt")


def test_missing_model_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.load_parameters(tmp_path / "model.json")


@pytest.mark.parametrize("text, message", [
    ('{"inv_beta": 20.0,', "not a JSON file"),
    ('[1, 2]', "no parameter set"),
    ('{"inv_beta": 20.0}', "lacks"),
])
def test_garbled_model_fails(tmp_path, text, message):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.load_parameters(path)


@pytest.mark.parametrize("record", ["thd", "noise", "step-train"])
def test_command_fails_on_a_missing_run(tmp_path, capsys, record):
    assert records.main([record, str(tmp_path), "--corner", "tt,slow"]) == 1
    captured = capsys.readouterr()
    assert "FAIL at tt, slow" in captured.out
    assert "model.json" in captured.err


def test_command_fails_on_a_garbled_model(tmp_path, capsys):
    path = records.model_path(tmp_path, "tt")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({field.name: "twenty" for field in fields(model.Parameters)}))
    assert records.main(["thd", str(tmp_path), "--corner", "tt"]) == 1
    assert "model.json" in capsys.readouterr().err


def test_gain_matched_takes_one_scale_per_window():
    t = records.time_grid(3.0)
    masks = records.spike_masks(t)
    linear = records.spikes(t, 1e-3)
    scales = np.where(masks[0], 2.0, np.where(masks[1], 0.5, 1.0))
    scaled, found = records.gain_matched(scales * linear, linear, masks)
    assert found[0] == pytest.approx(2.0)
    assert found[1] == pytest.approx(0.5)
    assert found[2:] == pytest.approx(1.0)
    assert np.allclose(scaled, scales * linear)

    # the same windows the other way round
    scaled, found = records.gain_matched(linear, scales * linear, masks)
    assert found[0] == pytest.approx(0.5)
    assert found[1] == pytest.approx(2.0)


def test_gain_matched_leaves_the_change_of_shape():
    t = records.time_grid(3.0)
    masks = records.spike_masks(t)
    linear = records.spikes(t, 1e-3)
    # a square term is orthogonal to the odd spike, so it is all left over
    square = 0.01 * linear ** 2 / 1e-3
    scaled, found = records.gain_matched(1.01 * linear + square, linear, masks)
    assert found == pytest.approx(1.01, rel=1e-6)
    assert np.allclose(1.01 * linear + square - scaled, square, atol=1e-12)


def test_gain_matched_fails_on_an_empty_window():
    t = records.time_grid(3.0)
    masks = records.spike_masks(t)
    with pytest.raises(MeasurementError, match="zero"):
        records.gain_matched(np.ones_like(t), np.zeros_like(t), masks)
    with pytest.raises(MeasurementError, match="length"):
        records.gain_matched(np.ones(10), np.ones(10), masks)


# step train

def test_step_train_between_0_and_50_mv():
    t = records.time_grid(0.2)
    offset = records.step_train(t, steps=4)
    at = np.searchsorted(t, [0.0, 5e-6, 0.025, 0.075, 0.125, 0.175, 0.1999])
    assert offset[at] == pytest.approx([0.0, 0.025, 0.05, 0.0, 0.05, 0.0, 0.0])


def test_fast_pulses_follow_each_step():
    t = records.time_grid(0.2)
    fast = records.fast_pulses(t, steps=4)
    high = [0.0, 1.995e-3, 0.05, 0.151]
    low = [2e-3, 0.049, 0.0521, 0.199]
    assert fast[np.searchsorted(t, high)].all()
    assert not fast[np.searchsorted(t, low)].any()
    assert np.count_nonzero(fast) == 4 * 400


def tone_with_losses(t, lost_periods, gain_db=20.0, loss_db=-6.0):
    """A 1 kHz tone of TONE_V at gain_db, loss_db off it in the given periods."""
    gains = np.full(int(round(t[-1] * 1e3)), gain_db)
    gains[lost_periods] += loss_db
    amplitude = records.TONE_V * 10 ** (gains[np.minimum((t * 1e3).astype(int), len(gains) - 1)] / 20)
    return amplitude * np.sin(2 * math.pi * 1e3 * t)


def test_in_band_fraction_of_known_losses():
    t = records.time_grid(0.2 + STEP)
    slow = tone_with_losses(t, [0, 1, 2, 100, 101, 102])
    fast = tone_with_losses(t, [0, 100])
    assert records.in_band_fraction(t, slow, 20.0) == pytest.approx(194 / 200)
    assert records.in_band_fraction(t, fast, 20.0) == pytest.approx(198 / 200)


@pytest.mark.parametrize("loss_db, inside", [(-0.9, True), (-1.1, False), (0.9, True), (1.1, False)])
def test_in_band_fraction_at_the_edge(loss_db, inside):
    t = records.time_grid(0.01 + STEP)
    v = tone_with_losses(t, [3], loss_db=loss_db)
    assert records.in_band_fraction(t, v, 20.0) == pytest.approx(1.0 if inside else 0.9)


def test_in_band_fraction_of_a_garbled_record_fails():
    t = records.time_grid(0.01 + STEP)
    v = tone_with_losses(t, [])
    v[300] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        records.in_band_fraction(t, v, 20.0)
    v[300] = 0.0
    with pytest.raises(MeasurementError, match="periods"):
        records.in_band_fraction(t[:400], v[:400], 20.0)


def clipping_channel(**changes):
    """1/beta of 10 with out clipped at 0.3 V, so each 50 mV step holds out at the rail until the
    servo has slewed nn back."""
    values = dict(
        inv_beta=10.0, f_p=5e3, a0=1e9, f_p1=1.0, f_p2=1e12, pair_ratio=1.0, pair_poly=(0.0, 1.0),
        swing_low=-0.3, swing_high=0.3, c_nn_out=0.0, c_nn=0.0,
        gm_s=1e-9, f_gm=1e12, i_source=100e-12, i_sink=100e-12, v_rest=0.0, c_s=50e-12, g_nn=0.0,
        gm_s_fast=1e-9, f_gm_fast=1e12, i_source_fast=100e-12, i_sink_fast=100e-12,
        temp_c=27.0, noise_hz=(1.0, 1e6), dda_noise=(100e-9, 100e-9),
        divider_noise=(1e-15, 1e-15), servo_noise=(1e-30, 1e-30))
    values.update(changes)
    return model.Parameters.from_dict(values)


def test_faster_settling_keeps_more_of_the_train_in_band():
    # nn must move 20 mV before out leaves the rail: 10 ms at 2 V/s, or 2 ms at 8 V/s and 2 ms more
    same = records.step_train_record(clipping_channel())
    assert same["fast"] == same["normal"]
    faster = records.step_train_record(clipping_channel(gm_s_fast=4e-9, i_source_fast=400e-12,
                                                        i_sink_fast=400e-12))
    assert faster["normal"] == same["normal"]
    assert faster["fast"] > faster["normal"] + 0.1
    assert same["fast_rest"] == same["normal_rest"]
    assert faster["fast_rest"] > faster["normal_rest"] + 0.1
