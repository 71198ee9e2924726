import math

import numpy as np
import pytest

from nerveband import model
from nerveband.model_bench import fit_divider
from nerveband.rawfile import Plot

KT_27C = 1.380649e-23 * 300.15


def round_numbers(**changes):
    """A channel with an ideal dda, 1/beta of 10, f_p 5 kHz, gm_s 1 nS and c_s 50 pF."""
    values = dict(
        inv_beta=10.0, f_p=5e3,
        a0=1e9, f_p1=1.0, f_p2=1e12, pair_ratio=1.0, pair_poly=(0.0, 1.0),
        swing_low=-1.0, swing_high=1.0, c_nn_out=0.0, c_nn=0.0,
        gm_s=1e-9, f_gm=1e12, i_source=1e-6, i_sink=1e-6, v_rest=0.0, c_s=50e-12, g_nn=0.0,
        temp_c=27.0, noise_hz=(1.0, 1e6), dda_noise=(100e-9, 100e-9),
        divider_noise=(1e-15, 1e-15), servo_noise=(1e-30, 1e-30))
    values.update(changes)
    return model.Parameters.from_dict(values)


def test_corners_of_round_numbers():
    p = round_numbers()
    f_low = 1e-9 * 10 / (2 * math.pi * 50e-12)          # 31.83 Hz
    f_high = 5e3 * 10 / math.sqrt(10 ** 2 - 2)           # 5050.8 Hz
    assert model.f_low_ideal(p) == pytest.approx(f_low, rel=1e-9)
    assert model.f_high_ideal(p) == pytest.approx(f_high, rel=1e-9)
    measured_low, measured_high = model.band(p)
    assert measured_low == pytest.approx(f_low, rel=5e-3)
    assert measured_high == pytest.approx(f_high, rel=5e-3)


def test_midband_gain_is_one_over_beta_times_pair_ratio():
    # 400 Hz lies a decade from both corners, which take under 0.1 dB there
    assert model.gain_db(round_numbers(), 400.0) == pytest.approx(20.0, abs=0.1)
    assert model.gain_db(round_numbers(pair_ratio=2.0), 400.0) == pytest.approx(20 + 6.02, abs=0.1)


def test_gain_error_of_finite_loop_gain():
    # t = a0 beta = 100 well below both corners of beta
    p = round_numbers(a0=1e3, f_p1=1e9)
    assert model.gain_error(p, 10.0) == pytest.approx(1 / 101, rel=1e-2)


def test_phase_margin_of_two_poles():
    # |a| = 1 where f^2 (1 + f^2/1e12) = 1e12, f = 786 kHz
    p = round_numbers(a0=1e6, f_p1=1.0, f_p2=1e6)
    f_unity = math.sqrt(1e12 * (math.sqrt(5) - 1) / 2)
    expected = 180 - 90 - math.degrees(math.atan(f_unity / 1e6))
    assert model.phase_margin_deg(p) == pytest.approx(expected, abs=0.1)


def test_noise_shares():
    f = 1e3
    p = round_numbers(servo_noise=(1e-15, 1e-15))
    electrode_real = 10e6 / (1 + (2 * math.pi * f * 10e6 * 1e-9) ** 2)
    electrodes = math.sqrt(2 * 4 * KT_27C * electrode_real)
    servo = 1e-15 / (2 * math.pi * f * 50e-12)
    shares = model.noise_shares(p, f)
    assert shares["electrodes"] == pytest.approx(electrodes, rel=1e-6)
    assert shares["dda"] == pytest.approx(100e-9, rel=1e-6)
    assert shares["servo"] == pytest.approx(servo, rel=1e-6)
    assert model.input_noise(p, f) == pytest.approx(
        math.sqrt(electrodes ** 2 + 100e-9 ** 2 + servo ** 2), rel=1e-6)

    # the feedback pair's noise is referred to the input through the pair ratio
    assert model.noise_shares(round_numbers(pair_ratio=2.0), f)["dda"] == pytest.approx(50e-9, rel=1e-6)


def settle_run(p, step):
    time = np.arange(0, 30e-3, 5e-6)
    v_in = step * (time >= 1e-3)
    out, nn = model.transient(p, time, v_in)
    return time, out, nn


