import math
from collections import namedtuple
from dataclasses import dataclass, fields

import numpy as np

from .measure import corners, gain_db_at

BOLTZMANN = 1.380649e-23
ELECTRODE_OHM = 10e6
ELECTRODE_F = 1e-9
SWEEP_HZ = np.logspace(-1, 7, 1601)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """The channel's model, each value fitted to a block simulation at one corner."""

    # feedback divider
    inv_beta: float          # 1 + r2/r1
    f_p: float               # 1/(2 pi r2 c2), Hz

    # dda
    a0: float                # dc loop gain at full feedback
    f_p1: float              # dominant pole, Hz
    f_p2: float              # effective second pole, Hz
    pair_ratio: float        # input pair's gain over the feedback pair's, small signal
    pair_poly: tuple         # feedback-pair voltage against input-pair voltage, power series, V
    swing_low: float         # out's linear range about vcm, V
    swing_high: float
    c_nn_out: float          # capacitance from out into the nn pin, F
    c_nn: float              # the nn pin's own capacitance, F

    # servo
    gm_s: float              # S
    f_gm: float              # pole of gm_s, Hz
    i_source: float          # largest current into nn, A
    i_sink: float            # largest current out of nn, A
    v_rest: float            # out - vcm where the servo's current is zero, V
    c_s: float               # F
    g_nn: float              # conductance at nn, S

    # servo with fast settle asserted
    gm_s_fast: float         # S
    f_gm_fast: float         # Hz
    i_source_fast: float     # A
    i_sink_fast: float       # A

    # noise, on one frequency grid
    temp_c: float
    noise_hz: tuple
    dda_noise: tuple         # V/rtHz at the feedback pair
    divider_noise: tuple     # V/rtHz at the tap
    servo_noise: tuple       # A/rtHz into nn

    @classmethod
    def from_dict(cls, values):
        missing = [field.name for field in fields(cls) if field.name not in values]
        if missing:
            raise ModelError(f"parameter set lacks {', '.join(missing)}")
        unknown = sorted(set(values) - {field.name for field in fields(cls)})
        if unknown:
            raise ModelError(f"parameter set has unknown {', '.join(unknown)}")
        converted = {}
        for field in fields(cls):
            value = values[field.name]
            if isinstance(value, (list, tuple)):
                value = tuple(float(item) for item in value)
                if not value:
                    raise ModelError(f"{field.name} is empty")
            else:
                value = float(value)
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{field.name} is not finite")
            converted[field.name] = value
        parameters = cls(**converted)
        parameters.check()
        return parameters

    def to_dict(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}

    def check(self):
        positive = ("inv_beta", "f_p", "a0", "f_p1", "f_p2", "pair_ratio", "gm_s", "f_gm",
                    "i_source", "i_sink", "c_s", "gm_s_fast", "f_gm_fast", "i_source_fast",
                    "i_sink_fast")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, is {getattr(self, name):g}")
        if self.inv_beta <= math.sqrt(2):
            raise ModelError(f"inv_beta {self.inv_beta:g} leaves no upper corner")
        if not self.swing_low < 0 < self.swing_high:
            raise ModelError("the swing must straddle vcm")
        tables = (self.noise_hz, self.dda_noise, self.divider_noise, self.servo_noise)
        if len({len(table) for table in tables}) != 1:
            raise ModelError("noise tables differ in length")
        if any(value <= 0 for table in tables for value in table):
            raise ModelError("noise tables must be positive")
        if np.any(np.diff(self.noise_hz) <= 0):
            raise ModelError("noise frequencies must rise")


# small-signal equations

def beta(p, f):
    """Feedback factor, tap over out."""
    return 1 / (1 + (p.inv_beta - 1) / (1 + 1j * f / p.f_p))


def dda_gain(p, f):
    return p.a0 / ((1 + 1j * f / p.f_p1) * (1 + 1j * f / p.f_p2))


ServoSet = namedtuple("ServoSet", "gm_s f_gm i_source i_sink")


