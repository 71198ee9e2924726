Model records
=============

The channel's Python model (nerveband/model.py) runs the records that are too long
for the transistors in CI. Its parameters come from the model bench, which simulates
the DDA, the divider and the servo on their own at one corner and fits the model to
them. ``transient()`` is the model's time-domain form, with the DDA's measured pair
transfer, its output swing and the servo's tanh transfer, and with ``linear=True``
all three are linear. nerveband/records.py runs the records on the model.json of each
corner and exits with 1 when a corner fails or cannot run. Each record runs on a 5 us
grid, which is also the model's time step.

Each make target first runs ``signoff sim`` on signoff/channel.toml at tt, slow and
fast with two simulations at a time, into build/records/thd, build/records/noise or
build/records/step_train. Each target takes under a minute.

THD on a drifting offset
------------------------

The electrode offset rises from rest at 0 mV to 50 mV along a raised cosine that
starts at 0.1 s and lasts 2 s. Its slope is steepest (39 mV/s) at 1.1 s. The signals
ride on it in separate runs of 2.6 s each.

A 100 uV tone at 1 kHz is fitted over 20 whole periods in seven windows, before,
along and after the ramp. Each fit holds the sine and cosine of the tone and of its
harmonics 2 to 5 with a cubic in time, which takes up the drift. THD is the power of
harmonics 2 to 5 against the fundamental, and the worst window is reported. No window
starts within 0.2 s of the ramp's ends, because each end steps the ramp's curvature
and the servo's answer to that is an exponential of a few ms that the cubic cannot
follow.

The spikes are the first derivative of a Gaussian with sigma 0.25 ms, whose two peaks
of opposite sign are 0.5 ms apart. Ten of them, 0.25 s apart from 0.3 s,
span the ramp. Each amplitude (50, 100, 200 and 500 uV peak) runs with
``linear=False`` and with ``linear=True``, and each run has the response to the
drift alone, from the same model in the same mode, subtracted. The windows run from
2 ms before to 8 ms after each spike. Three figures are given. The difference is the
rms of nonlinear minus linear over the windows, against the rms of the linear
response there. The linear response is then scaled to the nonlinear one by least
squares in each window, which takes up the gain that the offset sets at that spike.
The gain figure is the largest of those scales in dB, and the shape figure is the
difference that is left, against the same linear rms.

The record has no limit. It fails only when a corner cannot be run or measured.

Run of 2026-12-24 at commit 2106f6c, ``make thd``, which runs::

   signoff sim signoff/channel.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/records/thd
   build/venv/bin/python -m nerveband.records thd build/records/thd --corner tt,slow,fast

Every corner ran. The DDA is the drawn cell's extracted netlist, and the bias, servo
and divider are schematic.

.. csv-table::
   :header: "Figure", "tt", "slow", "fast"

   "Worst THD, harmonics 2 to 5 (dB)", -104.3, -103.5, -105.9
   "Window of the worst THD (s)", 1.10, 1.10, 1.10
   "THD at 0 mV, before the ramp (dB)", -121.3, -121.2, -122.2
   "THD at 50 mV, after the ramp (dB)", -120.9, -120.9, -121.4
   "Tone gain at 0 mV (dB)", 26.152, 26.067, 26.221
   "Tone gain at 50 mV (dB)", 26.146, 26.062, 26.214
   "Spike difference, 50 uV (dB)", -66.5, -68.2, -64.1
   "Spike difference, 500 uV (dB)", -61.2, -60.7, -61.5
   "Spike gain change, largest (dB)", 0.0058, 0.0047, 0.0076
   "Spike shape, 50 uV (dB)", -86.4, -85.0, -88.2
   "Spike shape, 100 uV (dB)", -80.8, -79.5, -82.6
   "Spike shape, 200 uV (dB)", -73.7, -72.6, -75.5
   "Spike shape, 500 uV (dB)", -62.2, -61.3, -64.0
   "Peak of out, 500 uV spike (mV)", 11.13, 11.02, 11.21

.. csv-table:: THD in each window
   :header: "Start (s)", "Offset (mV)", "tt (dB)", "slow (dB)", "fast (dB)"

   0.05, 0.0, -121.3, -121.2, -122.2
   0.30, 1.2, -113.2, -112.5, -114.6
   0.70, 10.3, -106.0, -105.2, -107.6
   1.10, 25.0, -104.3, -103.5, -105.9
   1.50, 39.7, -106.1, -105.3, -107.7
   1.90, 48.8, -113.5, -112.9, -114.8
   2.50, 50.0, -120.9, -120.9, -121.4

