# gavdda-nerve-band

gavdda-nerve-band is the recording channel of an implantable nerve-interface chip,
in IHP SG13G2 with sg13_hv devices. It amplifies the difference between two
electrodes by 26 dB from about 100 Hz to 5 kHz with under 14 uVrms of input
noise, from a 2.7 to 3.6 V supply over 0 to 70 C.

The channel is a band-pass amplifier built on a differential difference amplifier
(DDA) whose output is A((pp - pn) - (np - nn)). The electrodes drive pp and pn, a
divider on the output drives np, and a DC servo drives nn. The upper corner is set
by an rppd and cap_cmim network in the divider (R2 with C2 across it, R1 to vcm)
and not by the DDA's gain-bandwidth, so the band holds against bias, process and
temperature. The servo integrates vcm - out onto C_s, which sets the lower corner
and absorbs the electrodes' DC offset.

```
 inp --[electrode]--+                          +-------------+----- out (2 pF next stage)
                    |    +----------------+    |             |
                    +----| pp             |    |       R2 || C2   rppd, cap_cmim
 inn --[electrode]-------| pn     DDA     |----+             |
                         | np             |<------------ tap-+
            +----------->| nn             |                  R1   rppd
            |            +----------------+                  |
            |                                                vcm
            +--- nn <--- servo: Gm_s on (vcm - out), 1:1120 division, C_s to vcm
 iref (1 uA out of the pin) --- bias: cascode PMOS mirror ---> vbp, vbpc
```

## Results

