import math

import numpy as np
import pytest

from nerveband import model
from nerveband import model_bench
from nerveband.model_bench import fit_divider, fit_servo
from nerveband.measure import MeasurementError
from nerveband.rawfile import Plot

KT_27C = 1.380649e-23 * 300.15


def round_numbers(**changes):
    """A channel with an ideal dda, 1/beta of 10, f_p 5 kHz, gm_s 1 nS and c_s 50 pF, fast the same."""
    values = dict(
        inv_beta=10.0, f_p=5e3,
        a0=1e9, f_p1=1.0, f_p2=1e12, pair_ratio=1.0, pair_poly=(0.0, 1.0),
        swing_low=-1.0, swing_high=1.0, c_nn_out=0.0, c_nn=0.0,
        gm_s=1e-9, f_gm=1e12, i_source=1e-6, i_sink=1e-6, v_rest=0.0, c_s=50e-12, g_nn=0.0,
        gm_s_fast=1e-9, f_gm_fast=1e12, i_source_fast=1e-6, i_sink_fast=1e-6,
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


# fast settle

def fast_run(p, step, fast):
    time = np.arange(0, 12e-3, 5e-6)
    v_in = step * (time >= 1e-3)
    out, nn = model.transient(p, time, v_in, fast=fast(time) if fast else None)
    return time, out, nn


def fast_from(start, stop):
    return lambda time: (time >= start) & (time < stop)


@pytest.mark.parametrize("linear", [False, True])
def test_fast_with_the_normal_servo_changes_nothing(linear):
    p = round_numbers(i_source=80e-12, i_sink=120e-12, i_source_fast=80e-12, i_sink_fast=120e-12)
    time = np.arange(0, 12e-3, 5e-6)
    v_in = 50e-3 * (time >= 1e-3)
    normal, _ = model.transient(p, time, v_in, linear=linear)
    fast, _ = model.transient(p, time, v_in, linear=linear, fast=fast_from(1e-3, 3e-3))
    assert np.array_equal(normal, fast)


def test_linear_settling_with_fast_high():
    # gm_s four times as large settles with 5 ms / 4
    p = round_numbers(gm_s_fast=4e-9)
    time, out, _ = fast_run(p, 5e-3, fast_from(0.0, 1.0))
    at = np.searchsorted(time, 1e-3 + 2 * 1.25e-3)
    assert out[at] == pytest.approx(0.05 * math.exp(-2), rel=2e-2)


@pytest.mark.parametrize("step, normal, fast", [(50e-3, -0.4, -1.6), (-50e-3, 0.3, 2.4)])
def test_slew_follows_the_fast_pin(step, normal, fast):
    # i_sink 20 pA and 80 pA fast, i_source 15 pA and 120 pA fast, into 50 pF; fast from 1 to 4 ms
    p = round_numbers(i_sink=20e-12, i_source=15e-12, i_sink_fast=80e-12, i_source_fast=120e-12)
    time, _, nn = fast_run(p, step, fast_from(1e-3, 4e-3))

    def slope(start, end):
        first, last = np.searchsorted(time, [start, end])
        return (nn[last] - nn[first]) / (time[last] - time[first])

    assert slope(2e-3, 4e-3) == pytest.approx(fast, rel=1e-2)
    assert slope(5e-3, 9e-3) == pytest.approx(normal, rel=1e-2)


def test_fast_as_a_function_or_an_array():
    p = round_numbers(gm_s_fast=4e-9)
    time = np.arange(0, 12e-3, 5e-6)
    v_in = 5e-3 * (time >= 1e-3)
    by_function, _ = model.transient(p, time, v_in, fast=fast_from(1e-3, 3e-3))
    by_array, _ = model.transient(p, time, v_in, fast=((time >= 1e-3) & (time < 3e-3)).astype(int))
    assert np.array_equal(by_function, by_array)


@pytest.mark.parametrize("fast, message", [(np.ones(10), "states"), (2, "states"),
                                           (lambda time: 3.3 * (time > 1e-3), "low or high"),
                                           (lambda time: np.full_like(time, np.nan), "low or high")])
def test_garbled_fast_states_fail(fast, message):
    time = np.arange(0, 5e-3, 5e-6)
    with pytest.raises(model.ModelError, match=message):
        model.transient(round_numbers(), time, np.zeros_like(time), fast=fast)


def test_lower_corner_with_fast_high():
    # the upper corner at 500 kHz stays clear of the lower one
    p = round_numbers(gm_s_fast=3e-9, f_p=500e3)
    f_low = 3e-9 * 10 / (2 * math.pi * 50e-12)
    assert model.band(p, fast=True)[0] == pytest.approx(f_low, rel=5e-3)
    assert model.band(p)[0] == pytest.approx(f_low / 3, rel=5e-3)


@pytest.mark.parametrize("name", ["gm_s_fast", "f_gm_fast", "i_source_fast", "i_sink_fast"])
def test_missing_fast_parameter_fails(name):
    values = round_numbers().to_dict()
    del values[name]
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_dict(values)


def test_negative_fast_parameter_fails():
    values = round_numbers().to_dict()
    values["i_sink_fast"] = -1e-9
    with pytest.raises(model.ModelError, match="i_sink_fast"):
        model.Parameters.from_dict(values)


# the servo's fit, both passes

def servo_passes(gm, f_gm, i_source, i_sink):
    """DC halves and a gm sweep of a tanh servo with one pole, as the servo deck writes them."""
    def current(v):
        limit = np.where(v > 0, i_sink, i_source)
        return -limit * np.tanh(gm * v / limit)

    halves = []
    for sweep in (np.arange(0, 1.401, 1e-3), -np.arange(0, 1.451, 1e-3)):
        halves.append(Plot("servo", "DC transfer characteristic", False,
                           ["v-sweep", "i(vhold)", "v(out)", "v(vcm)"],
                           {"v-sweep": sweep, "i(vhold)": current(sweep), "v(out)": 1.65 + sweep,
                            "v(vcm)": np.full_like(sweep, 1.65)}))
    freq = np.logspace(1, 5, 41)
    gm_run = Plot("servo", "AC Analysis", True, ["frequency", "i(vhold)", "v(out)", "v(vcm)"],
                  {"frequency": freq.astype(complex), "i(vhold)": -gm / (1 + 1j * freq / f_gm),
                   "v(out)": np.ones_like(freq, dtype=complex), "v(vcm)": np.zeros_like(freq, dtype=complex)})
    return halves, gm_run


def test_servo_fit_keeps_the_passes_apart():
    halves, gm_run = servo_passes(1.3e-9, 8e3, 128e-12, 140e-12)
    fast_halves, fast_gm_run = servo_passes(8.6e-9, 80e3, 1.9e-9, 2.1e-9)
    freq = np.logspace(1, 5, 41)
    admittance = Plot("servo", "AC Analysis", True, ["frequency", "i(vhold)"],
                      {"frequency": freq.astype(complex),
                       "i(vhold)": -(0.5e-12 + 2j * math.pi * freq * 45e-12)})
    noise_hz = np.logspace(1, 5, 81)
    spectrum = Plot("servo", "Noise Spectral Density Curves", False, ["frequency", "onoise_spectrum"],
                    {"frequency": noise_hz, "onoise_spectrum": np.full_like(noise_hz, 1e-15)})
    values, _, _, figures = fit_servo(halves + [admittance, gm_run, spectrum] + fast_halves + [fast_gm_run])

    assert values["gm_s"] == pytest.approx(1.3e-9, rel=1e-3)
    assert values["gm_s_fast"] == pytest.approx(8.6e-9, rel=1e-3)
    assert values["f_gm"] == pytest.approx(8e3, rel=1e-6)
    assert values["f_gm_fast"] == pytest.approx(80e3, rel=1e-6)
    assert values["i_source"] == pytest.approx(128e-12, rel=1e-3)
    assert values["i_sink"] == pytest.approx(140e-12, rel=1e-3)
    assert values["i_source_fast"] == pytest.approx(1.9e-9, rel=1e-3)
    assert values["i_sink_fast"] == pytest.approx(2.1e-9, rel=1e-3)
    assert values["c_s"] == pytest.approx(45e-12, rel=1e-6)
    assert figures["slew_fast_v_per_s"] == pytest.approx(1.9e-9 / 45e-12, rel=1e-3)


def test_servo_fit_without_the_fast_pass_fails():
    halves, gm_run = servo_passes(1.3e-9, 8e3, 128e-12, 140e-12)
    freq = np.logspace(1, 5, 41)
    admittance = Plot("servo", "AC Analysis", True, ["frequency", "i(vhold)"],
                      {"frequency": freq.astype(complex), "i(vhold)": -2j * math.pi * freq * 45e-12})
    with pytest.raises(model_bench.BenchError, match="DC transfer"):
        fit_servo(halves + [admittance, gm_run])


# settling with fast

def exponential_run(tau, start=1e-3, level=0.2, jump=1.0):
    time = np.arange(0, 9e-3, 5e-6)
    out = level + jump * np.exp(-(time - start) / tau) * (time >= start)
    return time, out


@pytest.mark.parametrize("reverse", [False, True])
def test_fast_settle_time_is_the_worst_run(reverse):
    # 1 V decaying to 10 mV takes tau ln 100
    runs = [exponential_run(0.3e-3), exponential_run(0.4e-3, jump=-1.0)]
    if reverse:
        runs.reverse()
    assert model_bench.fast_settle_time(runs) == pytest.approx(0.4e-3 * math.log(100), abs=5e-6)


def test_fast_settle_time_of_an_unsettled_run_fails():
    with pytest.raises(MeasurementError):
        model_bench.fast_settle_time([exponential_run(0.3e-3), exponential_run(3e-3)])


def test_model_fast_settle_of_round_numbers():
    # out jumps 0.5 V and falls with 50 pF / (10 nS x 10) = 0.5 ms, to 10 mV in 0.5 ms ln 50
    p = round_numbers(gm_s_fast=10e-9, f_p=500e3)
    assert model_bench.model_fast_settle(p) == pytest.approx(0.5e-3 * math.log(50), rel=1e-2)


# decks on the schematics

SCHEMATIC = """.subckt dda_first_stage vdd vss pp o1
xta tca vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=4
.ends dda_first_stage
.subckt dda vdd vss pp out
x1 vdd vss pp o1 dda_first_stage
X2 vdd vss o1 out dda_second_stage
.ends dda
.subckt dda_second_stage vdd vss o1 out
xl lc vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=10
.ends dda_second_stage
.subckt channel vdd vss out
xdda vdd vss inp out dda
.ends channel
"""


def test_own_instances_of_schematics_and_extractions():
    assert model_bench.own_instances(SCHEMATIC) == {"x1", "x2", "xdda"}
    flat = ".subckt dda vdd vss pp out\nxm1 o1 pp tail tail sg13_hv_pmos w=4u l=4u\n.ends dda\n"
    assert model_bench.own_instances(flat) == set()


def test_block_deck_on_the_schematics(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    deck = ("dda model\n.nodeset v(xfol.x1_tail_a)={vdd/2+0.69} v(xfol.x2_lc)=3 v(xfol.o1)=0.66\n"
            ".nodeset v(xch.xdda_x1_tail_b)=2 v(xservo.keep_ref_1)=3.2 v(vbp1)=2.5\n.end\n")
    assert model_bench.on_schematic(deck, model_bench.own_instances(SCHEMATIC)) == (
        "dda model\n.nodeset v(xfol.x1.tail_a)={vdd/2+0.69} v(xfol.x2.lc)=3 v(xfol.o1)=0.66\n"
        ".nodeset v(xch.xdda.x1.tail_b)=2 v(xservo.keep_ref_1)=3.2 v(vbp1)=2.5\n.end\n")


def test_channel_deck_on_the_schematics(monkeypatch, tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "channel_nodesets.spice").write_text(".nodeset v(xch.xdda.x1.tail_a)=2\n")
    monkeypatch.chdir(tmp_path)
    deck = ("channel ac\n.include netlist/channel.spice\n.nodeset v(xch.nn)={vdd/2}\n"
            ".include bench/channel_nodesets.spice\n.end\n")
    assert model_bench.on_schematic(deck, model_bench.own_instances(SCHEMATIC)) == (
        "channel ac\n.nodeset v(xch.nn)={vdd/2}\n.nodeset v(xch.xdda.x1.tail_a)=2\n.end\n")