The tone gain at 0 mV lies within 0.01 dB of the model's small-signal gain
(model_gain_db of the same run is 26.146, 26.059 and 26.218 dB). The time-domain
model holds the DDA at its dc gain, which reads that much high at 1 kHz.

THD follows the ramp's slope and not the offset itself. The servo must carry a
current that is proportional to the slope, so out sits away from the servo's rest
point, on the curved part of its tanh transfer, and a second harmonic appears. At a
constant offset of 0 or 50 mV the THD is the same.

The plain difference hardly changes from 50 to 200 uV, because most of it is a gain
difference and not a curve. The input pair's slope falls with the offset, as the tone
gain shows (0.006 dB lower at 50 mV, or -63 dB as a fraction), while the linear model
keeps the slope at 0 mV. With that gain taken up per spike, the change of shape falls
by 6 dB for each halving of the amplitude, as a second-order term does, from -62 dB at
500 uV to -86 dB at 50 uV at tt. At 500 uV out swings 11 mV, and the servo's tanh
carries most of it.

Long noise record
-----------------

A record of 20 s of the input-referred noise is made by shaping white Gaussian noise
(numpy's default generator, seed 20261224) in the frequency domain until its
one-sided density is ``model.input_noise(p, f)`` in every bin but DC. It drives
``transient()`` with ``linear=False``. The first 0.25 s of out is dropped, because the
model starts from rest, and the rest goes to ``scipy.signal.welch`` with a Hann window
of 2^16 samples (3.05 Hz bins).

The record's density and the channel's onoise_spectrum from the noise bench at the
same corner are each integrated over the base-10 third-octave bands centred from
100 Hz to 5012 Hz (18 bands, each density squared taken as a power law between its
points). A band deviation is 20 log of the record's band rms over the channel's. The
record fails at a corner when any band deviates by more than 1 dB.

Run of 2026-12-24 at commit 2106f6c, ``make noise-record``, which runs::

   signoff sim signoff/channel.toml model noise --corner tt,slow,fast --samples 0 -j 2 --out build/records/noise
   build/venv/bin/python -m nerveband.records noise build/records/noise --corner tt,slow,fast

Every corner ran and passed.

.. csv-table::
   :header: "Figure", "tt", "slow", "fast"

   "Largest band deviation (dB)", -0.23, -0.23, -0.22
   "Band of the largest deviation (Hz)", 100, 100, 100
   "Record at out, 100 Hz to 5 kHz (uVrms)", 133.79, 127.34, 144.37
   "Channel at out, 100 Hz to 5 kHz (uVrms)", 133.51, 127.11, 144.04
   "Result (limit 1 dB)", pass, pass, pass

.. csv-table:: Deviation of each band
   :header: "Band (Hz)", "tt (dB)", "slow (dB)", "fast (dB)"

   100, -0.23, -0.23, -0.22
   126, -0.08, -0.08, -0.07
   158, 0.05, 0.05, 0.05
   200, 0.15, 0.15, 0.15
   251, -0.13, -0.13, -0.13
   316, 0.05, 0.04, 0.05
   398, -0.01, -0.01, -0.01
   501, 0.20, 0.19, 0.20
   631, -0.00, -0.01, -0.00
   794, -0.08, -0.09, -0.08
   1000, -0.10, -0.10, -0.09
   1259, 0.13, 0.13, 0.14
   1585, -0.00, -0.00, -0.00
   1995, 0.03, 0.04, 0.03
   2512, 0.12, 0.13, 0.12
   3162, 0.04, 0.05, 0.03
   3981, 0.05, 0.06, 0.04
   5012, 0.09, 0.10, 0.09

The deviations scatter about zero, and the scatter repeats from corner to corner
because every corner uses the same seed. It is the estimate's own spread, which is
largest in the narrow low bands.

An earlier run at commit 7eac2ad stepped the divider's state by implicit Euler. There
the record sat 0.1 to 0.2 dB low from 3 to 5 kHz at every corner (-0.18 dB in the
5012 Hz band at tt), because that step lost gain near the upper corner. The divider's
state now steps exactly for its input held at the step's mean, and the same bands read
0.04 to 0.09 dB.

Offset step train with fast settle
----------------------------------

The electrode offset steps between 0 and +50 mV every 50 ms, upward first at 0 s, for
twenty steps in 1 s, each with a 10 us edge. Every step is then the 50 mV step of the
fast_settle bench, and the offset leaves rest and returns to it, as it does after a
stimulation pulse, instead of reversing its polarity. A 100 uV tone at 1 kHz runs
throughout. The train runs twice, with fast low throughout and with fast high for 2 ms
from each step.

While fast is high, ``transient()`` takes the servo's fast set of Gm_s, f_gm,
i_source and i_sink. The model bench fits that set from a second pass of
bench/model/servo.sp with fast high, in the same way as the normal set. The current in
the servo's mirror chain carries over each change of state.

The tone's gain is fitted in each whole 1 ms period with ``measure.tone_gains`` (sine,
cosine and a quadratic) and compared with the model's small-signal gain at 1 kHz with
fast low. The figure is the share of the 1000 periods whose gain lies within 1 dB of
it. The record has no limit. It fails only when a corner cannot be run or measured.

