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

Both make targets first run ``signoff sim`` on signoff/channel.toml at tt, slow and
fast with two simulations at a time, into build/records/thd or build/records/noise.
Each target takes under a minute.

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
drift alone, from the same model in the same mode, subtracted. The distortion is the
rms of the difference between the two responses over the windows from 2 ms before to
8 ms after each spike, against the rms of the linear response there.

The record has no limit. It fails only when a corner cannot be run or measured.

Run of 2026-12-24 at commit 7eac2ad, ``make thd``, which runs::

   signoff sim signoff/channel.toml model --corner tt,slow,fast --samples 0 -j 2 --out build/records/thd
   build/venv/bin/python -m nerveband.records thd build/records/thd --corner tt,slow,fast

Every corner ran. The DDA is the drawn cell's extracted netlist, and the bias, servo
and divider are schematic.

.. csv-table::
   :header: "Figure", "tt", "slow", "fast"

   "Worst THD, harmonics 2 to 5 (dB)", -104.4, -103.6, -106.0
   "Window of the worst THD (s)", 1.10, 1.10, 1.10
   "THD at 0 mV, before the ramp (dB)", -121.5, -121.4, -122.4
   "THD at 50 mV, after the ramp (dB)", -121.1, -121.1, -121.6
   "Tone gain at 0 mV (dB)", 26.126, 26.037, 26.200
   "Tone gain at 50 mV (dB)", 26.120, 26.032, 26.193
   "Spike distortion, 50 uV (dB)", -66.5, -68.2, -64.1
   "Spike distortion, 100 uV (dB)", -66.5, -68.1, -64.1
   "Spike distortion, 200 uV (dB)", -66.1, -67.3, -64.0
   "Spike distortion, 500 uV (dB)", -61.2, -60.8, -61.5
   "Peak of out, 500 uV spike (mV)", 11.10, 10.98, 11.19

.. csv-table:: THD in each window
   :header: "Start (s)", "Offset (mV)", "tt (dB)", "slow (dB)", "fast (dB)"

   0.05, 0.0, -121.5, -121.4, -122.4
   0.30, 1.2, -113.4, -112.7, -114.7
   0.70, 10.3, -106.1, -105.3, -107.7
   1.10, 25.0, -104.4, -103.6, -106.0
   1.50, 39.7, -106.2, -105.4, -107.8
   1.90, 48.8, -113.7, -113.0, -114.9
   2.50, 50.0, -121.1, -121.1, -121.6

The tone gain is 0.02 dB under the model's small-signal gain (model_gain_db of the
same run is 26.146, 26.059 and 26.218 dB), which is the error of the 5 us step.

THD follows the ramp's slope and not the offset itself. The servo must carry a
current that is proportional to the slope, so out sits away from the servo's rest
point, on the curved part of its tanh transfer, and a second harmonic appears. At a
constant offset of 0 or 50 mV the THD is the same.

From 50 to 200 uV the spike distortion hardly changes with amplitude, because most of
it is a gain difference and not a curve. The input pair's slope falls with the offset,
as the tone gain shows (0.006 dB lower at 50 mV, or -63 dB as a fraction), while the
linear model keeps the slope at 0 mV. At 500 uV out swings 11 mV and the servo's tanh
adds its own distortion.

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

Run of 2026-12-24 at commit 7eac2ad, ``make noise-record``, which runs::

   signoff sim signoff/channel.toml model noise --corner tt,slow,fast --samples 0 -j 2 --out build/records/noise
   build/venv/bin/python -m nerveband.records noise build/records/noise --corner tt,slow,fast

Every corner ran and passed.

.. csv-table::
   :header: "Figure", "tt", "slow", "fast"

   "Largest band deviation (dB)", -0.23, -0.23, -0.22
   "Band of the largest deviation (Hz)", 100, 100, 100
   "Record at out, 100 Hz to 5 kHz (uVrms)", 132.69, 126.30, 143.21
   "Channel at out, 100 Hz to 5 kHz (uVrms)", 133.51, 127.11, 144.04
   "Result (limit 1 dB)", pass, pass, pass

.. csv-table:: Deviation of each band
   :header: "Band (Hz)", "tt (dB)", "slow (dB)", "fast (dB)"

   100, -0.23, -0.23, -0.22
   126, -0.08, -0.08, -0.07
   158, 0.05, 0.05, 0.05
   200, 0.15, 0.15, 0.15
   251, -0.13, -0.14, -0.13
   316, 0.04, 0.04, 0.05
   398, -0.01, -0.02, -0.01
   501, 0.19, 0.18, 0.19
   631, -0.02, -0.02, -0.01
   794, -0.10, -0.10, -0.09
   1000, -0.12, -0.13, -0.11
   1259, 0.09, 0.09, 0.10
   1585, -0.06, -0.07, -0.05
   1995, -0.05, -0.06, -0.04
   2512, 0.00, -0.01, 0.01
   3162, -0.13, -0.14, -0.12
   3981, -0.17, -0.17, -0.17
   5012, -0.18, -0.16, -0.19

Below 3 kHz the deviations scatter about zero, and the scatter repeats from corner to
corner because every corner uses the same seed. It is the estimate's own spread, which
is largest in the narrow low bands. From 3 to 5 kHz the record sits 0.1 to 0.2 dB low
at every corner. There the model's upper corner is about 1 % below the channel's (the
model bench's f_high_error_pct in the same run is 0.94, 0.74 and 1.17 %), and the
implicit step of ``transient()`` at 5 us, against the divider's r2 c2 of 32 us at tt,
loses a little more gain near the corner.