def servo_set(p, fast=False):
    """The servo's transconductance, its pole and its output range, with the fast pin low or high."""
    if fast:
        return ServoSet(p.gm_s_fast, p.f_gm_fast, p.i_source_fast, p.i_sink_fast)
    return ServoSet(p.gm_s, p.f_gm, p.i_source, p.i_sink)


def servo_feedback(p, f, fast=False):
    """Fall of nn per volt of out: gm_s, less the dda's feed from out, into c_s and the pin."""
    servo = servo_set(p, fast)
    s = 2j * math.pi * f
    return (servo.gm_s / (1 + s / (2 * math.pi * servo.f_gm)) - s * p.c_nn_out) / \
        (s * (p.c_s + p.c_nn) + p.g_nn)


def loop_gain(p, f):
    return dda_gain(p, f) * beta(p, f)


def closed_loop(p, f, fast=False):
    """out over the electrode voltage, out = A (k vin - (tap - nn))."""
    return p.pair_ratio / (beta(p, f) + servo_feedback(p, f, fast) + 1 / dda_gain(p, f))


def gain_error(p, f):
    """Shortfall of the gain against k/beta from the dda's finite loop gain, 1/(1 + T) in size."""
    loop = loop_gain(p, f)
    return abs(1 - loop / (1 + loop))


def band(p, fast=False):
    """(f_low, f_high) of closed_loop."""
    return corners(SWEEP_HZ, closed_loop(p, SWEEP_HZ, fast))


def gain_db(p, f=1e3, fast=False):
    return gain_db_at(SWEEP_HZ, closed_loop(p, SWEEP_HZ, fast), f)


# closed forms, with the dda ideal

def f_low_ideal(p):
    return p.gm_s * p.inv_beta / (2 * math.pi * (p.c_s + p.c_nn))


def f_high_ideal(p):
    """Where |1/beta| falls 3 dB below its dc value."""
    return p.f_p * p.inv_beta / math.sqrt(p.inv_beta ** 2 - 2)


def phase_margin_deg(p):
    """Of the dda at full feedback, from its two poles."""
    f = SWEEP_HZ
    magnitude = np.abs(dda_gain(p, f))
    index = np.flatnonzero(magnitude < 1)[0]
    f_unity = np.interp(0.0, np.log(magnitude[[index, index - 1]]), f[[index, index - 1]])
    return 180 - math.degrees(math.atan(f_unity / p.f_p1) + math.atan(f_unity / p.f_p2))


# noise

def _table(p, table, f):
    return np.exp(np.interp(np.log(f), np.log(p.noise_hz), np.log(table)))


def noise_shares(p, f):
    """Input-referred densities in V/rtHz of each block, by name."""
    f = np.asarray(f, dtype=float)
    kt = BOLTZMANN * (p.temp_c + 273.15)
    electrode_real = ELECTRODE_OHM / (1 + (2 * math.pi * f * ELECTRODE_OHM * ELECTRODE_F) ** 2)
    nn_impedance = np.abs(1 / (2j * math.pi * f * (p.c_s + p.c_nn) + p.g_nn))
    return {
        "electrodes": np.sqrt(2 * 4 * kt * electrode_real),
        "dda": _table(p, p.dda_noise, f) / p.pair_ratio,
        "divider": _table(p, p.divider_noise, f) / p.pair_ratio,
        "servo": _table(p, p.servo_noise, f) * nn_impedance / p.pair_ratio,
    }


def input_noise(p, f):
    return np.sqrt(sum(share ** 2 for share in noise_shares(p, f).values()))


def output_noise(p, f):
    return input_noise(p, f) * np.abs(closed_loop(p, f))


# large signal

def pair_transfer(p, v):
    """Feedback-pair voltage that balances v on the input pair."""
    return np.polynomial.polynomial.polyval(v, p.pair_poly)


def servo_current(servo, v):
    """Current into nn for out v above its rest level, a tanh on each side with gm_s at rest."""
    limit = servo.i_sink if v > 0 else servo.i_source
    return -limit * math.tanh(servo.gm_s * v / limit)


