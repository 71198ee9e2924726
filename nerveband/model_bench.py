"""The model bench: block simulations, the model's fit, and the channel's own ac, noise and fast
settling.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_TEMP set. Writes model.json, the fitted parameters, into SIGNOFF_DIR.
"""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import (MeasurementError, corners, gain_db_at, loop_crossings, output_swing,
                      servo_transfer, settling_time, time_within, worst)
from .post import (FAST_STEP_AT_S, SETTLED_HOLD_S, SETTLED_V, STEP_AT_S, TONE_HZ, TONE_V,
                   BenchError, differential_gain, input_density_at, joined_sweep, loop_gain,
                   plots_of)
from .rawfile import RawFileError, read_raw
from .spicelog import SimulationError, check_log

BLOCK_DECKS = {"dda": "bench/model/dda.sp", "divider": "bench/model/divider.sp",
               "servo": "bench/model/servo.sp"}
CHANNEL_DECKS = {"ac": "bench/ac.sp", "noise": "bench/noise.sp", "fast_settle": "bench/fast_settle.sp"}
CHANNEL_NETLIST = "netlist/channel.spice"
NODESETS = "bench/channel_nodesets.spice"
BELOW_CHANNEL = re.compile(r"v\(xch\.([\w.]+)\)")
NET = re.compile(r"v\(([\w.]+)\)")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
STEP_V = 0.05
FAST_S = 2e-3
FAST_RECORD_S = 9e-3
EDGE_S = 10e-6


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise BenchError(f"{name} is not set") from None


def inlined(text):
    """A deck's lines without its own copy of channel.spice and with the channel's nodesets inlined."""
    lines = []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if words[:2] == [".include", CHANNEL_NETLIST]:
            continue
        if words[:2] == [".include", NODESETS]:
            line = Path(NODESETS).read_text()
        lines.append(line)
    return lines


def on_tile(text):
    """A channel deck's text for the tile's flat extraction, which signoff's netlist holds.

    The deck's own copy of channel.spice goes, and its nodesets are inlined with the nets
    below xch in the extraction's flat names (v(xch.xdda.x1.tail_a) as v(xch.xdda_x1_tail_a)).
    """
    return "".join(BELOW_CHANNEL.sub(lambda match: "v(xch." + match.group(1).replace(".", "_") + ")", line)
                   for line in inlined(text))


def own_instances(netlist):
    """Names of the instances of the netlist's own subcircuits inside them.

    Only schematics have any, because each extracted cell is one flat subcircuit.
    """
    cells = {name.lower() for name in SUBCIRCUIT.findall(netlist)}
    names = set()
    for line in netlist.lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].startswith("x") and words[-1] in cells:
            names.add(words[0])
    return names


def hierarchical(name, instances):
    """A flat net name split after each of the instances (xfol.x1_tail_a as xfol.x1.tail_a)."""
    parts = name.split(".")
    split = parts[:1]
    for part in parts[1:]:
        while "_" in part and part.split("_", 1)[0].lower() in instances:
            head, part = part.split("_", 1)
            split.append(head)
        split.append(part)
    return ".".join(split)


def on_schematic(text, instances):
    """A deck's text for the schematics, which signoff's netlist holds under --schematic.

    The block decks name the nets below the drawn cells' own instances by the extraction's flat
    names, and these are split again. A channel deck's own copy of channel.spice goes and its
    nodesets are inlined, as on the tile.
    """
    return "".join(NET.sub(lambda match: f"v({hierarchical(match.group(1), instances)})", line)
                   for line in inlined(text))


def simulate(name, deck):
    """Plots of one deck, run in SIGNOFF_DIR with signoff's header and cells."""
    folder = Path(environment("SIGNOFF_DIR"))
    text = Path(deck).read_text()
    instances = own_instances(Path(environment("SIGNOFF_NETLIST")).read_text())
    if instances:
        text = on_schematic(text, instances)
    elif deck in CHANNEL_DECKS.values():
        text = on_tile(text)
    lines = text.splitlines(keepends=True)
    includes = [f".include {environment('SIGNOFF_HEADER')}\n",
                f".include {environment('SIGNOFF_NETLIST')}\n"]
    (folder / f"{name}.sp").write_text("".join(lines[:1] + includes + lines[1:]))
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SimulationError(f"ngspice stopped with status {status} on {deck}")
    check_log((folder / f"{name}.log").read_text(errors="replace"))
    return read_raw(folder / f"{name}.raw")


