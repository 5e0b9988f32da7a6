# ----------------------------------------------------------------------------
# model.py -- behavioural model of the KEIVA follower
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from keiva.measure import MeasureError, thd_db

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
CELSIUS   = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + CELSIUS) / CHARGE


# ----------------------------------------------------------------------------
# Mirror halves
# ----------------------------------------------------------------------------

@dataclass
class Half:
    """Input device of one mirror half against V(GX), in the EKV form

        I = I_spec * ln^2(1 + exp(sign * (V(GX) - V_0) / (2 n U_T)))

    sign is +1 for the N half (GN follows GX up) and -1 for the P half. The
    output device copies it as a * I + b."""

    i_spec: float
    v_0: float
    n: float
    sign: int
    u_t: float
    a: float = 1.0
    b: float = 0.0

    def current(self, v):
        x = self.sign * (np.asarray(v, dtype=float) - self.v_0) / (2.0 * self.n * self.u_t)
        return self.i_spec * np.logaddexp(0.0, x) ** 2

    def slope(self, v):
        """dI/dV(GX)."""
        x = self.sign * (np.asarray(v, dtype=float) - self.v_0) / (2.0 * self.n * self.u_t)
        sigmoid = 0.5 * (1.0 + np.tanh(0.5 * x))
        return self.sign * self.i_spec * np.logaddexp(0.0, x) * sigmoid / (self.n * self.u_t)

    def copy(self, v):
        return self.a * self.current(v) + self.b


def fit_half(v, current, sign, u_t, steps=60):
    """Least squares in ln(I) by damped Gauss-Newton, from the weak-inversion start."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.size < 8 or np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise MeasureError("fit_half: needs at least 8 positive, finite currents")
    slope, intercept = np.polyfit(sign * v, np.log(current), 1)
    if slope <= 0:
        raise MeasureError("fit_half: current does not rise with the gate drive")
    n = 1.0 / (slope * u_t) if slope * u_t < 1.0 / 1.05 else 1.05
    params = np.array([math.log(max(current.max(), 1e-12)), float(np.median(v)), n])

    def residual(p):
        half = Half(math.exp(p[0]), p[1], p[2], sign, u_t)
        return np.log(half.current(v)) - np.log(current)

    damping = 1e-3
    error = residual(params)
    for _ in range(steps):
        jacobian = np.empty((v.size, 3))
        for k in range(3):
            delta = np.zeros(3)
            delta[k] = 1e-6 * max(1.0, abs(params[k]))
            jacobian[:, k] = (residual(params + delta) - error) / delta[k]
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = params + step
        trial[2] = max(trial[2], 1.0)
        trial_error = residual(trial)
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            params, error, damping = trial, trial_error, damping / 3.0
        else:
            damping *= 5.0
    return Half(math.exp(params[0]), params[1], params[2], sign, u_t), float(np.sqrt(np.mean(error ** 2)))


def loss_table(v, current, bins=30):
    """Mean current in equal bins of V(GX), for Follower.loss."""
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.size < 2 * bins or not v.max() > v.min():
        raise MeasureError("loss_table: the ramp covers too little of V(GX)")
    edges = np.linspace(v.min(), v.max(), bins + 1)
    points, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (v >= low) & (v <= high)
        if np.count_nonzero(inside) >= 3:
            points.append(float(np.mean(v[inside])))
            means.append(float(np.mean(current[inside])))
    if len(points) < 2:
        raise MeasureError("loss_table: the ramp covers too little of V(GX)")
    return np.array(points), np.array(means)


def fit_copy(half, current_in, current_out):
    """Output device as a * I(input device) + b."""
    a, b = np.polyfit(np.asarray(current_in, dtype=float), np.asarray(current_out, dtype=float), 1)
    half.a, half.b = float(a), float(b)
    return half


# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

@dataclass
class Follower:
    """The two halves around the GX node.

    Mirror input current  I_m(v) = I_N(v) - I_P(v)
    Output current        I_o(v) = a_N I_N(v) + b_N - a_P I_P(v) - b_P
    GX node               C_GX dv/dt = I_in + I_loop - C_IN dV(IN)/dt - I_m(v) - I_L(v)

    I_loop is the offset current of the input loop (its source into IN less
    the sink under MP7), v_0 is V(GX) at zero input, C_IN the sensor and IN
    capacitance and r_IN the slope of V(IN) against the input current. I_L is
    the static current lost at GX: (v - v_0) / r_GX, or the table loss = (v, I)
    read on a DC ramp, which also holds the GX sink leaving its range."""

    n_half: Half
    p_half: Half
    c_gx: float
    r_gx: float
    v_zero: float
    c_in: float
    r_in: float
    i_loop: float = 0.0
    loss: tuple = None

    def lost(self, v):
        """I_L(v), extended beyond the table along its end slopes."""
        if self.loss is None:
            return (np.asarray(v, dtype=float) - self.v_zero) / self.r_gx
        points, currents = self.loss
        v = np.asarray(v, dtype=float)
        low = currents[0] + (v - points[0]) * (currents[1] - currents[0]) / (points[1] - points[0])
        high = currents[-1] + (v - points[-1]) * (currents[-1] - currents[-2]) / (points[-1] - points[-2])
        return np.where(v < points[0], low, np.where(v > points[-1], high, np.interp(v, points, currents)))

    def lost_slope(self, v, h=1e-4):
        return (self.lost(v + h) - self.lost(v - h)) / (2 * h)

    def mirror(self, v):
        return self.n_half.current(v) - self.p_half.current(v)

    def output(self, v):
        return self.n_half.copy(v) - self.p_half.copy(v)

    def gm(self, v):
        """dI_m/dv, from the slope of each half."""
        return self.n_half.slope(v) - self.p_half.slope(v)

    def static_v(self, i_in, tol=1e-12):
        """V(GX) where the loop balances a DC input, by bisection."""
        i_in = np.atleast_1d(np.asarray(i_in, dtype=float))
        low = np.full_like(i_in, self.v_zero - 1.5)
        high = np.full_like(i_in, self.v_zero + 1.5)

        def balance(v):
            return self.mirror(v) + self.lost(v) - i_in - self.i_loop

        if np.any(balance(low) > 0) or np.any(balance(high) < 0):
            raise MeasureError("static_v: input current outside the halves' range")
        for _ in range(200):
            middle = 0.5 * (low + high)
            above = balance(middle) > 0
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
            if np.all(high - low < tol):
                break
        return 0.5 * (low + high)

    # Static figures
    def transfer(self, i_in):
        return self.output(self.static_v(i_in))

    def offset(self):
        return float(self.transfer(0.0)[0])

    def gain_error(self, amplitude=50e-6):
        plus, minus = self.transfer([amplitude, -amplitude])
        return (plus - minus) / (2 * amplitude) - 1.0

    def centre_current(self):
        return float(self.n_half.current(self.static_v(0.0))[0])

    # Loop
    def loop_gain(self, i_in, freq):
        """T(f) = gm / (dI_L/dv + j 2 pi f C_GX), one pole at GX."""
        v = self.static_v(i_in)
        w = 2 * math.pi * np.asarray(freq, dtype=float)
        return self.gm(v) / (self.lost_slope(v) + 1j * w * self.c_gx)

    # Large signal
    def respond(self, i_in, dt, newton=8):
        """Output current for input samples at step dt.

        The GX node is stiff (C_GX/gm is a few ns against microsecond inputs),
        so it is integrated by BDF2 with a Newton solve at each step. i_in has
        one row a case, and every case starts at its static point."""
        i_in = np.atleast_2d(np.asarray(i_in, dtype=float))
        source = i_in - self.c_in * self.r_in * np.gradient(i_in, dt, axis=1)
        older = v = self.static_v(source[:, 0])
        out = np.empty_like(i_in)
        out[:, 0] = self.output(v)
        for k in range(1, i_in.shape[1]):
            # (alpha v_new - history) / dt is dv/dt
            if k == 1:
                alpha, history = 1.0, v
            else:
                alpha, history = 1.5, 2.0 * v - 0.5 * older
            guess = v if k == 1 else 2.0 * v - older
            for _ in range(newton):
                residual = (self.c_gx * (alpha * guess - history) / dt + self.mirror(guess)
                            + self.lost(guess) - source[:, k] - self.i_loop)
                slope = self.c_gx * alpha / dt + self.gm(guess) + self.lost_slope(guess)
                step = residual / slope
                guess = guess - step
                if np.all(np.abs(step) < 1e-10):
                    break
            older, v = v, guess
            out[:, k] = self.output(v)
        return out

    def thd(self, amplitudes, freq, cycles=4, settle_cycles=2, per_cycle=1024):
        """THD in dB of the output current for sine inputs at one frequency."""
        amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
        dt = 1.0 / (freq * per_cycle)
        t = np.arange((cycles + settle_cycles) * per_cycle + 1) * dt
        i_in = amplitudes[:, None] * np.sin(2 * math.pi * freq * t)[None, :]
        out = self.respond(i_in, dt)
        return [thd_db(t, row, freq, cycles) for row in out]


# ----------------------------------------------------------------------------
# Loop poles from an AC record
# ----------------------------------------------------------------------------

def unity_frequency(freq, loop_gain):
    """First fall of |T| through 1, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("unity_frequency: the loop gain never falls through 1")
    k = below[0]
    return float(10 ** np.interp(0.0, [-np.log10(magnitude[k]), -np.log10(magnitude[k + 1])],
                                 [np.log10(freq[k]), np.log10(freq[k + 1])]))