def fast_states(t, fast):
    """The fast pin's state at each time, from None (low throughout), an array or a function of t."""
    if fast is None:
        return np.zeros(len(t), dtype=bool)
    states = np.asarray(fast(t) if callable(fast) else fast)
    if states.shape != t.shape:
        raise ModelError(f"fast has {states.size} states for {len(t)} times")
    if not np.all((states == 0) | (states == 1)):
        raise ModelError("fast must be low or high (0 or 1, False or True) at every time")
    return states.astype(bool)


def transient(p, t, v_in, linear=False, fast=None):
    """(out, nn) about vcm for an electrode voltage v_in on the uniform time grid t, from rest.

    The dda is taken at its dc gain, which leaves out its loop gain's fall over the band. At tt
    the time-domain gain reads 0.01 dB above closed_loop() at 1 kHz and 0.13 dB above it at
    5 kHz. The divider's state steps exactly for its input held at the step's mean, and the
    servo's, whose time constant is ms, steps explicitly. The conductance at nn is left out,
    since it is under a thousandth of gm_s. With linear set, the pair transfer, the swing and
    the servo are linear. fast gives the fast pin's state at each time (see fast_states()), and
    the servo takes its fast set of gm_s, f_gm and output range while it is high. The current in
    the servo's mirror chain carries over a change of state.
    """
    t = np.asarray(t, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    if t.ndim != 1 or t.shape != v_in.shape or len(t) < 2:
        raise ModelError("time and input must be 1-D arrays of one length")
    dt = t[1] - t[0]
    if dt <= 0 or not np.allclose(np.diff(t), dt, rtol=1e-6):
        raise ModelError("time must rise in equal steps")
    states = fast_states(t, fast).tolist()

    if linear:
        drive = p.pair_poly[0] + p.pair_ratio * v_in
    else:
        drive = pair_transfer(p, v_in)
    follow = p.a0 / (1 + p.a0)
    tau_2 = 1 / (2 * math.pi * p.f_p)                  # r2 c2
    tau_1 = tau_2 / (p.inv_beta - 1)                   # r1 c2
    low, high = (-math.inf, math.inf) if linear else (p.swing_low, p.swing_high)

    # rest: no servo current, no current in c2
    out = p.v_rest
    across = out * (p.inv_beta - 1) / p.inv_beta      # u, the voltage on c2
    nn = out / follow - drive[0] - across

    outs = np.empty_like(t)
    nns = np.empty_like(t)
    # c2 du/dt = tap/r1 - u/r2 with tap = out - u, solved exactly over each step for x held at
    # its mean over the step
    decay = (1 - follow) / tau_1 + 1 / tau_2
    hold = math.exp(-decay * dt)
    gain = follow / tau_1 / decay * (1 - hold)
    decay_clipped = 1 / tau_1 + 1 / tau_2
    hold_clipped = math.exp(-decay_clipped * dt)
    gain_clipped = 1 / tau_1 / decay_clipped * (1 - hold_clipped)
    servos = {state: servo_set(p, state) for state in (False, True)}
    lags = {state: 1 - math.exp(-2 * math.pi * servo.f_gm * dt) for state, servo in servos.items()}
    feed = p.c_nn_out / (p.c_s + p.c_nn)
    current = 0.0
    x = drive[0] + nn
    for index in range(len(t)):
        previous, previous_x = out, x
        x = drive[index] + nn
        across_new = across * hold + gain * (x + previous_x) / 2
        out = follow * (x + across_new)
        if not low <= out <= high:
            out = min(max(out, low), high)
            across_new = across * hold_clipped + gain_clipped * (out + previous) / 2
        across = across_new
        outs[index] = out
        nns[index] = nn
        servo = servos[states[index]]
        if linear:
            target = -servo.gm_s * (out - p.v_rest)
        else:
            target = servo_current(servo, out - p.v_rest)
        current += lags[states[index]] * (target - current)
        nn += dt * current / (p.c_s + p.c_nn) + feed * (out - previous)
    return outs, nns