def fit_dda(plots):
    voltage_run, current_run, gain_run, pin_run = plots_of(plots, "AC Analysis", 4)
    freq, loop = loop_gain([voltage_run, current_run], "fout", "vinj")

    # dominant pole from the sweep's low end, where 1/T = (1 + j f/f_p1)/a0
    inverse = 1 / loop[freq < 10.0]
    a0 = 1 / np.mean(inverse.real)
    f_p1 = float(np.mean(freq[freq < 10.0] / (inverse.imag * a0)))

    # second pole from the unity crossing's phase
    crossings = loop_crossings(freq, loop)
    if len(crossings) != 1:
        raise BenchError(f"the dda's loop gain crosses 0 dB {len(crossings)} times")
    f_unity, margin = crossings[0]
    # the phase at f_unity is margin - 180 = -atan(f_unity/f_p1) - atan(f_unity/f_p2)
    f_p2 = f_unity / math.tan(math.radians(180 - margin) - math.atan(f_unity / f_p1))

    # pair ratio from the follower's gain with nn following pp down, out = (k - 1) vin A/(1 + A)
    at = np.argmin(np.abs(gain_run["frequency"].real - TONE_HZ))
    follower = (gain_run["v(fout)"] - gain_run["v(vcm1)"]) / (gain_run["v(pp)"] - gain_run["v(vcm1)"])
    loop_at = np.interp(np.log(TONE_HZ), np.log(freq), loop.real) + \
        1j * np.interp(np.log(TONE_HZ), np.log(freq), loop.imag)
    pair_ratio = float((1 + follower[at] * (1 + 1 / loop_at)).real)

    # current out of the nn pin, held at vcm, as out moves in the channel configuration
    omega = 2 * math.pi * gain_run["frequency"].real[at]
    feed = gain_run["i(vnnsw)"] / (gain_run["v(sout)"] - gain_run["v(vcm2)"])
    c_nn_out = float(feed[at].imag / omega)

    # the pin's own capacitance, with nn driven by 1 V and the feed from out taken off
    pin = feed[at] * (pin_run["v(sout)"][at] - pin_run["v(vcm2)"][at]) - pin_run["i(vnnsw)"][at]
    c_nn = float(pin.imag / omega)

    # pair transfer from dc, as a power series in the input pair's voltage
    up, down, swing_up, swing_down = plots_of(plots, "DC transfer characteristic", 4)
    v_pair, out = joined_sweep(up, down, "v(fout)")
    out = out - joined_sweep(up, down, "v(vcm1)")[1]
    pair_poly = np.polynomial.polynomial.polyfit(v_pair, out * (1 + 1 / a0) + v_pair, 5)

    low, high = output_swing(*joined_sweep(swing_up, swing_down, "v(sout)"))
    vcm = float(swing_up["v(vcm2)"].real[0])

    spectrum = plots_of(plots, "Noise Spectral Density Curves", 1)[0]
    noise_hz = spectrum["frequency"].real
    # the follower passes its own noise at A/(1 + A)
    loop_noise = np.interp(np.log(noise_hz), np.log(freq), np.abs(loop))
    dda_noise = spectrum["onoise_spectrum"].real * (1 + 1 / loop_noise)

    figures = {"a0_db": 20 * math.log10(a0), "f_p1_hz": f_p1, "gbw_mhz": f_unity / 1e6,
               "pm_follower_deg": margin, "f_p2_mhz": f_p2 / 1e6, "pair_ratio": pair_ratio,
               "pair_slope": pair_poly[1], "swing_low_v": low, "swing_high_v": high,
               "c_nn_out_ff": c_nn_out * 1e15, "c_nn_pf": c_nn * 1e12}
    values = {"a0": a0, "f_p1": f_p1, "f_p2": f_p2, "pair_ratio": pair_ratio,
              "pair_poly": tuple(pair_poly), "swing_low": low - vcm, "swing_high": high - vcm,
              "c_nn_out": c_nn_out, "c_nn": c_nn}
    return values, noise_hz, dda_noise, figures