The table marks each figure with where it comes from. The schematic columns are
the channel with the DDA's schematic and its estimated wire loads, from `signoff
sim crossings/crossings.toml` of every bench at commit 5de06ce (2026-12-24), after
the bias and nodeset repairs and before R2 was cut from 20 to 19 units, so its
gain sits 0.43 dB higher. Its mismatch rows are `signoff sim
signoff/channel.toml ac offset cmrr --corner tt` at the same commit. The
extracted columns are the channel on the drawn DDA's extracted netlist, from
`signoff run signoff/channel.toml` at commit 99e8483 (2026-12-24), which gave the
same figures as the `make crossings` run at commit 63c98b2 at these three
corners. signoff's values.csv labels these rows schematic, because the bias,
servo and divider in them are still schematic. The model columns are the Python
model's, from the model bench of the same run, whose parameters are fitted to
block simulations at each corner. Mismatch rows take ten fixed-seed samples at
tt. doc/datasheet.rst holds the whole table with the settling, the mismatch
statistics, the crossings and the area.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Model tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz (dB) | 25 to 27 | 26.58 | 26.50 | 26.65 | 26.15 | 26.07 | 26.22 | 26.15 | 26.06 | 26.22 |
| Midband gain, mismatch samples (dB) | 25 to 27 | 26.47 to 26.64 | | | 26.09 to 26.26 | | | | | |
| Upper -3 dB corner (kHz) | 3.5 to 7 | 4.88 | 4.09 | 5.90 | 4.89 | 4.09 | 5.91 | 4.84 | 4.06 | 5.84 |
| Model against extracted, upper corner (%) | at most 10 | | | | | | | 0.94 | 0.74 | 1.17 |
| Lower -3 dB corner (Hz) | 30 to 300 | 90.8 | 86.7 | 91.2 | 86.4 | 82.5 | 86.8 | 86.2 | 82.3 | 86.6 |
| Input noise, 100 Hz to 5 kHz (uVrms) | at most 14 | 7.23 | 7.05 | 7.63 | 7.23 | 7.04 | 7.62 | | | |
| Input noise density at 1 kHz (nV/rtHz) | | | | | 104.4 | 102.4 | 109.5 | 104.5 | 102.5 | 109.7 |
| Phase margin, full feedback, 2 pF (deg) | at least 55 | 73.6 | 78.2 | 66.6 | 71.8 | 76.9 | 64.6 | | | |
| Gain drop at +-50 mV electrode offset (dB) | at most 1 | 0.024 | 0.019 | 0.028 | 0.024 | 0.020 | 0.028 | | | |
| Gain drop, mismatch samples, worst (dB) | at most 1 | 0.053 | | | 0.035 | | | | | |
| Power at 3.3 V, 27 C (uW) | at most 100 | 64.9 | 64.8 | 64.9 | 64.9 | 64.8 | 64.9 | | | |
| Recovery from a 50 mV offset step (ms) | at most 40 | 1 | 1 | 1 | 1 | 1 | 1 | | | |
| out within 10 mV after a 50 mV step (ms) | | | | | 21 | 24 | 20 | 22 | 24 | 20 |
| Power-up until the tone is in band (ms) | at most 1000 | 1 | 1 | 1 | 1 | 1 | 1 | | | |
| CMRR at 1 kHz, mismatch samples, worst (dB, stretch) | at least 70 | 90.1 | | | 85.5 | | | | | |
| PSRR from vdd at 1 kHz (dB, stretch) | at least 50 | 86.5 | 87.1 | 85.8 | 60.1 | 60.9 | 59.2 | | | |
| PSRR from vss at 1 kHz (dB, stretch) | at least 50 | 56.2 | 56.7 | 55.7 | 54.7 | 55.2 | 54.2 | | | |

Recovery and power-up are resolved to one tone period (1 ms). out stays inside
its swing through a 50 mV step at every corner, so the tone is back in band one
period after the step while the servo is still moving nn. The servo's own
settling shows in settle_ms of the step and startup benches: out is back within
10 mV of its final level 21 / 24 / 20 ms after a 50 mV step and 26 / 29 / 23 ms
after power-up with 50 mV of electrode offset, at tt, slow and fast on the
extracted DDA.
doc/crossings.rst has every row at the nine crossings that CI does not run.

The extracted DDA costs CMRR and PSRR from vdd. Both come from capacitance onto
nn, the servo's 47 pF integrating node (see Layout). The servo's C_s has its
bottom plates on nn, so the servo's layout must draw a metal4 plate tied to vcm
under them. The schematic carries that plate's estimated loads. Without it the
PSRR from vss fell to 38 dB in a design run. `signoff/pending` lists what is not
met or not built yet, and it is empty.

## Model

nerveband/model.py is the channel's model, in its equations:

```
out / (inp - inn) = k / (beta + S + 1/A)
1/beta = 1 + (R2/R1) / (1 + j f/f_p)
A = A0 / ((1 + j f/f_p1)(1 + j f/f_p2))
S = (Gm_s / (1 + j f/f_gm) - j 2 pi f C_nn,out) / (j 2 pi f (C_s + C_nn) + G_nn)
```

k is the input pair's gain over the feedback pair's, and S is the fall of nn per
volt of out. The input-referred noise density is the root sum of squares of the
electrodes', the DDA's, the divider's and the servo's shares. A time-domain form
holds the DDA at its dc gain with its measured pair transfer and output swing,
and the servo as a tanh on each side, for the servo's settling and the long
records.

The model bench (`model` in signoff/channel.toml, nerveband/model_bench.py) runs
three block decks in bench/model through signoff's corner header and cells: the
DDA (Tian's loop gain at full feedback, the pair ratio, the pair transfer over
+-80 mV, its noise, its swing and the feed from out into its nn pin), the divider
(its transfer to the tap and the noise there) and the servo (its dc transfer, the
phase of Gm_s, the admittance at nn and its noise current). It fits the
parameters, runs the channel's own ac and noise benches beside them, and prints
f_high_error_pct for the model_f_high row with the gain, both corners, the noise
density at 1 kHz and the step settling from both. The searches it uses (servo
transfer, output swing, loop crossings and phase margin) are tested functions in
nerveband/measure.py, which the block benches use as well. The fitted parameters
go to model.json in the bench's run folder, which nerveband/records.py reads.

## Checks

`make test` runs, in order: the pytest suite (measurements, raw-file reader,
post scripts, the model and its records, the area estimate, curves, the feedback
generator and the LU.b script), `make
layout`, the own LU.b measurement on the drawn DDA, the block benches at tt,
slow and fast, `signoff run` on signoff/channel.toml and signoff/dda.toml, and
prints the pending list. signoff/dda.toml holds the drawn DDA to the kit's DRC
deck with the recommended rules switched on, to LVS against netlist/dda.spice,
and to the follower's phase margin on its extracted netlist at the three corners.
signoff/channel.toml holds every row of the specification on the channel with
the extracted DDA, and the model's upper corner to within 10% of the channel's.

`make release` runs `signoff run --release` on both configurations, which allows
nothing open. Its run of 2026-12-24 at commit f6bf47b ended SIGNOFF PASS on
signoff/channel.toml and on signoff/dda.toml, in 2 minutes on 8 cores.

- The wide-metal spacing rules of the specification (M1.e, M1.f, Mn.e, Mn.f and
  TM2.bR) are in the kit's DRC deck with the specification's widths, runs and
  spaces, and that deck runs with the recommended rules on, so the project does
  not measure them again.
- The kit's deck implements LU.b so that an N+ shape passes when any part of it
  is near a substrate tie. The specification asks that every part is within
  20 um. layout/lu_b.py measures that form on build/gds/dda.gds (N+ active
  outside an n-well, less the ties grown by 20 um, must be empty) and prints the
  farthest N+ point's distance to its nearest tie, 9.15 um on the drawn DDA.

Three planted faults are [[fault]] entries, each a patch in tests/faults that
signoff applies to a copy: R1 with a dropped digit, caught by the gain row, one
C2 unit with a dropped digit in its width, caught by the upper-corner row at
fast, and a feedback-pair well tied to the other pair's tail in layout/dda.py,
caught by LVS.

Not checked:

- Antennas and the voltage across each device, which signoff does not check.
  Every device is sg13_hv and the supply is at most 3.6 V.
- The bias, servo and divider are not drawn. They are simulated from their
  schematics with estimated wire loads, and their area is an estimate, the sum
  of their devices (`python -m nerveband.area netlist/*.spice`).
- The channel benches give nodes inside the drawn DDA by their extracted names
  (doc/failures.rst, nodesets lost on the extracted DDA), so they run only on
  the extracted DDA and no longer on its schematic.
- The first-stage bench simulates the stage's own schematic without wire loads,
  because the drawn DDA has no first-stage subcircuit. Its figures are
  schematic.
- The crossings are not run in CI. `make crossings` runs them, and
  doc/crossings.rst records its results.
- signoff takes the model bench's figures as printed, because it is a command
  of the project's own. That its figures come from the block simulations of the
  same run rests on nerveband/model_bench.py and its tests, not on signoff.
- The model's long records (THD on a drifting offset and a 20 s noise record)
  are not run in CI. `make thd` and `make noise-record` run them, and
  doc/model_records.rst records their results.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds
  each figure to the specification. Only a last line of SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 with the kit's PCell library, for the DDA's layout.
- Python 3 with venv. `make setup` installs numpy, scipy, pytest, klayout and
  matplotlib into build/venv, and every Python step runs from there.

## Use

Two commands do all the set-up on a fresh machine:

```
make tt      # the channel benches at the typical corner, one line each
make test    # the measurement tests, signoff run on each configuration, the pending list
```

`.ci/run` calls `make test`. `make blocks` runs the block benches (bias, first
stage, open-loop DDA, headroom, servo sweep and sign) at the three corners,
`make lu-b` measures LU.b on the drawn DDA, and `make crossings` runs every row
and block bench at the nine crossings (about 10 minutes on 8 cores).
`make thd` and `make noise-record` run the model's long records at tt, slow and fast
(under a minute each), and doc/model_records.rst records their results.
`make layout` draws the DDA into build/gds/dda.gds, which `signoff run
signoff/dda.toml` checks and extracts. `make curves` (about 2 minutes) runs the
ac bench at tt, slow and fast and the noise, step and startup benches at tt
into build/curves, and nerveband/curves.py draws from those runs and from
build/gds/dda.gds the pictures in doc (ac_corners.png, noise_density.png,
step_startup.png and dda_layout.png). Each picture names in its PNG text the
script, the benches, the corners and the commit it was drawn from.

## Layout

The DDA is drawn by layout/dda.py with the kit's PCells and its own wires. Each
input pair is interdigitated ABBA in units of four fingers, and each pair is
split over two n-wells on the diagonal of a two-by-two array. Every pair well is
tied by ntap to its own tail, with 2.5 um between wells on different nets, and
the degeneration legs lie beside the pair's left well. The tails, cascodes and
the second-stage load share one n-well on vdd. The NMOS load and driver sit
between two ptap rows on vss, so no part of their N+ is more than 9.2 um
from a tie. Rz is three straight rppd segments in series (3 x 66.67 um), and Cc
is one 28 x 28 um cap_cmim with its bottom plate on out.

Each row of devices has horizontal Metal3 tracks, and a net that leaves its row
runs on a vertical Metal4 spine at the left edge, where every port is labelled.
nn has the outer spine, and the vss spine runs beside it over its whole length.
In the channel nn is a servo node of about 47 pF at a very high impedance. A few
fF from out or np close a positive loop through the DDA. Capacitance from a net
that carries the inputs' common mode (pp, pn and the first pair's sources and
tail) moves nn by its ratio to 47 pF, and nn enters the DDA with the electrodes'
weight, so the CMRR falls to about 20 log(47 pF / C). With nn's gate track beside
pp it was 64 dB.

The gate tracks under each row therefore run nn, vdd, pp, pn, vdd, np from the
bottom up, and the upper row has one more vdd track below nn. Each gate reaches
only its own track, through a Metal1 neck one track wide. In the upper row the
first pair's source tracks cross the feedback pair's well, so a Metal2 plate on
tail_b lies between them and nn's gates, and the tail track that crosses the
other well takes the outer position. The shields are on vdd, because the PSRR
from vss has the smaller margin.

![DDA layout](doc/dda_layout.png)

| Figure | tt | slow | fast |
|---|---|---|---|
| Follower phase margin, extracted, 2 pF (deg) | 72.4 | 77.5 | 65.1 |

The figures are from `signoff run signoff/dda.toml` in the clean-clone CI run of
2026-12-24. The drawn cell is 18,560 um2, with 1.21 pF of extracted wiring
capacitance.
pp and pn couple 0.4 fF into nn in the extracted netlist, and the channel's CMRR
at 1 kHz on it is 85.5 dB at tt, worst over ten mismatch samples.

## Files

| Folder | Holds |
|---|---|
| netlist/ | The block subcircuits (bias, dda_first_stage, dda_second_stage, dda, feedback, servo) and channel.spice, which only wires them. feedback.spice is typed out by make_feedback.py, and a test holds the two equal. |
| bench/ | The ngspice decks, the electrode model and the supply fixture. |
| nerveband/ | The raw-file reader, the measurements, the post scripts of the benches, the model (model.py, its bench model_bench.py and its records records.py), the area estimate and curves.py, which draws the pictures in doc. |
| layout/ | dda.py, which draws the DDA, and lu_b.py, which measures LU.b. |
| signoff/ | channel.toml, dda.toml (the drawn DDA), their locked limits files and the pending list. |
| crossings/ | crossings.toml, which adds the nine crossings to the channel's configuration, and table.py, which prints the tables of doc/crossings.rst. |
| tests/ | pytest for the measurements, inputs in tests/cases and planted faults in tests/faults. |
| doc/ | The datasheet, the design review tables, the design failures, the crossings, the model's records, the curves and the layout picture. |
