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

Schematic figures of the transistor channel, from the `signoff run
signoff/channel.toml` that `.ci/run` made on a clean clone on 2026-12-23
(build/signoff/channel/spec/values.csv). Mismatch rows take ten fixed-seed
samples at tt. Nothing is drawn or extracted yet, and the Python model is not
built, so no figure here is extracted or model.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Midband gain at 1 kHz | 25 to 27 dB | 26.58 | 26.50 | 26.65 |
| Midband gain, mismatch samples | 25 to 27 dB | 26.47 to 26.64 | | |
| Upper -3 dB corner | 3.5 to 7 kHz | 4.88 | 4.09 | 5.90 |
| Lower -3 dB corner | 30 to 300 Hz | 90.8 | 86.7 | 91.3 |
| Input noise, 100 Hz to 5 kHz | at most 14 uVrms | 7.23 | 7.05 | 7.63 |
| Phase margin, full feedback, 2 pF | at least 55 deg | 73.5 | 78.2 | 66.5 |
| Gain drop at +-50 mV electrode offset | at most 1 dB | 0.023 | 0.019 | 0.028 |
| Gain drop, mismatch samples, worst | at most 1 dB | 0.052 | | |
| Power at 3.3 V, 27 C | at most 100 uW | 64.9 | 64.8 | 65.0 |
| Recovery from a 50 mV offset step | at most 40 ms | 1 | 1 | 1 |
| Power-up until the tone is in band | at most 1000 ms | 1 | 1 | 1 |
| CMRR at 1 kHz, mismatch samples, worst (stretch) | at least 70 dB | 90.2 | | |
| PSRR from vdd at 1 kHz (stretch) | at least 50 dB | 86.5 | 87.1 | 85.8 |
| PSRR from vss at 1 kHz (stretch) | at least 50 dB | 56.2 | 56.7 | 55.7 |

Recovery and power-up are resolved to one tone period (1 ms). out stays inside
its swing through a 50 mV step at every corner, so the tone is back in band one
period after the step while the servo is still moving nn. In the same
run's ten mismatch samples of the offset bench, out rests between -2.6 and
+4.9 mV from vcm at 0 and +-50 mV of electrode offset (sigma 2.3 mV at zero
offset), against the bench's 30 mV check.

The servo's C_s has its bottom plates on nn, so the layout must draw a metal4
plate tied to vcm under them. The schematic carries that plate's estimated
loads. Without it the PSRR from vss fell to 38 dB in a design run. What is not met or not
built yet is listed in `signoff/pending`.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. It runs the benches at every corner and holds
  each figure to the specification. Only a last line of SIGNOFF PASS is signed
  off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout 0.30 with the kit's PCell library, for the DDA's layout.
- Python 3 with numpy, scipy and pytest, which `make setup` installs.

## Use

Two commands do all the set-up on a fresh machine:

```
make tt      # the channel benches at the typical corner, one line each
make test    # the measurement tests, signoff run on each configuration, the pending list
```

`.ci/run` calls `make test`. `make blocks` runs the block benches (bias, first
stage, open-loop DDA, headroom, servo sweep and sign) at the three corners.
`make layout` draws the DDA into build/gds/dda.gds, which `signoff run
signoff/dda.toml` checks and extracts, and `make layout-png` redraws
doc/dda_layout.png from it.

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
| Follower phase margin, extracted, 2 pF (deg) | 72.3 | 77.5 | 65.1 |

The drawn cell is 18,560 um2, with 1.21 pF of extracted wiring capacitance.
pp and pn couple 0.4 fF into nn in the extracted netlist, and the channel's CMRR
at 1 kHz on it is 85.5 dB at tt, worst over ten mismatch samples.

## Files

| Folder | Holds |
|---|---|
| netlist/ | The block subcircuits (bias, dda_first_stage, dda_second_stage, dda, feedback, servo) and channel.spice, which only wires them. feedback.spice is typed out by make_feedback.py, and a test holds the two equal. |
| bench/ | The ngspice decks, the electrode model and the supply fixture. |
| nerveband/ | The raw-file reader, the measurements and the post scripts of the channel benches. |
| layout/ | dda.py, which draws the DDA, and plot.py, which draws its picture. |
| signoff/ | channel.toml, dda.toml (the drawn DDA), their locked limits files and the pending list. |
| tests/ | pytest for the measurements, inputs in tests/cases and planted faults in tests/faults. |
| doc/ | The design review table and the design failures. |
