"""Figures of the channel benches and of the searches in three block benches, read from the raw
file that each deck writes.

Run from the project's root as `build/venv/bin/python -m nerveband.post BENCH` after the deck,
with SIGNOFF_DIR and SIGNOFF_VDD set as signoff sets them.
"""
import math
import os
import sys

import numpy as np

from .measure import (MeasurementError, corners, gain_db_at, integrated_noise, loop_crossings,
                      output_swing, phase_margin, recovery_time, servo_transfer,
                      settling_time, tian_loop_gain, time_within, worst)
from .blocks import noise_groups
from .coupling import NetlistError
from .rawfile import RawFileError, select_plots
from .spicelog import SimulationError, open_run

TONE_HZ = 1e3
TONE_V = 100e-6
STEP_AT_S = 5e-3
BAND_HZ = (100.0, 5e3)
OUT_AT_VCM_V = 0.030
SETTLED_V = 0.010
# six 70.7 um cmim units and their bottom plates to the shield
C_SERVO_F = 46.5e-12
MIDBAND_GAIN = 21


class BenchError(RuntimeError):
    pass


def run_directory():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    return os.environ["SIGNOFF_DIR"]


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


FIGURES = []


def figure(name, value):
    """Held until the whole bench has passed, so a failed run prints no figure."""
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number ({value})")
    FIGURES.append((name, value))


def plots_of(plots, plotname, count):
    found = select_plots(plots, plotname)
    if len(found) != count:
        raise BenchError(f"expected {count} '{plotname}' plots in the raw file, found {len(found)}")
    return found


def differential_gain(plot, minus="v(sn)"):
    return plot["v(out)"] / (plot["v(sp)"] - plot[minus])


def out_offset_v(op_plot):
    return float(op_plot["v(out)"][0].real) - supply() / 2


def check_rest(op_plots):
    """out must rest within 30 mV of vcm at every operating point."""
    for op_plot in op_plots:
        offset = out_offset_v(op_plot)
        if abs(offset) > OUT_AT_VCM_V:
            raise BenchError(f"out rests {offset * 1e3:.1f} mV from vcm, more than "
                             f"{OUT_AT_VCM_V * 1e3:.0f} mV")


