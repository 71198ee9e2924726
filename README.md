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
            +--- nn <--- servo: Gm_s on (vcm - out), 1:1120 division, C_s to vcm   <-- fast, pd
 iref (1 uA out of the pin) --- bias: cascode PMOS mirror ---> vbp, vbpc           <-- pd
```

Two vdd-level pins set the channel's modes. A floating pin is held low by a
keeper, which is normal recording.

| fast | pd | Mode |
|---|---|---|
| low | low | normal recording |
| high | low | fast settle: a second tail leg of fourteen units in the servo raises its output range fifteen times and Gm_s about 6.6 times, so out is back within 10 mV of rest about 1.8 ms after a 50 mV electrode step |
| either | high | power-down: vbp and vbpc at vdd, iref open, out held at vcm and C_s holding nn. The chip's controller wakes a channel by releasing pd with fast high for the first 2 ms |

The DDA's nn pin is shielded by tracks on its sh pin, which the channel ties to
vcm. The whole channel is drawn as one tile (see Layout).

## Results

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Model tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz (dB) | 25 to 27 | 26.16 | 26.08 | 26.23 | 26.19 | 26.11 | 26.26 | 26.18 | 26.09 | 26.26 |
| Midband gain, mismatch samples (dB) | 25 to 27 | 26.06 to 26.21 | | | 26.14 to 26.26 | | | | | |
| Upper -3 dB corner (kHz) | 3.5 to 7 | 4.89 | 4.10 | 5.91 | 4.83 | 4.05 | 5.82 | 4.78 | 4.02 | 5.76 |
| Model against extracted, upper corner (%) | at most 10 | | | | | | | 0.92 | 0.74 | 1.10 |
| Lower -3 dB corner (Hz) | 30 to 300 | 90.5 | 86.5 | 91.0 | 86.6 | 83.0 | 86.6 | 86.4 | 82.8 | 86.5 |
| Input noise, 100 Hz to 5 kHz (uVrms) | at most 14 | 7.27 | 7.08 | 7.67 | 7.23 | 7.05 | 7.61 | | | |
| Input noise density at 1 kHz (nV/rtHz) | | 104.7 | 102.6 | 109.9 | 104.4 | 102.4 | 109.5 | 104.5 | 102.5 | 109.6 |
| Phase margin, full feedback, 2 pF and 0.5 pF of wiring (deg) | at least 55 | 71.2 | 76.0 | 64.0 | 68.6 | 73.7 | 61.5 | | | |
| Gain drop at +-50 mV electrode offset (dB) | at most 1 | 0.025 | 0.020 | 0.029 | 0.024 | 0.020 | 0.028 | | | |
| Gain drop, mismatch samples, worst (dB) | at most 1 | 0.054 | | | 0.050 | | | | | |
| Power at 3.3 V, 27 C (uW) | at most 100 | 64.9 | 64.8 | 64.9 | 64.9 | 64.8 | 64.9 | | | |
| Recovery from a 50 mV offset step (ms) | at most 40 | 1 | 1 | 1 | 1 | 1 | 1 | | | |
| out within 10 mV after a 50 mV step (ms) | | 20 | 23 | 19 | 22 | 24 | 20 | 22 | 24 | 20 |
| Power-up until the tone is in band (ms) | at most 1000 | 1 | 1 | 1 | 1 | 1 | 1 | | | |
| CMRR at 1 kHz, mismatch samples, worst (dB, stretch) | at least 70 | 90.2 | | | 87.3 | | | | | |
| PSRR from vdd at 1 kHz (dB, stretch) | at least 50 | 89.3 | 90.1 | 88.2 | 75.3 | 76.0 | 74.5 | | | |
| PSRR from vss at 1 kHz (dB, stretch) | at least 50 | 64.1 | 65.1 | 63.1 | 63.8 | 64.7 | 63.0 | | | |

- Schematic: the four blocks from netlist/, which carry no wire or plate loads
  now that every block is drawn, `signoff sim signoff/channel.toml` of every
  channel bench with `--schematic` at commit 8c322b3 (2026-12-24).
- Extracted: the tile's flat extraction, `signoff run signoff/channel.toml` at
  commit 8c322b3 (2026-12-24), which ended SIGNOFF PASS.
- Model: the Python model from the model bench of that run, fitted to block
  simulations of the leaves' own extractions at each corner.

Mismatch rows take ten fixed-seed samples at tt. Recovery and power-up are
resolved to one tone period (1 ms), because out stays inside its swing through
a 50 mV step and the tone is back in band while the servo is still moving nn.
The servo's own settling is the "out within 10 mV" row, and 26, 29 and 24 ms
after power-up with 50 mV of electrode offset on the tile. The schematic's lower
corner sits 4.5% higher because it lacks the 2.3 pF of plate and wiring that
the drawn servo hangs on nn. Its PSRR from vdd is 14 dB higher, because on the
tile the servo's psense node, a diode at 1 nA, has 65 fF to vcm and vss under
the Metal4 plate and no longer follows vdd exactly at 1 kHz. With those two
capacitors taken out of the tile's extraction, a scratch run at tt gave 82 dB.
doc/crossings.rst has every row at the nine crossings that CI does not run,
and doc/datasheet.rst the whole table with the settling, the mismatch
statistics, the coupling and the area. `signoff/pending` lists what is not met
and why.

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
three block decks in bench/model on the leaves' own extractions, through
signoff's corner header and cells: the DDA (Tian's loop gain at full feedback,
the pair ratio, the pair transfer over +-80 mV, its noise, its swing and the feed
from out into its nn pin), the divider (its transfer to the tap and the noise
there) and the servo (its dc transfer, the phase of Gm_s, the admittance at nn
and its noise current). It fits the parameters, runs the channel's own ac and
noise benches on the tile beside them, and prints f_high_error_pct for the
model_f_high row with the gain, both corners, the noise density at 1 kHz and the
step settling from both. The searches it uses (servo transfer, output swing,
loop crossings and phase margin) are tested functions in nerveband/measure.py,
which the block benches use as well. The fitted parameters go to model.json in
the bench's run folder, which nerveband/records.py reads.

## Checks

`make test` runs, in order: the pytest suite (measurements, raw-file reader,
post scripts, the coupling reader, the block attribution of the flat
extraction, the model and its records, curves, the feedback generator, the
LU.b script and the wide-metal spacing script), `make layout`, the own LU.b and
wide-metal spacing measurements on every drawn cell and the tile, the block
benches at tt, slow and fast, `signoff run` on every configuration in signoff/,
the coupling table and the pending list.

| Configuration | Kind | Drawn | Rows |
|---|---|---|---|
| channel.toml | models | the tile and the four leaves | every row of the specification on the tile's extraction; the block benches and the model on the leaves' |
| dda.toml | analog | dda | follower phase margin on the DDA's extraction |
| servo.toml | analog | servo | lower corner with the drawn servo, the rest schematic |
| feedback.toml | analog | feedback | upper corner with the drawn divider, the rest schematic |
| bias.toml | analog | bias | power with the drawn bias, the rest schematic |
| tile.toml | analog | channel | gain on the tile's extraction |

Every drawn cell is held to the kit's DRC deck with the recommended rules
switched on and to LVS against its schematic. `.ci/run` on a clean clone at
commit ecffc41 (2026-12-25), with an empty HOME, took 903 s on 8 cores and ended
SIGNOFF PASS on every configuration. `make release` runs `signoff run
--release` on every configuration, which allows nothing open.

- The kit's deck holds the wide-metal spacing rules of the specification (M1.e,
  M1.f, Mn.e, Mn.f and TM2.bR) with its widths, runs and spaces, but checks the
  metal against its own wide part with shielding on. A wide line's polygon then
  shields its wide copy, so a space beside a wide line drawn as a polygon of its
  own goes unreported. layout/wide_space.py measures the rules as the
  specification states them, without shielding, and prints each place that
  breaks one. `make wide-space` at commit e63b7b3 (2026-12-25) found none in the
  DDA, the bias, the divider, the servo or the tile.
- The kit's deck implements LU.b so that an N+ shape passes when any part of it
  is near a substrate tie. The specification asks that every part is within
  20 um. layout/lu_b.py measures that form (N+ active outside an n-well, less
  the ties grown by 20 um, must be empty) and prints the farthest N+ point's
  distance to its nearest tie: 9.15 um in the DDA, 5.00 um in the bias and
  17.6 um in the servo and in the tile. The divider has no N+ outside a well,
  which the script says.
- `make coupling` extracts the tile and prints the capacitance between the nets
  that the plan budgets, wiring and zero-bias device junctions apart
  (nerveband/coupling.py). The datasheet carries the table.

Five planted faults are [[fault]] entries, each a patch in tests/faults that
signoff applies to a copy. R1 with a dropped digit is caught by the gain row and
two C2 units with a dropped digit in their width (the slip copied to the next line) by
the upper-corner row at tt and fast.
The divider's layout takes each size from its schematic, so both slips are
drawn too and LVS still matches. A feedback-pair well tied to the other pair's
tail in layout/dda.py is caught by LVS. fast_b and fast_buf swapped on the gates of the
fast leg's switches, so the leg is on while fast is low, raise f_low to about
530 Hz at tt and are caught by the lower-corner row; the servo's layout takes each
gate's net from its schematic, so this slip is drawn too.

Not checked:

- Antennas and the voltage across each device, which signoff does not check.
  Every device is sg13_hv and the supply is at most 3.6 V.
- The first-stage bench simulates the stage's own schematic without wire loads,
  because the drawn DDA has no first-stage subcircuit. Its figures are
  schematic.
- The crossings are not run in CI. `make crossings` runs them, and
  doc/crossings.rst records its results.
- signoff takes the model bench's figures as printed, because it is a command
  of the project's own. That its figures come from the block simulations of the
  same run rests on nerveband/model_bench.py and its tests, not on signoff. The
  model bench runs the channel's ac and noise decks on the tile itself and
  writes their nodesets with the extraction's flat names.
- The model's long records (THD on a drifting offset and a 20 s noise record)
  are not run in CI. `make thd` and `make noise-record` run them, and
  doc/model_records.rst records their results.
- The coupling table's junctions are zero-bias figures from the kit's model
  cards, which overstate a reverse-biased junction. The rppd bodies' own
  capacitance sits in their model and is not in the table.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds
  each figure to the specification. Only a last line of SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 with the kit's PCell library, for the layouts.
- Python 3 with venv. `make setup` installs numpy, scipy, pytest, klayout and
  matplotlib into build/venv, and every Python step runs from there.

## Use

Two commands do all the set-up on a fresh machine:

```
make tt      # the channel benches at the typical corner, one line each
make test    # the measurement tests, signoff run on each configuration, the pending list
```

`.ci/run` calls `make test` and prints how long it took. `make blocks` runs
the block benches (bias, first stage, open-loop DDA, headroom, servo sweep and
sign) at the three corners, `make lu-b` measures LU.b and `make wide-space` the
spaces beside wide metal on every drawn cell,
`make coupling` prints the tile's coupling table, and `make crossings` runs every
row and block bench at the nine crossings (31 minutes on 8 cores).
`make thd` and `make noise-record` run the model's long records at tt, slow and
fast (under a minute each), and doc/model_records.rst records their results.
`make mismatch` runs ac, offset and cmrr with 100 mismatch samples at tt, slow
and fast, and `make step-train` runs the model's step-train record.
`make layout` draws every cell into build/gds and writes the tile's LEF,
build/lef/channel.lef (layout/lef.py: its size, each labelled port's metal as a
pin, the rest of each metal layer as obstruction), which tile.toml hands to
signoff's lef check. The LEF is built, never committed. `make curves` runs the ac bench
at tt, slow and fast and the noise, step and startup benches at tt into
build/curves, and nerveband/curves.py draws from those runs and from the GDS the
pictures in doc (ac_corners.png, noise_density.png, step_startup.png,
dda_layout.png and tile_layout.png). Each picture names in its PNG text the
script, the benches, the corners and the commit it was drawn from.

## Layout

Each block is drawn by a short klayout.db script of its own in layout/ with the
kit's PCells, and layout/channel.py places the four cells as one tile and draws
the nets between them by hand-placed paths. Every port of the tile is labelled
on Metal4 at its bottom edge.

![Tile layout](doc/tile_layout.png)

The DDA is turned over in the tile, so that its spines face the servo across an
8 um channel and nn crosses it straight on Metal3, between two vcm tracks and
over a vcm plate on Metal2. vdd, vbp, vbpc and out cross the channel higher up,
clear of nn, sh, pp, pn and np. The bias sits over the DDA and feeds vbp and
vbpc down the DDA's spines, beside vdd. The divider runs across the top, with
out and tap straight up from the DDA's spines. Supplies, iref, vcm, inp, inn and
out leave at the bottom edge.

| Cell | Script | Size (um) | Area (um2) | Matching and placement |
|---|---|---|---|---|
| DDA | dda.py | 174.5 x 86.5 | 15,097 | Each input pair ABBA in units of four fingers over two wells on the diagonal of a two-by-two array, each well on its own tail. The degeneration legs in one group beside the tails. nn's shields on sh. |
| Servo | servo.py | 223.9 x 148.4 | 33,227 | The pair ABBA in its own well on tail. Diode loads, 1:80 stacks and 1:14 output devices matched as pairs under the six C_s units, which sit over a Metal4 plate on vcm cut into strips over vcm tracks. |
| Divider | feedback.py | 397.0 x 56.0 | 22,232 | 22 rppd segments in one row over an n-well on vcm, R1 among R2's units, a dummy at each end; C2's four units over them. Sizes read from the schematic. |
| Bias | bias.py | 169.6 x 20.0 | 3,398 | The reference pair in its own well, the cascode resistor as eight straight segments. |
| Tile | channel.py | 413.9 x 216.7 | 89,681 | The four cells and the nets between them. |

Areas are `CELL.area_um2` from the signoff runs at commit 8c322b3. The tile
holds 41,969 um2 of MIM. It exceeds the plan's 75,000 um2 because its four cells
alone cover 73,954 um2 and the divider's 397 um row sets its width; this stays
listed in signoff/pending.

In the DDA each row of devices has horizontal Metal3 tracks, and a net that
leaves its row runs on a vertical Metal4 spine at the DDA's edge, where its port
is. nn has the outer spine, with sh beside it, and both the spine and nn's gate
tracks run over Metal2 strips on sh. In the channel nn is a servo node of about
47 pF at a very high impedance, and capacitance from a net moves nn by its ratio
to 47 pF, referred to the input at full weight. The gate tracks under each row
run nn, sh, pp, pn, sh, np from the bottom up, and the feedback pair's wells
reach down under them, so nn's necks and field poly see tail_b rather than the
substrate.

![DDA layout](doc/dda_layout.png)

## Files

| Folder | Holds |
|---|---|
| netlist/ | The block subcircuits (bias, dda_first_stage, dda_second_stage, dda, feedback, servo) and channel.spice, which includes them and wires them. feedback.spice is typed out by make_feedback.py, and a test holds the two equal. |
| bench/ | The ngspice decks, the electrode model and the supply fixture. |
| nerveband/ | The raw-file reader, the measurements, the post scripts of the benches, the coupling reader, the block attribution of the flat extraction, the model (model.py, its bench model_bench.py and its records records.py) and curves.py, which draws the pictures in doc. |
| layout/ | One script for each drawn cell (dda, servo, feedback, bias) and for the tile (channel), lu_b.py, which measures LU.b, and wide_space.py, which measures the spaces beside wide metal. |
| signoff/ | One configuration for the channel, each leaf and the tile, their locked limits files and the pending list. |
| crossings/ | crossings.toml, which adds the nine crossings to the channel's configuration, and table.py, which prints the tables of doc/crossings.rst. |
| tests/ | pytest for the measurements, inputs in tests/cases and planted faults in tests/faults. |
| doc/ | The datasheet, the design review tables, the design failures, the crossings, the model's records, the curves and the layout pictures. |
