"""Pictures of the channel for the datasheet, drawn into doc/ from signoff sim runs.

Run from the project's root as `build/venv/bin/python -m nerveband.curves RUNDIR`, where
RUNDIR holds the --out folders of the ac bench at tt, slow and fast and of the noise,
step, startup and fast_settle benches at tt.
"""
import os
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .blocks import noise_groups
from .coupling import NetlistError
from .post import (FAST_STEP_AT_S, SETTLED_V, STEP_AT_S, BenchError, device_totals,
                   differential_gain, plots_of)
from .rawfile import RawFileError
from .spicelog import open_run

LIMITS = Path("signoff/channel.limits.toml")
LAYOUTS = {"dda_layout.png": "dda", "tile_layout.png": "channel"}
DOC = Path("doc")
SCRIPT = "nerveband/curves.py"
SIZE_IN = (8, 5)
DPI = 100
LAYOUT_WIDTH = 1000
AC_CORNERS = ("tt", "slow", "fast")
LOG_START_MS = 1e-3
NOISE_SHARES = {"DDA": "dda", "servo": "servo", "feedback divider": "divider", "electrodes": "electrodes"}


class CurveError(RuntimeError):
    pass


def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  ".", ":(exclude)doc/*.png"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CurveError(f"cannot read the commit from git ({error})") from None
    return f"{head} with uncommitted changes" if changed else head