def ac():
    plots = open_run("ac.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    gain = differential_gain(sweep)
    f_low, f_high = corners(sweep["frequency"].real, gain)
    figure("gain_db", gain_db_at(sweep["frequency"].real, gain, TONE_HZ))
    figure("f_low_hz", f_low)
    figure("f_high_hz", f_high)


def device_totals(spectrum):
    """Names of each device's whole noise in a noiseall plot.

    ngspice gives every device its total and then each source of it under the
    total's name with a suffix, so only the totals may be summed.
    """
    names = [name for name in spectrum.names
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    return [name for name in names
            if not any(name[:cut] in known for cut in range(len(name)) if name[cut] == "_")]


def share_uvrms(spectrum, groups, freq, gain_squared, block):
    """Input-referred rms of the devices of one block."""
    names = groups.get(block)
    if not names:
        raise BenchError(f"no noise contributions of the {block} in the noise plot")
    density_squared = sum(spectrum[name] ** 2 for name in names)
    return integrated_noise(freq, np.sqrt(density_squared / gain_squared), *BAND_HZ) * 1e6


def noise():
    plots = open_run("noise.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    spectrum = plots_of(plots, "Noise Spectral Density Curves", 1)[0]
    freq = spectrum["frequency"].real
    gain_squared = (spectrum["onoise_spectrum"] / spectrum["inoise_spectrum"]) ** 2
    totals = device_totals(spectrum)
    whole = sum(spectrum[name] ** 2 for name in totals)
    if not np.allclose(whole, spectrum["onoise_spectrum"] ** 2, rtol=1e-3):
        raise BenchError("the devices' noise does not add up to the total output noise")
    figure("noise_uvrms", integrated_noise(freq, spectrum["inoise_spectrum"], *BAND_HZ) * 1e6)
    groups = noise_groups(totals, run_directory())
    for block in ("servo", "dda", "divider"):
        figure(f"{block}_noise_uvrms", share_uvrms(spectrum, groups, freq, gain_squared, block))
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    figure("noise_1k_nv_rthz", input_density_at(spectrum, TONE_HZ) * 1e9)
    figure("gain_db", gain_db_at(sweep["frequency"].real, differential_gain(sweep), TONE_HZ))


def input_density_at(spectrum, f):
    """Input-referred noise density at f, interpolated linearly in log frequency."""
    return float(np.interp(math.log10(f), np.log10(spectrum["frequency"].real),
                           spectrum["inoise_spectrum"].real))


def loop_gain(plots, node, probe):
    """(frequency, T) of the loop broken at node by the series source probe, from its two Tian runs."""
    runs = [plot for plot in select_plots(plots, "AC Analysis") if f"v({node})" in plot]
    if len(runs) != 2:
        raise BenchError(f"expected two Tian runs at {node}, found {len(runs)}")
    voltage_run, current_run = runs
    gain = tian_loop_gain(voltage_run[f"v({node})"], voltage_run[f"i({probe})"],
                          current_run[f"v({node})"], current_run[f"i({probe})"])
    return voltage_run["frequency"].real, gain


def loop_margin(plots, loop):
    return phase_margin(*loop_gain(plots, f"x_{loop}", f"vinj_{loop}"))


def least_margin_crossing(freq, gain):
    """(frequency, margin in deg) of the 0 dB crossing that sets the phase margin."""
    margin = phase_margin(freq, gain)
    return next(found for found in loop_crossings(freq, gain) if found[1] == margin)


def stability():
    plots = open_run("stability.raw")
    margins = {}
    for loop in ("follower", "channel"):
        margins[loop] = loop_margin(plots, loop)
        figure(f"pm_{loop}_deg", margins[loop])
    figure("pm_deg", worst(list(margins.values()), larger_is_worse=False))


def dda_open_loop():
    plots = open_run("dda_open_loop.raw")
    freq, follower_gain = loop_gain(plots, "fout", "vifol")
    figure("a0_db", 20 * math.log10(abs(follower_gain[0])))
    crossing, margin = least_margin_crossing(freq, follower_gain)
    figure("gbw_mhz", crossing / 1e6)
    figure("pm_follower_deg", margin)
    figure("ol_phase_gbw_deg", margin - 180)
    crossing, margin = least_margin_crossing(*loop_gain(plots, "dout", "vidiv"))
    figure("pm_divider_deg", margin)
    figure("crossing_divider_mhz", crossing / 1e6)


def joined_sweep(rising, falling, name):
    """One rising sweep from two halves swept outward from 0 V.

    The falling half is taken only below the rising half's first point.
    """
    rising_in, falling_in = rising.scale.real, falling.scale.real
    # ngspice accumulates its sweep steps, so points that should coincide differ in the last bits
    below = falling_in < rising_in[0] - (rising_in[1] - rising_in[0]) / 2
    sweep = np.concatenate((falling_in[below][::-1], rising_in))
    values = np.concatenate((falling[name].real[below][::-1], rising[name].real))
    return sweep, values


def headroom():
    plots = open_run("headroom.raw")
    rising, falling = plots_of(plots, "DC transfer characteristic", 2)
    low, high = output_swing(*joined_sweep(rising, falling, "v(out)"))
    figure("swing_low_v", low)
    figure("swing_high_v", high)
    figure("swing_high_below_vdd_v", supply() - high)


def servo_dc():
    plots = open_run("servo_dc.raw")
    high_half, low_half = plots_of(plots, "DC transfer characteristic", 2)
    transfer = servo_transfer(*joined_sweep(high_half, low_half, "i(vhold)"))
    figure("gm_s_ns", transfer.gm * 1e9)
    figure("i_nn_max_pa", transfer.i_source * 1e12)
    figure("i_nn_min_pa", -transfer.i_sink * 1e12)
    figure("i_zero_pa", transfer.i_zero * 1e12)
    figure("linear_range_mv", transfer.linear_range * 1e3)
    figure("f_low_est_hz", transfer.gm / (2 * math.pi * C_SERVO_F / MIDBAND_GAIN))
    # out rests where the servo's current is zero
    figure("rest_offset_mv", transfer.i_zero / transfer.gm * 1e3)


def follower():
    plots = open_run("follower.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    figure("pm_deg", loop_margin(plots, "follower"))


def offset():
    plots = open_run("offset.raw")
    op_plots = plots_of(plots, "Operating Point", 3)
    for op_plot, sign in zip(op_plots, ("zero", "pos", "neg")):
        figure(f"out_offset_{sign}_mv", out_offset_v(op_plot) * 1e3)
    check_rest(op_plots)
    gains = [gain_db_at(sweep["frequency"].real, differential_gain(sweep), TONE_HZ)
             for sweep in plots_of(plots, "AC Analysis", 3)]
    figure("gain_zero_db", gains[0])
    figure("gain_drop_db", worst([gains[0] - gains[1], gains[0] - gains[2]]))


def power():
    plots = open_run("power.raw")
    run = plots_of(plots, "Transient Analysis", 1)[0]
    time = run["time"].real
    settled = time >= time[-1] / 2
    if np.count_nonzero(settled) < 10:
        raise BenchError("fewer than 10 points in the settled half of the transient")
    current = -np.trapezoid(run["i(vdd)"].real[settled], time[settled]) / (time[-1] - time[settled][0])
    figure("supply_ua", current * 1e6)
    figure("power_uw", current * supply() * 1e6)


def rejection(sweep, signal, reference):
    ratio = sweep["v(out)"] / signal
    return gain_db_at(sweep["frequency"].real, reference, TONE_HZ) - \
        gain_db_at(sweep["frequency"].real, ratio, TONE_HZ)


def cmrr():
    plots = open_run("cmrr.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    differential, common = plots_of(plots, "AC Analysis", 2)
    figure("cmrr_db", rejection(common, common["v(cmx)"] - common["v(vcm)"],
                                differential_gain(differential)))


def psrr():
    plots = open_run("psrr.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    differential, from_vdd, from_vss = plots_of(plots, "AC Analysis", 3)
    gain = differential_gain(differential)
    figure("psrr_vdd_db", rejection(from_vdd, from_vdd["v(vdd)"], gain))
    figure("psrr_vss_db", rejection(from_vss, from_vss["v(vss)"], gain))


def tone_runs(plots, labels, t_start, reference, prefix):
    """Recovery of the tone's gain and settling of out's level in each transient run.

    Prints each run's figures under its label and the worst of each as
    {prefix}_ms and settle_ms.
    """
    times = []
    settles = []
    for run, label in zip(plots_of(plots, "Transient Analysis", len(labels)), labels):
        time, out = run["time"].real, run["v(out)"].real
        seconds = recovery_time(time, out, TONE_HZ, TONE_V, t_start, reference)
        figure(f"{prefix}_{label}_ms", seconds * 1e3)
        times.append(seconds)
        settle = settling_time(time, out, TONE_HZ, t_start, SETTLED_V)
        figure(f"settle_{label}_ms", settle * 1e3)
        settles.append(settle)
    figure("ac_gain_db", reference)
    figure(f"{prefix}_ms", worst(times) * 1e3)
    figure("settle_ms", worst(settles) * 1e3)


def step():
    plots = open_run("step.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    reference = gain_db_at(sweep["frequency"].real, differential_gain(sweep, minus="v(sx)"), TONE_HZ)
    tone_runs(plots, ("pos", "neg"), STEP_AT_S, reference, "recovery")


def startup():
    plots = open_run("startup.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    reference = gain_db_at(sweep["frequency"].real, differential_gain(sweep, minus="v(sx)"), TONE_HZ)
    tone_runs(plots, ("zero", "pos", "neg"), 0.0, reference, "ready")


FAST_STEP_AT_S = 1e-3
# the record must go on this long after out is within its band
SETTLED_HOLD_S = 2e-3


def fast_settle():
    plots = open_run("fast_settle.raw")
    release, *steps = plots_of(plots, "Transient Analysis", 3)
    time, out = release["time"].real, release["v(out)"].real
    rest_fast = out[0]
    peak = np.abs(out - rest_fast).max()
    rest = steps[0]["v(out)"].real[0]
    figure("rest_fast_mv", (rest_fast - supply() / 2) * 1e3)
    figure("rest_mv", (rest - supply() / 2) * 1e3)
    figure("release_shift_mv", max(peak, abs(rest - rest_fast)) * 1e3)

    settles = []
    for run, label in zip(steps, ("pos", "neg")):
        time, out = run["time"].real, run["v(out)"].real
        seconds = time_within(time, out, FAST_STEP_AT_S, out[0], SETTLED_V, SETTLED_HOLD_S)
        figure(f"settle_{label}_ms", seconds * 1e3)
        settles.append(seconds)
    figure("settle_ms", worst(settles) * 1e3)


def servo_loop():
    plots = open_run("servo_loop.raw")
    check_rest(plots_of(plots, "Operating Point", 2))
    runs = plots_of(plots, "AC Analysis", 4)
    for mode, (voltage_run, current_run) in zip(("normal", "fast"), (runs[0:2], runs[2:4])):
        gain = tian_loop_gain(voltage_run["v(x_servo)"], voltage_run["i(vinj_servo)"],
                              current_run["v(x_servo)"], current_run["i(vinj_servo)"])
        crossing, margin = least_margin_crossing(voltage_run["frequency"].real, gain)
        figure(f"crossover_{mode}_hz", crossing)
        figure(f"pm_{mode}_deg", margin)


PD_START_S = 1e-3
WAKE_S = 101e-3
# read just before power-down and once the dda is back, before the servo has moved nn
NN_BEFORE_S = 0.9e-3
NN_AFTER_S = 101.1e-3
PD_CURRENT_WINDOW_S = (91e-3, 101e-3)
PD_SUPPLIES = ("vdd", "vcmq", "viref", "vpd", "vfast")


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise BenchError(f"{when:g} s is outside the record")
    return float(np.interp(when, time, values))


def power_down():
    plots = open_run("power_down.raw")
    op_plot = plots_of(plots, "Operating Point", 1)[0]
    check_rest([op_plot])
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    reference = gain_db_at(sweep["frequency"].real, differential_gain(sweep), TONE_HZ)
    run, quiet = plots_of(plots, "Transient Analysis", 2)
    time, out, nn = run["time"].real, run["v(out)"].real, run["v(xch.nn)"].real
    quiet_out = np.interp(time, quiet["time"].real, quiet["v(out)"].real)

    window = (time >= PD_CURRENT_WINDOW_S[0]) & (time < PD_CURRENT_WINDOW_S[1])
    if np.count_nonzero(window) < 10:
        raise BenchError("fewer than 10 points in the power-down current window")
    total = 0.0
    for source in PD_SUPPLIES:
        current = np.trapezoid(run[f"i({source})"].real[window], time[window]) / \
            (time[window][-1] - time[window][0])
        figure(f"pd_{source}_na", current * 1e9)
        total += abs(current)
    figure("pd_current_na", total * 1e9)

    droop = value_at(time, nn, NN_AFTER_S) - value_at(time, nn, NN_BEFORE_S)
    figure("nn_droop_mv", abs(droop) * 1e3)
    figure("nn_droop_rate_mv_s", droop * 1e3 / (WAKE_S - PD_START_S))
    figure("nn_in_pd_mv", (value_at(time, nn, WAKE_S - 0.1e-3) - value_at(time, nn, NN_BEFORE_S)) * 1e3)

    figure("ac_gain_db", reference)
    figure("wake_tone_ms", recovery_time(time, out - quiet_out, TONE_HZ, TONE_V, WAKE_S,
                                         reference) * 1e3)
    figure("wake_settle_ms", time_within(quiet["time"].real, quiet["v(out)"].real, WAKE_S,
                                         op_plot["v(out)"].real[0], SETTLED_V,
                                         SETTLED_HOLD_S) * 1e3)


PD_RELEASE_S = 5e-3
# supply current read over the last millisecond of each run and while pd holds the channel off
CURRENT_WINDOW_S = 1e-3


def mean_current(run, start, stop):
    time = run["time"].real
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise BenchError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return -np.trapezoid(run["i(vdd)"].real[window], time[window]) / (time[window][-1] - time[window][0])


def mode_startup():
    plots = open_run("mode_startup.raw")
    check_rest(plots_of(plots, "Operating Point", 1))
    sweep = plots_of(plots, "AC Analysis", 1)[0]
    reference = gain_db_at(sweep["frequency"].real, differential_gain(sweep), TONE_HZ)
    floating, released = plots_of(plots, "Transient Analysis", 2)

    end = floating["time"].real[-1]
    last = floating["time"].real >= end - CURRENT_WINDOW_S
    figure("floating_pin_max_v", max(floating["v(fast)"].real[last].max(),
                                     floating["v(pd)"].real[last].max()))
    figure("floating_supply_ua", mean_current(floating, end - CURRENT_WINDOW_S, end) * 1e6)
    figure("floating_ready_ms", recovery_time(floating["time"].real, floating["v(out)"].real,
                                              TONE_HZ, TONE_V, 0.0, reference) * 1e3)

    end = released["time"].real[-1]
    figure("held_supply_na", mean_current(released, PD_RELEASE_S - CURRENT_WINDOW_S,
                                          PD_RELEASE_S) * 1e9)
    figure("released_supply_ua", mean_current(released, end - CURRENT_WINDOW_S, end) * 1e6)
    figure("released_ready_ms", recovery_time(released["time"].real, released["v(out)"].real,
                                              TONE_HZ, TONE_V, PD_RELEASE_S, reference) * 1e3)


BENCHES = {function.__name__: function for function in
           (ac, noise, stability, follower, offset, power, cmrr, psrr, step, startup,
            dda_open_loop, headroom, servo_dc, fast_settle, servo_loop, power_down, mode_startup)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python -m nerveband.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (BenchError, MeasurementError, NetlistError, RawFileError, SimulationError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in FIGURES:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
