import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT

GAIN, F_LOW, F_HIGH = 21.0, 100.0, 5e3
VDD = 3.3


def ascii_plot(plotname, names, rows, is_complex):
    lines = ["Title: channel bench stand-in for the post-script tests",
             "Date: Wed Dec 23 21:00:00  2026", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                 for value in row]
        lines.append(f" {point}\t{cells[0]}")
        lines += [f"\t{cell}" for cell in cells[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def band_pass(freq):
    s = 2j * math.pi * freq
    return GAIN * (s / (2 * math.pi * F_LOW)) / (1 + s / (2 * math.pi * F_LOW)) / \
        (1 + s / (2 * math.pi * F_HIGH))


@pytest.fixture
def ac_run(tmp_path):
    """An ac bench folder whose differential gain is a known first-order band-pass."""
    freq = np.logspace(0, 7, 281)
    rows = [(f, band_pass(f), 0.5 + 0j, -0.5 + 0j) for f in freq]
    text = ascii_plot("Operating Point", ["v(out)"], [(VDD / 2 + 0.002,)], False)
    text += ascii_plot("AC Analysis", ["frequency", "v(out)", "v(sp)", "v(sn)"], rows, True)
    (tmp_path / "ac.raw").write_text(text)
    (tmp_path / "run.log").write_text((CASES / "band_pass.log").read_text())
    return tmp_path


def post(folder, bench="ac"):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "nerveband.post", bench], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def corners_below_peak():
    """Both -3 dB points of band_pass below its own peak, which is a little under GAIN."""
    peak_hz = math.sqrt(F_LOW * F_HIGH)
    level = abs(band_pass(peak_hz)) / math.sqrt(2)
    def excess(freq):
        return abs(band_pass(freq)) - level
    return brentq(excess, 1.0, peak_hz), brentq(excess, peak_hz, 1e7)


def test_ac_figures_of_a_known_band_pass(ac_run):
    result = post(ac_run)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    expected_gain = 20 * math.log10(abs(band_pass(1e3)))
    assert printed["gain_db"] == pytest.approx(expected_gain, abs=0.01)
    f_low, f_high = corners_below_peak()
    assert printed["f_low_hz"] == pytest.approx(f_low, rel=0.005)
    assert printed["f_high_hz"] == pytest.approx(f_high, rel=0.005)


def test_ac_fails_on_the_transient_fallback(ac_run):
    (ac_run / "run.log").write_text((CASES / "op_fallback.log").read_text())
    result = post(ac_run)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "transient fallback" in result.stderr


def test_ac_fails_on_a_truncated_raw(ac_run):
    raw = ac_run / "ac.raw"
    raw.write_bytes(raw.read_bytes()[: len(raw.read_bytes()) * 2 // 3])
    result = post(ac_run)
    assert result.returncode == 1
    assert result.stdout == ""


def test_ac_fails_on_a_garbled_raw(ac_run):
    raw = ac_run / "ac.raw"
    raw.write_text(raw.read_text().replace("No. Points: 281", "No. Points: many"))
    result = post(ac_run)
    assert result.returncode == 1
    assert result.stdout == ""


def test_ac_fails_when_out_does_not_rest_at_vcm(ac_run):
    raw = ac_run / "ac.raw"
    raw.write_text(raw.read_text().replace(f"{VDD / 2 + 0.002:.15e}", f"{VDD / 2 + 0.2:.15e}", 1))
    result = post(ac_run)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "from vcm" in result.stderr


def test_unknown_bench_is_refused(ac_run):
    assert post(ac_run, "nobench").returncode == 2


def two_pole_loop(freq, gain=1000, pole1=1e3, pole2=2e6):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


@pytest.fixture
def follower_run(tmp_path):
    """A follower bench folder whose Tian runs give a known two-pole loop gain.

    With no current through the probe in either run, Tian's formula reduces to
    v1 = T / (1 + T), so the voltage run alone carries T.
    """
    freq = np.logspace(-1, 8, 451)
    loop = two_pole_loop(freq)
    voltage_run = [(f, t / (1 + t), 0j) for f, t in zip(freq, loop)]
    current_run = [(f, 0j, 0j) for f in freq]
    names = ["frequency", "v(x_follower)", "i(vinj_follower)"]
    text = ascii_plot("Operating Point", ["v(out)"], [(VDD / 2 - 0.001,)], False)
    text += ascii_plot("AC Analysis", names, voltage_run, True)
    text += ascii_plot("AC Analysis", names, current_run, True)
    (tmp_path / "follower.raw").write_text(text)
    (tmp_path / "run.log").write_text((CASES / "band_pass.log").read_text())
    return tmp_path


def test_follower_margin_of_a_two_pole_loop(follower_run):
    result = post(follower_run, "follower")
    assert result.returncode == 0, result.stderr
    crossing = brentq(lambda f: abs(two_pole_loop(f)) - 1, 1e3, 1e8)
    expected = 180 + math.degrees(np.angle(two_pole_loop(crossing)))
    assert expected == pytest.approx(65.5, abs=0.5)
    assert figures(result.stdout)["pm_deg"] == pytest.approx(expected, abs=0.1)


def test_follower_fails_with_one_tian_run(follower_run):
    raw = follower_run / "follower.raw"
    text = raw.read_text()
    raw.write_text(text[: text.rindex("Title:")])
    result = post(follower_run, "follower")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "two Tian runs" in result.stderr


def write_run(folder, raw_name, text):
    (folder / raw_name).write_text(text)
    (folder / "run.log").write_text((CASES / "band_pass.log").read_text())
    return folder


SERVO_GM, SERVO_SOURCE, SERVO_SINK, SERVO_ZERO = 1.3e-9, 128e-12, 126e-12, -0.5e-12


def servo_current(v):
    limit = SERVO_SOURCE if v < 0 else SERVO_SINK
    return SERVO_ZERO - limit * math.tanh(SERVO_GM * v / limit)


def servo_half(steps):
    """A half swept out from 0 V in 1 mV steps, as ngspice gives it."""
    rows = [(step * 1e-3, servo_current(step * 1e-3)) for step in steps]
    return ascii_plot("DC transfer characteristic", ["v(v-sweep)", "i(vhold)"], rows, False)


@pytest.fixture
def servo_run(tmp_path):
    text = servo_half(range(0, 1401)) + servo_half(range(0, -1451, -1))
    return write_run(tmp_path, "servo_dc.raw", text)


def test_servo_figures_of_a_tanh_transfer(servo_run):
    result = post(servo_run, "servo_dc")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["gm_s_ns"] == pytest.approx(1.3, rel=1e-4)
    assert printed["i_zero_pa"] == pytest.approx(-0.5, rel=1e-5)
    assert printed["i_nn_max_pa"] == pytest.approx(servo_current(-1.45) * 1e12, rel=1e-5)
    assert printed["i_nn_min_pa"] == pytest.approx(servo_current(1.4) * 1e12, rel=1e-5)

    # the sink side is nearer, and its half-gm point lies between two 1 mV steps
    nearer_mv = math.atanh(1 / math.sqrt(2)) * SERVO_SINK / SERVO_GM * 1e3
    assert printed["linear_range_mv"] == math.ceil(nearer_mv)
    assert printed["f_low_est_hz"] == pytest.approx(1.3e-9 * 21 / (2 * math.pi * 46.5e-12), rel=1e-4)
    assert printed["rest_offset_mv"] == pytest.approx(-0.5e-12 / 1.3e-9 * 1e3, rel=1e-4)


def test_servo_fails_with_one_half(servo_run):
    write_run(servo_run, "servo_dc.raw", servo_half(range(0, 1401)))
    result = post(servo_run, "servo_dc")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "expected 2" in result.stderr


def stage_out(v):
    """Closed-loop stage of gain 20 into tanh limits 1.5 V below vcm and 1 V above it."""
    span = 1.5 if v < 0 else 1.0
    return VDD / 2 + span * math.tanh(20 * v / span)


def swing_half(start_mv, stop_mv):
    """A half swept by accumulated 1 mV steps, as ngspice gives it."""
    step = 1e-3 if stop_mv > start_mv else -1e-3
    rows = []
    value = start_mv * 1e-3
    for _ in range(abs(stop_mv - start_mv) + 1):
        rows.append((value, stage_out(value)))
        value += step
    return ascii_plot("DC transfer characteristic", ["v(v-sweep)", "v(out)"], rows, False)


@pytest.fixture
def headroom_run(tmp_path):
    return write_run(tmp_path, "headroom.raw", swing_half(-2, 100) + swing_half(2, -100))


def test_headroom_swing_of_a_tanh_stage(headroom_run):
    result = post(headroom_run, "headroom")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # the slope is 1% low where tanh reaches 0.1, and the last point inside is up to 1 mV,
    # or 20 mV of out, short of that
    assert VDD / 2 - 0.15 <= printed["swing_low_v"] <= VDD / 2 - 0.13
    assert VDD / 2 + 0.08 <= printed["swing_high_v"] <= VDD / 2 + 0.10
    assert printed["swing_high_below_vdd_v"] == pytest.approx(VDD - printed["swing_high_v"], abs=1e-4)


def test_headroom_fails_when_the_sweep_ends_inside_the_swing(headroom_run):
    write_run(headroom_run, "headroom.raw", swing_half(-2, 100) + swing_half(2, -5))
    result = post(headroom_run, "headroom")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "low end of the sweep" in result.stderr


@pytest.fixture
def open_loop_run(tmp_path):
    """Tian runs of a follower and a divider loop, each a known two-pole loop gain."""
    freq = np.logspace(1, 9, 321)
    follower = two_pole_loop(freq, gain=80000, pole1=40, pole2=5e6)
    divider = two_pole_loop(freq, gain=8000, pole1=40, pole2=5e6)
    voltage_run = [(f, a / (1 + a), 0j, b / (1 + b), 0j) for f, a, b in zip(freq, follower, divider)]
    current_run = [(f, 0j, 0j, 0j, 0j) for f in freq]
    names = ["frequency", "v(fout)", "i(vifol)", "v(dout)", "i(vidiv)"]
    text = ascii_plot("AC Analysis", names, voltage_run, True)
    text += ascii_plot("AC Analysis", names, current_run, True)
    return write_run(tmp_path, "dda_open_loop.raw", text)


def test_open_loop_figures_of_two_pole_loops(open_loop_run):
    result = post(open_loop_run, "dda_open_loop")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["a0_db"] == pytest.approx(20 * math.log10(abs(two_pole_loop(10, 80000, 40, 5e6))), abs=1e-3)
    for gain, margin_name, crossing_name in ((80000, "pm_follower_deg", "gbw_mhz"),
                                             (8000, "pm_divider_deg", "crossing_divider_mhz")):
        def loop(f):
            return two_pole_loop(f, gain, 40, 5e6)
        crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e9)
        assert printed[crossing_name] == pytest.approx(crossing / 1e6, rel=2e-3)
        assert printed[margin_name] == pytest.approx(180 + math.degrees(np.angle(loop(crossing))), abs=0.1)
    assert printed["pm_follower_deg"] == pytest.approx(60.8, abs=0.1)
    assert printed["pm_divider_deg"] == pytest.approx(86.4, abs=0.1)
    assert printed["ol_phase_gbw_deg"] == pytest.approx(printed["pm_follower_deg"] - 180, abs=1e-3)