def test_linear_settling_after_a_step():
    # out jumps to 10 x 5 mV and decays with c_s/(gm_s 1/beta) = 5 ms
    time, out, _ = settle_run(round_numbers(), 5e-3)
    at = np.searchsorted(time, 11e-3)
    assert out[at] == pytest.approx(0.05 * math.exp(-2), rel=2e-2)
    assert abs(out[np.searchsorted(time, 0.9e-3)]) < 1e-9


def test_slew_of_a_large_step():
    # 50 mV puts out 0.5 V from rest, far past gm_s's range, so nn falls at i_sink/c_s = 2 V/s
    p = round_numbers(i_source=100e-12, i_sink=100e-12)
    time, out, nn = settle_run(p, 50e-3)
    start, end = np.searchsorted(time, [2e-3, 6e-3])
    assert (nn[end] - nn[start]) / (time[end] - time[start]) == pytest.approx(-2.0, rel=1e-2)

    # the opposite sign is held by i_source
    p = round_numbers(i_source=50e-12, i_sink=100e-12)
    time, out, nn = settle_run(p, -50e-3)
    assert (nn[end] - nn[start]) / (time[end] - time[start]) == pytest.approx(1.0, rel=1e-2)


def test_swing_clips_out():
    _, out, _ = settle_run(round_numbers(swing_high=0.3), 50e-3)
    assert out.max() == pytest.approx(0.3)
    _, out, _ = settle_run(round_numbers(swing_low=-0.2), -50e-3)
    assert out.min() == pytest.approx(-0.2)


def test_missing_parameter_fails():
    values = round_numbers().to_dict()
    del values["c_s"]
    with pytest.raises(model.ModelError, match="c_s"):
        model.Parameters.from_dict(values)


@pytest.mark.parametrize("name, value", [("c_s", -50e-12), ("gm_s", float("nan")),
                                          ("inv_beta", 1.2), ("swing_low", 0.1)])
def test_garbled_parameter_fails(name, value):
    values = round_numbers().to_dict()
    values[name] = value
    with pytest.raises(model.ModelError):
        model.Parameters.from_dict(values)


def test_unknown_parameter_fails():
    values = round_numbers().to_dict()
    values["c_2"] = 16.8e-12
    with pytest.raises(model.ModelError, match="c_2"):
        model.Parameters.from_dict(values)


def test_divider_fit_of_an_ideal_divider():
    # r1 100 kohm, r2 1.9 Mohm, c2 16.8 pF
    freq = np.logspace(1, 7, 241)
    z2 = 1.9e6 / (1 + 2j * math.pi * freq * 1.9e6 * 16.8e-12)
    tap = 100e3 / (100e3 + z2)
    sweep = Plot("divider", "AC Analysis", True, ["frequency", "v(tap)", "v(out)", "v(vcm)"],
                 {"frequency": freq.astype(complex), "v(tap)": tap, "v(out)": np.ones_like(tap),
                  "v(vcm)": np.zeros_like(tap)})
    noise_hz = np.logspace(1, 5, 81)
    spectrum = Plot("divider", "Noise Spectral Density Curves", False, ["frequency", "onoise_spectrum"],
                    {"frequency": noise_hz, "onoise_spectrum": np.full_like(noise_hz, 40e-9)})
    values, _, _, _ = fit_divider([sweep, spectrum])
    assert values["inv_beta"] == pytest.approx(20.0, rel=1e-6)
    assert values["f_p"] == pytest.approx(1 / (2 * math.pi * 1.9e6 * 16.8e-12), rel=1e-6)


def test_channel_deck_on_the_tile(monkeypatch, tmp_path):
    from nerveband import model_bench
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "channel_nodesets.spice").write_text(
        ".nodeset v(xch.vbp)=1 v(xch.xdda.o1)=0.66\n.nodeset v(xch.xdda.x1.tail_a)={vdd/2+0.69}\n")
    monkeypatch.chdir(tmp_path)
    deck = ("channel ac\n.include bench/supplies.spice\n.include netlist/channel.spice\n"
            "xch vdd vss iref vcm inp inn out channel\n.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}\n"
            ".include bench/channel_nodesets.spice\n.end\n")
    assert model_bench.on_tile(deck) == (
        "channel ac\n.include bench/supplies.spice\n"
        "xch vdd vss iref vcm inp inn out channel\n.nodeset v(out)={vdd/2} v(xch.nn)={vdd/2}\n"
        ".nodeset v(xch.vbp)=1 v(xch.xdda_o1)=0.66\n.nodeset v(xch.xdda_x1_tail_a)={vdd/2+0.69}\n.end\n")