Run of 2026-12-24 at commit 69340f7. ``make step-train`` stopped in its layout
prerequisite, because layout/servo.py checks that it draws every device of
netlist/servo.spice and the fast-settle leg is not drawn yet. The target's two commands
were run by hand with ``--schematic``::

   signoff sim signoff/channel.toml model --corner tt,slow,fast --samples 0 -j 2 --schematic --out build/records/step_train
   build/venv/bin/python -m nerveband.records step-train build/records/step_train --corner tt,slow,fast

Every corner ran, and every block is schematic.

.. csv-table::
   :header: "Figure", "tt", "slow", "fast"

   "Tone in band, fast low (%)", 98.0, 98.0, 98.0
   "Tone in band, fast pulses (%)", 96.0, 96.0, 96.0
   "AC gain at 1 kHz, fast low (dB)", 26.154, 26.067, 26.226
   "AC gain at 1 kHz, fast high (dB)", 25.498, 25.688, 25.352
   "Lower corner, fast high (Hz)", 546, 504, 574
   "Settling within 10 mV, fast for 2 ms, model (ms)", 1.76, 1.91, 1.65
   "Settling within 10 mV, fast for 2 ms, channel (ms)", 1.73, 1.86, 1.61

The settling rows are model_fast_settle_ms and channel_fast_settle_ms of the model
bench in the same run. The channel's figure comes from its own fast_settle deck.

.. csv-table:: Servo parameters, fast low and high
   :header: "Parameter", "tt", "slow", "fast", "tt, fast high", "slow, fast high", "fast, fast high"

   "Gm_s (nS)", 1.290, 1.361, 1.161, 8.585, 8.835, 8.000
   "f_gm (kHz)", 8.04, 8.96, 6.71, 80.4, 86.9, 70.1
   "i_source (pA)", 128.1, 126.1, 128.7, 1929, 1908, 1932
   "i_sink (pA)", 128.8, 126.7, 129.3, 1926, 1895, 1926
   "Slew at nn (V/s)", 2.84, 2.55, 3.17, 42.8, 38.3, 47.5

With fast high the output range rises 15 times, f_gm about 10 times and Gm_s only 6.5
to 6.9 times, because the servo's pair leaves weak inversion at fifteen times its
current.

With fast low, only the period that holds the step reads out of band, by 43 to 44
dB, because the fit takes the step itself for tone. out then sits up to 1 V from
rest while the servo slews nn back over about 20 ms, and every other period lies
within 0.3 dB, since out stays inside its swing. With fast pulses, out is back
within 10 mV 1.6 to 1.9 ms after each step, but the period after the step's reads 13
to 18 dB high as well. In that period out falls its last 0.16 to 0.30 V to rest
along a curve that the period's quadratic cannot follow. In a scratch run at commit
69340f7 with the train's own response (the same run without the tone) taken off out,
the tone lay within 0.45 dB of the AC gain in every period at every corner, with
fast pulses or without. The record therefore counts the periods in which out moves
faster than a quadratic, not periods in which the tone is lost. The fast pulse
itself lowers the gain at 1 kHz by 0.4 to 0.9 dB, which is inside the 1 dB.