def limits():
    with LIMITS.open("rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in table["corner"]}
    specs = {spec["name"]: spec for spec in table["spec"]}
    return corners, specs


def corner_label(corner):
    parts = [corner["name"]] if corner["name"] == corner["process"] else [corner["name"], corner["process"]]
    return ", ".join(parts + [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"])


def run_folder(rundir, bench, corner):
    found = sorted(rundir.glob(f"*/spec/{bench}/{corner}"))
    if len(found) != 1:
        raise CurveError(f"expected one {bench} run at {corner} under {rundir}, found {len(found)}")
    return found[0]


def trace(plot, name):
    values = plot[name]
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise CurveError(f"vector '{name}' of plot '{plot.plotname}' is empty or not finite")
    return values


def save(figure, path, source, folders, commit):
    figure.savefig(path, dpi=DPI, metadata={
        "Software": f"{SCRIPT}, matplotlib {matplotlib.__version__}",
        "Source": f"{source}, commit {commit}",
        "Comment": "runs in " + ", ".join(str(folder) for folder in folders),
    })
    plt.close(figure)


def draw_ac(rundir):
    corners, specs = limits()
    figure, axes = plt.subplots(figsize=SIZE_IN, layout="constrained")
    folders = []
    for corner in AC_CORNERS:
        folder = run_folder(rundir, "ac", corner)
        sweep = plots_of(open_run("ac.raw", folder), "AC Analysis", 1)[0]
        gain = differential_gain(sweep)
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise CurveError(f"the ac gain at {corner} is zero or not finite")
        axes.semilogx(trace(sweep, "frequency").real, 20 * np.log10(np.abs(gain)),
                      label=corner_label(corners[corner]))
        folders.append(folder)

    # limits of the corner rows, shaded behind the curves
    for row, text in (("f_low", "lower corner limits"), ("f_high", "upper corner limits")):
        low, high = specs[row]["min"], specs[row]["max"]
        axes.axvspan(low, high, color="0.5" if row == "f_low" else "0.7", alpha=0.15, lw=0,
                     label=f"{text}, {low:g} to {high:g} Hz")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", color="0.9")
    axes.legend(loc="lower center")
    return figure, "ac bench of signoff/channel.toml at tt, slow and fast", folders


def noise_density(spectrum, groups, gain_squared, group):
    names = groups.get(group)
    if not names:
        raise CurveError(f"no noise contributions of the {group} in the noise plot")
    density = np.sqrt(sum(spectrum[name].real ** 2 for name in names) / gain_squared)
    if not np.all(np.isfinite(density)):
        raise CurveError(f"the noise of the {group} is not finite")
    return density


def draw_noise(rundir):
    folder = run_folder(rundir, "noise", "tt")
    spectrum = plots_of(open_run("noise.raw", folder), "Noise Spectral Density Curves", 1)[0]
    freq = trace(spectrum, "frequency").real
    total = trace(spectrum, "inoise_spectrum").real
    gain_squared = (trace(spectrum, "onoise_spectrum").real / total) ** 2
    groups = noise_groups(device_totals(spectrum), folder)

    figure, axes = plt.subplots(figsize=SIZE_IN, layout="constrained")
    axes.loglog(freq, total * 1e9, color="black", label="total")
    for label, group in NOISE_SHARES.items():
        axes.loglog(freq, noise_density(spectrum, groups, gain_squared, group) * 1e9, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise density (nV/rtHz)")
    axes.grid(True, which="both", color="0.9")
    axes.legend()
    return figure, "noise bench of signoff/channel.toml at tt", [folder]


def draw_transient(axes, run, legend, place, log_time=False):
    time = trace(run, "time").real * 1e3
    out = trace(run, "v(out)").real
    nn = trace(run, "v(xch.nn)").real
    if log_time:
        shown = time >= LOG_START_MS
        time, out, nn = time[shown], out[shown], nn[shown]
        axes.set_xscale("log")
    out_line, = axes.plot(time, out, color="C0", lw=1.0, label="out")
    nn_axes = axes.twinx()
    nn_line, = nn_axes.plot(time, nn, color="C3", lw=1.2, ls="--", label="nn")
    axes.set_ylabel("out (V)")
    nn_axes.set_ylabel("nn (V)")
    axes.set_xlim(time[0], time[-1])
    axes.grid(True, which="both", color="0.9")
    axes.legend(handles=[out_line, nn_line], title=legend, loc=place)


def draw_step_startup(rundir):
    step_folder = run_folder(rundir, "step", "tt")
    startup_folder = run_folder(rundir, "startup", "tt")

    # the step bench runs +50 mV then -50 mV, startup runs offsets of 0, +50 and -50 mV
    step_run = plots_of(open_run("step.raw", step_folder), "Transient Analysis", 2)[0]
    startup_run = plots_of(open_run("startup.raw", startup_folder), "Transient Analysis", 3)[1]

    figure, (step_axes, startup_axes) = plt.subplots(2, 1, figsize=SIZE_IN, layout="constrained")
    draw_transient(step_axes, step_run, "+50 mV electrode step at 5 ms", "upper right")
    step_axes.set_xlabel("time (ms)")

    # log time, so the 100 us supply ramp shows beside the servo's settling
    draw_transient(startup_axes, startup_run, "power-up, +50 mV electrode offset", "upper left",
                   log_time=True)
    startup_axes.set_xlabel("time from the start of the supply ramp (ms)")
    return figure, "step and startup benches of signoff/channel.toml at tt", [step_folder, startup_folder]


def draw_fast_step(rundir):
    step_folder = run_folder(rundir, "step", "tt")
    fast_folder = run_folder(rundir, "fast_settle", "tt")

    # the +50 mV runs: the step bench's first, and fast_settle's second after its release run
    step_run = plots_of(open_run("step.raw", step_folder), "Transient Analysis", 2)[0]
    fast_run = plots_of(open_run("fast_settle.raw", fast_folder), "Transient Analysis", 3)[1]

    figure, axes = plt.subplots(figsize=SIZE_IN, layout="constrained")
    for run, step_at_s, label in ((step_run, STEP_AT_S, "fast low, under the 1 kHz tone"),
                                  (fast_run, FAST_STEP_AT_S, "fast high for 2 ms from the step")):
        time = trace(run, "time").real
        out = trace(run, "v(out)").real
        shown = time >= step_at_s - 1e-3
        axes.plot((time[shown] - step_at_s) * 1e3, (out[shown] - out[0]) * 1e3, lw=1.0, label=label)
    axes.axhspan(-SETTLED_V * 1e3, SETTLED_V * 1e3, color="0.5", alpha=0.15, lw=0,
                 label=f"within {SETTLED_V * 1e3:g} mV of rest")
    axes.set_xlabel("time from the +50 mV electrode step (ms)")
    axes.set_ylabel("out - rest (mV)")
    axes.grid(True, color="0.9")
    axes.legend(loc="upper right")
    return figure, "step and fast_settle benches of signoff/channel.toml at tt", [step_folder, fast_folder]


def add_text(path, key, value):
    """Insert a tEXt chunk after IHDR, because KLayout writes only its own."""
    data = path.read_bytes()
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    end_of_header = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def draw_layout(path, commit, cell):
    import klayout.db as kdb
    import klayout.lay as klay

    if "PDK_ROOT" not in os.environ:
        raise CurveError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    gds = Path(f"build/gds/{cell}.gds")
    if not gds.is_file() or not properties.is_file():
        raise CurveError(f"{gds} or {properties} is missing (make layout draws the former)")

    layout = kdb.Layout()
    layout.read(str(gds))

    # the PCells' own device labels crowd the picture at this size, so only the pin labels stay
    pins = layout.find_layer(50, 25)
    for each in layout.each_cell():
        for index in layout.layer_indexes():
            if index != pins:
                shapes = each.shapes(index)
                for text in list(shapes.each(kdb.Shapes.STexts)):
                    shapes.erase(text)

    view = klay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise CurveError(f"the top cell of {gds} is empty")
    box = box.enlarged(2, 4)
    height = round(LAYOUT_WIDTH * box.height() / box.width())
    view.save_image_with_options(str(path), LAYOUT_WIDTH, height, 0, 1, 0, box, False)
    add_text(path, "Software", f"{SCRIPT}, KLayout {kdb.__version__}")
    add_text(path, "Source", f"{gds} drawn by layout/{cell}.py, commit {commit}")


def main(argv):
    if len(argv) != 2:
        print("usage: python -m nerveband.curves RUNDIR", file=sys.stderr)
        return 2
    rundir = Path(argv[1])

    # every run is read before the first picture is written, so a failed run leaves doc as it was
    try:
        commit = git_commit()
        pictures = {"ac_corners.png": draw_ac(rundir),
                    "noise_density.png": draw_noise(rundir),
                    "step_startup.png": draw_step_startup(rundir),
                    "fast_step.png": draw_fast_step(rundir)}
        for name, cell in LAYOUTS.items():
            draw_layout(DOC / name, commit, cell)
    except (CurveError, BenchError, NetlistError, RawFileError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    for name, (figure, source, folders) in pictures.items():
        save(figure, DOC / name, source, folders, commit)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