def fit_divider(plots):
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    freq = sweep["frequency"].real
    ratio = (sweep["v(tap)"] - sweep["v(vcm)"]) / (sweep["v(out)"] - sweep["v(vcm)"])

    # 1/(1/beta - 1) = (1 + j f/f_p)/(inv_beta - 1), a straight line in f up to the band's end
    line = 1 / (1 / ratio - 1)
    used = freq <= 20e3
    inv_beta = 1 + 1 / np.mean(line.real[used])
    slope = np.sum(freq[used] * line.imag[used]) / np.sum(freq[used] ** 2)
    f_p = 1 / (slope * (inv_beta - 1))

    spectrum = plots_of(plots, "Noise Spectral Density Curves", 1)[0]
    figures = {"inv_beta": inv_beta, "f_p_hz": f_p}
    return {"inv_beta": inv_beta, "f_p": f_p}, spectrum["frequency"].real, \
        spectrum["onoise_spectrum"].real, figures


def servo_gm(up, down, gm_run):
    """The servo's dc transfer and the pole of gm_s, from one pass of its deck."""
    transfer = servo_transfer(*joined_sweep(up, down, "i(vhold)"))

    # gm_s's pole from its phase over the band, gm = gm_s/(1 + j f/f_gm)
    freq = gm_run["frequency"].real
    gm = -gm_run["i(vhold)"] / (gm_run["v(out)"] - gm_run["v(vcm)"])
    used = (freq >= 100) & (freq <= 5e3)
    f_gm = float(np.median(freq[used] / np.tan(-np.angle(gm[used]))))
    return transfer, f_gm


def fit_servo(plots):
    up, down, up_fast, down_fast = plots_of(plots, "DC transfer characteristic", 4)
    admittance_run, gm_run, gm_fast_run = plots_of(plots, "AC Analysis", 3)
    transfer, f_gm = servo_gm(up, down, gm_run)
    fast, f_gm_fast = servo_gm(up_fast, down_fast, gm_fast_run)

    freq = admittance_run["frequency"].real
    admittance = -admittance_run["i(vhold)"]
    at = np.argmin(np.abs(freq - TONE_HZ))
    c_s = float(admittance.imag[at] / (2 * math.pi * freq[at]))
    g_nn = float(admittance.real[0])

    spectrum = plots_of(plots, "Noise Spectral Density Curves", 1)[0]
    values = {"gm_s": transfer.gm, "f_gm": f_gm, "i_source": transfer.i_source, "i_sink": transfer.i_sink,
              "v_rest": transfer.i_zero / transfer.gm, "c_s": c_s, "g_nn": g_nn,
              "gm_s_fast": fast.gm, "f_gm_fast": f_gm_fast, "i_source_fast": fast.i_source,
              "i_sink_fast": fast.i_sink}
    figures = {"gm_s_ns": transfer.gm * 1e9, "i_source_pa": transfer.i_source * 1e12,
               "i_sink_pa": transfer.i_sink * 1e12, "linear_range_mv": transfer.linear_range * 1e3,
               "f_gm_khz": f_gm / 1e3, "c_s_pf": c_s * 1e12, "g_nn_ps": g_nn * 1e12,
               "slew_v_per_s": min(transfer.i_source, transfer.i_sink) / c_s,
               "gm_s_fast_ns": fast.gm * 1e9, "i_source_fast_pa": fast.i_source * 1e12,
               "i_sink_fast_pa": fast.i_sink * 1e12, "linear_range_fast_mv": fast.linear_range * 1e3,
               "f_gm_fast_khz": f_gm_fast / 1e3,
               "slew_fast_v_per_s": min(fast.i_source, fast.i_sink) / c_s}
    return values, spectrum["frequency"].real, spectrum["onoise_spectrum"].real, figures


def fit(block_plots, temp_c):
    dda_values, noise_hz, dda_noise, dda_figures = fit_dda(block_plots["dda"])
    divider_values, divider_hz, divider_noise, divider_figures = fit_divider(block_plots["divider"])
    servo_values, servo_hz, servo_noise, servo_figures = fit_servo(block_plots["servo"])
    if not (np.array_equal(noise_hz, divider_hz) and np.array_equal(noise_hz, servo_hz)):
        raise BenchError("the block noise runs are on different frequency grids")
    values = {**dda_values, **divider_values, **servo_values, "temp_c": temp_c,
              "noise_hz": tuple(noise_hz), "dda_noise": tuple(dda_noise),
              "divider_noise": tuple(divider_noise), "servo_noise": tuple(servo_noise)}
    return model.Parameters.from_dict(values), {**divider_figures, **dda_figures, **servo_figures}


