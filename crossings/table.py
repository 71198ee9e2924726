"""Prints the crossings tables of doc/crossings.rst from one run.

Usage: table.py VALUES_CSV BLOCKS_LOG

VALUES_CSV is the spec/values.csv of the run, BLOCKS_LOG the output of signoff sim
for the block and mode benches ("bench corner: name=value, ..." lines).
"""
import csv
import re
import sys

ROWS = [("gain", "Gain (dB)", "{:.2f}"), ("f_high", "f_high (kHz)", "{:.2f}"),
        ("f_low", "f_low (Hz)", "{:.1f}"), ("noise", "Noise (uVrms)", "{:.2f}"),
        ("phase_margin", "PM (deg)", "{:.1f}"), ("offset_gain_drop", "Drop (dB)", "{:.3f}"),
        ("offset_recovery", "Recovery (ms)", "{:.0f}"), ("startup", "Power-up (ms)", "{:.0f}"),
        ("psrr_vss", "PSRR vss (dB)", "{:.1f}"), ("power", "Power (uW)", "{:.1f}"),
        ("model_f_high", "Model f_high (%)", "{:.2f}")]
SCALE = {"f_high": 1e-3}
BLOCK_FIGURES = [("headroom", "tail_margin_mv", "Tail margin (mV)", "{:.0f}"),
                 ("headroom", "swing_low_v", "Swing low (V)", "{:.2f}"),
                 ("headroom", "swing_high_below_vdd_v", "Swing below vdd (V)", "{:.2f}"),
                 ("dda_open_loop", "gbw_mhz", "GBW (MHz)", "{:.2f}"),
                 ("dda_open_loop", "pm_follower_deg", "Follower PM (deg)", "{:.1f}"),
                 ("first_stage", "mirror_pole_mhz", "o1x pole (MHz)", "{:.2f}"),
                 ("servo_dc", "gm_s_ns", "Gm_s (nS)", "{:.2f}"),
                 ("bias", "i_unit_ua", "Unit current (uA)", "{:.3f}"),
                 ("step", "settle_ms", "Step settling (ms)", "{:.0f}"),
                 ("startup", "settle_ms", "Power-up settling (ms)", "{:.0f}")]
MODE_FIGURES = [("fast_settle", "settle_ms", "Fast settle (ms)", "{:.2f}"),
                ("fast_settle", "release_shift_mv", "Release shift (mV)", "{:.2f}"),
                ("servo_loop", "pm_fast_deg", "Servo PM, fast (deg)", "{:.1f}"),
                ("servo_loop", "crossover_fast_hz", "Servo crossover, fast (Hz)", "{:.0f}"),
                ("power_down", "pd_current_na", "Power-down current (nA)", "{:.3f}"),
                ("power_down", "nn_droop_mv", "nn droop (mV)", "{:.2f}"),
                ("power_down", "wake_tone_ms", "Wake, tone (ms)", "{:.0f}"),
                ("power_down", "wake_settle_ms", "Wake, out (ms)", "{:.0f}"),
                ("mode_startup", "floating_pin_max_v", "Floating pins (V)", "{:.1e}")]
LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


def read_rows(path):
    """Values by (row, corner), without the mismatch samples. The power row is taken at
    3.3 V and 27 C, and its 'where' carries those after the corner's name."""
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if " sample " in record["where"]:
                continue
            corner = record["where"].split(" ")[0]
            values[(record["row"], corner)] = float(record["value"])
    return values


def read_blocks(path):
    values = {}
    with open(path) as stream:
        for line in stream:
            match = LINE.match(line.strip())
            if not match or "=" not in match.group(3):
                continue
            bench, corner, rest = match.groups()
            for pair in rest.split(", "):
                name, _, number = pair.partition("=")
                try:
                    values[(bench, name, corner)] = float(number)
                except ValueError:
                    values[(bench, name, corner)] = number
    return values


def csv_table(header, lines):
    out = [".. csv-table::", "   :header: " + ", ".join(f'"{title}"' for title in header), ""]
    out += ["   " + ", ".join(cells) for cells in lines]
    return "\n".join(out)


def cell(value, form):
    if value is None:
        return "not printed"
    if isinstance(value, str):
        return value
    return form.format(value)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    rows = read_rows(argv[1])
    blocks = read_blocks(argv[2])
    corners = list(dict.fromkeys(corner for (_, corner) in rows))
    if not corners or not blocks:
        print("table: no rows or no block figures found", file=sys.stderr)
        return 1

    lines = [[corner] + [cell(None if rows.get((row, corner)) is None else
                              rows[(row, corner)] * SCALE.get(row, 1), form)
                         for row, _, form in ROWS] for corner in corners]
    print(csv_table(["Corner"] + [title for _, title, _ in ROWS], lines))
    print()
    lines = [[corner] + [cell(blocks.get((bench, name, corner)), form)
                         for bench, name, _, form in BLOCK_FIGURES] for corner in corners]
    print(csv_table(["Corner"] + [title for _, _, title, _ in BLOCK_FIGURES], lines))
    print()
    lines = [[corner] + [cell(blocks.get((bench, name, corner)), form)
                         for bench, name, _, form in MODE_FIGURES] for corner in corners]
    print(csv_table(["Corner"] + [title for _, _, title, _ in MODE_FIGURES], lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