def settle_after_release(t_release, unity_frequencies, share=0.01):
    """Reset release, then the slowest loop closing to share as one pole at its
    unity-gain frequency."""
    slowest = min(unity_frequencies)
    if slowest <= 0:
        raise MeasureError("settle_after_release: unity-gain frequency must be positive")
    return t_release + math.log(1.0 / share) / (2 * math.pi * slowest)


def gx_node(freq, loop_gain, gm, low, high):
    """r_GX and C_GX from 1/T = 1/(gm r_GX) + j w C_GX / gm, read at low and high."""
    freq = np.asarray(freq, dtype=float)
    inverse = 1.0 / np.asarray(loop_gain, dtype=complex)
    at_low = np.interp(np.log10(low), np.log10(freq), inverse.real)
    at_high = np.interp(np.log10(high), np.log10(freq), inverse.imag)
    if at_low <= 0 or at_high <= 0:
        raise MeasureError("gx_node: loop gain is not one pole at GX in its band")
    return 1.0 / (gm * at_low), gm * at_high / (2 * math.pi * high)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def total_noise(freq, density, low, high):
    """rms over low to high of a density in units per root hertz."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"total_noise: band {low:g} to {high:g} Hz outside the record")
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def input_noise(core, lines, gain):
    """Input-referred noise density: the core's own, plus each bias line's
    noise voltage times its transfer to the output current, over the current gain.

        S_in = S_core + sum_k |H_k|^2 S_v,k / |A_i|^2
    """
    power = np.asarray(core, dtype=float) ** 2
    for transfer, density in lines:
        power = power + (np.abs(transfer) * np.asarray(density, dtype=float)) ** 2 / np.abs(gain) ** 2
    return np.sqrt(power)