def fast_settle_time(runs):
    """Worst time from the step until out stays within 10 mV of its level before it."""
    settles = []
    for time, out in runs:
        settles.append(time_within(time, out, FAST_STEP_AT_S, out[0], SETTLED_V, SETTLED_HOLD_S))
    return worst(settles)


def channel_figures(ac_plots, noise_plots, fast_settle_plots):
    sweep = plots_of(ac_plots, "AC Analysis", 1)[0]
    freq = sweep["frequency"].real
    gain = differential_gain(sweep)
    f_low, f_high = corners(freq, gain)
    spectrum = plots_of(noise_plots, "Noise Spectral Density Curves", 1)[0]
    density = input_density_at(spectrum, TONE_HZ)

    # the first run releases fast with no step
    steps = plots_of(fast_settle_plots, "Transient Analysis", 3)[1:]
    fast_settle = fast_settle_time([(run["time"].real, run["v(out)"].real) for run in steps])
    return {"gain_db": gain_db_at(freq, gain, TONE_HZ), "f_low_hz": f_low, "f_high_hz": f_high,
            "noise_1k_nv_rthz": density * 1e9, "fast_settle_ms": fast_settle * 1e3}


def model_fast_settle(p):
    """The fast_settle deck's steps on the model, fast high for 2 ms from the step."""
    time = np.arange(0, FAST_RECORD_S, 5e-6)
    fast = (time >= FAST_STEP_AT_S) & (time < FAST_STEP_AT_S + FAST_S)
    runs = []
    for sign in (1, -1):
        step = sign * STEP_V * np.clip((time - FAST_STEP_AT_S) / EDGE_S, 0, 1)
        runs.append((time, model.transient(p, time, step, fast=fast)[0]))
    return fast_settle_time(runs)


def model_figures(p):
    f_low, f_high = model.band(p)
    figures = {"gain_db": model.gain_db(p), "f_low_hz": f_low, "f_high_hz": f_high,
               "noise_1k_nv_rthz": float(model.input_noise(p, TONE_HZ)) * 1e9,
               "gain_error_pct": 100 * model.gain_error(p, TONE_HZ),
               "pm_deg": model.phase_margin_deg(p)}

    # settling after a 50 mV step of either sign, under the 1 kHz tone, as the step bench
    time = np.arange(0, 60e-3, 5e-6)
    tone = TONE_V * np.sin(2 * math.pi * TONE_HZ * time)
    settles = []
    for sign in (1, -1):
        step = sign * STEP_V * np.clip((time - STEP_AT_S) / EDGE_S, 0, 1)
        out, _ = model.transient(p, time, tone + step)
        settles.append(settling_time(time, out, TONE_HZ, STEP_AT_S, SETTLED_V))
    figures["settle_ms"] = max(settles) * 1e3
    figures["fast_settle_ms"] = model_fast_settle(p) * 1e3
    return figures


def main():
    temp_c = float(environment("SIGNOFF_TEMP"))
    block_plots = {name: simulate(name, deck) for name, deck in BLOCK_DECKS.items()}
    parameters, block_figures = fit(block_plots, temp_c)
    channel = channel_figures(*(simulate(name, deck) for name, deck in CHANNEL_DECKS.items()))
    fitted = model_figures(parameters)

    folder = Path(environment("SIGNOFF_DIR"))
    (folder / "model.json").write_text(json.dumps(parameters.to_dict(), indent=1))

    figures = {"f_high_error_pct": 100 * abs(fitted["f_high_hz"] / channel["f_high_hz"] - 1)}
    for name in ("f_high_hz", "gain_db", "f_low_hz", "noise_1k_nv_rthz", "fast_settle_ms"):
        figures[f"model_{name}"] = fitted[name]
        figures[f"channel_{name}"] = channel[name]
    for name in ("gain_error_pct", "pm_deg", "settle_ms"):
        figures[f"model_{name}"] = fitted[name]
    figures.update(block_figures)
    return figures


if __name__ == "__main__":
    try:
        results = main()
    except (BenchError, MeasurementError, model.ModelError, RawFileError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in results.items():
        if not math.isfinite(value):
            print(f"model: {key} is not finite", file=sys.stderr)
            sys.exit(1)
        print(f"{key} = {value:.6g}")
