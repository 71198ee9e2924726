"""Types out netlist/feedback.spice, whose R2 is nineteen equal units in series."""
from pathlib import Path

UNITS = 19
UNIT = "rppd w=1u l=389u"
C2_UNITS = 4
C2_UNIT = "cap_cmim w=52.9u l=52.9u"


def netlist():
    lines = ["* feedback divider, 1/beta = 1 + r2/r1 = 20, upper corner from r2 c2",
             "* typed out by make_feedback.py, edit that and run it again", "",
             ".subckt feedback out tap vcm vss", "",
             "* r2, nineteen units matched to r1, so the gain ratio holds whatever the sheet resistance",
             "* every body lies in one n-well on vcm, which keeps their 1.1 pF off vss"]
    nodes = ["out"] + [f"r2_{index}" for index in range(1, UNITS)] + ["tap"]
    for index in range(UNITS):
        note = "  ; 100 kohm unit, 385 squares" if index == 0 else ""
        lines.append(f"xr2_{index + 1} {nodes[index]} {nodes[index + 1]} vcm {UNIT}{note}")
    lines += ["", "* r1, one unit to vcm", f"xr1 tap vcm vcm {UNIT}", "",
              "* c2, four 4.2 pF units across r2, 1.9 mohm x 16.8 pF = 32 us for f_p near 5 kHz",
              "* top plates on tap, bottom plates on out where their substrate capacitance is driven"]
    lines += [f"xc2_{index + 1} tap out {C2_UNIT}" for index in range(C2_UNITS)]
    lines += ["", "* vss reaches only the substrate tie in the layout", "", ".ends feedback"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("feedback.spice").write_text(netlist())
