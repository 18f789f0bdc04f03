"""Pulse measurements on rfout and supply waveforms from the testbenches."""

import math
import sys

import numpy as np
from scipy.integrate import trapezoid

# Below this peak |d| in volts a template holds no pulse.
NO_PULSE_FLOOR = 1e-6


# input checks

def _waveform(t, v, name="v"):
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise ValueError(f"t and {name} must be real")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"t and {name} must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"{name} needs at least 2 points, it has {t.size}")
    if not np.isfinite(t).all():
        raise ValueError("t holds NaN or infinite values")
    if not np.isfinite(v).all():
        raise ValueError(f"{name} holds NaN or infinite values")
    if (np.diff(t) < 0).any():
        raise ValueError("t is not monotonic non-decreasing")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _finite(value, name):
    if not (isinstance(value, (int, float, np.number)) and math.isfinite(value)):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, name):
    if _finite(value, name) <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return float(value)


def _span(t, t_start, t_stop):
    """Check that [t_start, t_stop] is a real window inside the data and clamp rounding."""
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"empty window: t_stop {t_stop:.6g} is not after t_start {t_start:.6g}")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(
            f"window [{t_start:.6g}, {t_stop:.6g}] s is outside the data [{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    return max(t_start, t[0]), min(t_stop, t[-1])


def _window(t, v, t_start, t_stop):
    """Samples strictly inside the window plus interpolated values at both ends."""
    t_start, t_stop = _span(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return times, values


def _sample(t, v, times, what):
    slack = 1e-9 * (t[-1] - t[0])
    if times[0] < t[0] - slack or times[-1] > t[-1] + slack:
        raise ValueError(
            f"{what}: [{times[0]:.6g}, {times[-1]:.6g}] s is outside the data [{t[0]:.6g}, {t[-1]:.6g}] s"
        )
    return np.interp(times, t, v)


def _grid(start, length, step):
    """Uniform times start + k*step covering [start, start + length]."""
    count = int(math.floor(length / step + 1e-9)) + 1
    return start + step * np.arange(count)


# waveform measurements

def uniform(t, v, step):
    """Resample v(t) onto a uniform grid from t[0] with the given step. Returns (t, v)."""
    t, v = _waveform(t, v)
    step = _positive(step, "step")
    grid = _grid(t[0], t[-1] - t[0], step)
    if grid.size < 2:
        raise ValueError(f"step {step:.6g} s is longer than the data ({t[-1] - t[0]:.6g} s)")
    return grid, np.interp(grid, t, v)


def peak_to_peak(t, v, t_start, t_stop):
    """Maximum minus minimum of v over [t_start, t_stop]."""
    t, v = _waveform(t, v)
    _, values = _window(t, v, t_start, t_stop)
    return float(values.max() - values.min())


def band_edges(t, v, t_start, t_stop, bin_hz=10e6, level_db=-10.0, step=1e-12, remove_mean=False):
    """Edges of the band around the spectral peak that stays within level_db of the peak.

    The window is rectangular and zero-padded so that bins are bin_hz apart.
    Each edge is interpolated linearly in dB between the last bin inside and
    the first bin outside. Returns (f_low, f_high, f_peak) in Hz.
    """
    t, v = _waveform(t, v)
    bin_hz = _positive(bin_hz, "bin_hz")
    step = _positive(step, "step")
    if _finite(level_db, "level_db") >= 0:
        raise ValueError(f"level_db must be a negative number, got {level_db!r}")
    t_start, t_stop = _span(t, t_start, t_stop)

    grid = _grid(t_start, t_stop - t_start, step)
    if grid.size < 2:
        raise ValueError(f"window of {t_stop - t_start:.6g} s holds less than two steps of {step:.6g} s")
    samples = np.interp(grid, t, v)
    if remove_mean:
        samples = samples - samples.mean()
    size = int(round(1.0 / (bin_hz * step)))
    if size < grid.size:
        raise ValueError(
            f"window of {t_stop - t_start:.6g} s is longer than 1/bin_hz = {1 / bin_hz:.6g} s"
        )

    magnitude = np.abs(np.fft.rfft(samples, n=size))
    frequency = np.arange(magnitude.size) / (size * step)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 0:
        raise ValueError("the window holds no signal, the spectrum is zero")
    level_floor = magnitude[peak] * 1e-15
    decibels = 20 * np.log10(np.maximum(magnitude, level_floor))
    level = decibels[peak] + level_db

    outside_below = np.nonzero(decibels[:peak] < level)[0]
    if outside_below.size == 0:
        raise ValueError(f"the {level_db:g} dB band reaches 0 Hz (peak at {frequency[peak]:.6g} Hz)")
    low = outside_below[-1] + 1
    outside_above = np.nonzero(decibels[peak + 1:] < level)[0]
    if outside_above.size == 0:
        raise ValueError(
            f"the {level_db:g} dB band reaches the Nyquist limit {frequency[-1]:.6g} Hz "
            f"(peak at {frequency[peak]:.6g} Hz)"
        )
    high = peak + outside_above[0]

    def crossing(inner, outer):
        fraction = (decibels[inner] - level) / (decibels[inner] - decibels[outer])
        return frequency[inner] + fraction * (frequency[outer] - frequency[inner])

    return float(crossing(low, low - 1)), float(crossing(high, high + 1)), float(frequency[peak])


def asymmetry_pct(vpp_up, vpp_down):
    """Signed amplitude asymmetry in percent, positive when the data-1 pulse is larger."""
    up = _positive(vpp_up, "vpp_up")
    down = _positive(vpp_down, "vpp_down")
    return 100.0 * (up - down) / ((up + down) / 2)


def worst_signed(values):
    """Return (name, value) of the entry with the largest magnitude, sign kept.

    On a tie the first entry in order wins.
    """
    if not values:
        raise ValueError("no values to pick from")
    best_name = None
    best_value = None
    for name, value in values.items():
        _finite(value, f"value of {name!r}")
        if best_value is None or abs(value) > abs(best_value):
            best_name, best_value = name, value
    return best_name, float(best_value)


def energy_per_pulse(t, i_vdd, vdd, t_start, t_stop, pulses, p_extra=None):
    """Energy in joules drawn per pulse over [t_start, t_stop].

    i_vdd is the ngspice branch current of the supply source, which flows from
    its positive node through the source. It is negative while the supply
    delivers current, so the supply power is -vdd * i_vdd. p_extra is an
    optional power waveform on the same time points (for example the power
    into the iref pin), counted positive when drawn. vdd may be a number or a
    waveform.
    """
    t, current = _waveform(t, i_vdd, "i_vdd")
    if np.ndim(vdd) == 0:
        supply = _positive(vdd, "vdd")
    else:
        _, supply = _waveform(t, vdd, "vdd")
    if isinstance(pulses, bool) or not isinstance(pulses, (int, np.integer)) or pulses < 1:
        raise ValueError(f"pulses must be a positive whole number, got {pulses!r}")

    power = -supply * current
    if p_extra is not None:
        _, extra = _waveform(t, p_extra, "p_extra")
        power = power + extra
    times, values = _window(t, power, t_start, t_stop)
    return float(trapezoid(values, times) / pulses)


# pulse against pulse

def _pair(t, v, first, second, length, step):
    t, v = _waveform(t, v)
    length = _positive(length, "length")
    step = _positive(step, "step")
    tau = step * np.arange(int(math.ceil(length / step - 1e-9)))
    a = _sample(t, v, _finite(first, "first") + tau, "first pulse")
    b = _sample(t, v, _finite(second, "second") + tau, "second pulse")
    return a, b


def lag(t, v, first, second, length, sign=1, step=0.25e-12):
    """Delay of the pulse after `second` against the one after `first`, in s.

    Each window starts at its own clock edge. The second pulse is multiplied by
    sign (-1 compares a data-0 pulse with an inverted data-1 pulse). The delay
    is the peak of the cross-correlation, refined by a parabola through its
    three highest points, and must lie within a quarter period of the carrier
    around zero to be unambiguous.
    """
    if sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, got {sign!r}")
    a, b = _pair(t, v, first, second, length, step)
    b = sign * b
    if np.abs(a).max() < NO_PULSE_FLOOR or np.abs(b).max() < NO_PULSE_FLOOR:
        raise ValueError("a window holds no pulse")
    reach = int(round(60e-12 / step))
    shifts = np.arange(-reach, reach + 1)
    score = np.array([np.dot(a[max(0, -k):a.size - max(0, k)], b[max(0, k):b.size - max(0, -k)]) for k in shifts])
    best = int(np.argmax(score))
    if best in (0, shifts.size - 1):
        raise ValueError("the pulses are more than 60 ps apart")
    left, middle, right = score[best - 1:best + 2]
    curve = left - 2 * middle + right
    offset = 0.5 * (left - right) / curve if curve < 0 else 0.0
    return float((shifts[best] + offset) * step)


def sum_level_db(t, v, first, second, length, step=1e-12):
    """Energy of the first pulse over that of the sum of both, in dB.

    For a data-1 and a data-0 pulse the sum is the part common to both, so a
    large figure means antipodal pulses.
    """
    a, b = _pair(t, v, first, second, length, step)
    pulse_energy = float(np.dot(a, a))
    if pulse_energy <= 0:
        raise ValueError("the first window holds no pulse")
    common = a + b
    common_energy = float(np.dot(common, common))
    if common_energy <= 0:
        return math.inf
    return 10 * math.log10(pulse_energy / common_energy)


# polarity decision

def template(t_up, v_up, t_down, v_down, t0_up, t0_down, length, step=1e-12):
    """Differential template d(tau) = (v_up - v_down)/2 from two single-pulse runs.

    Each run is aligned on its own clock edge. Returns (tau, d) with tau
    uniform over [0, length).
    """
    t_up, v_up = _waveform(t_up, v_up, "v_up")
    t_down, v_down = _waveform(t_down, v_down, "v_down")
    t0_up = _finite(t0_up, "t0_up")
    t0_down = _finite(t0_down, "t0_down")
    length = _positive(length, "length")
    step = _positive(step, "step")
    count = int(math.ceil(length / step - 1e-9))
    if count < 2:
        raise ValueError(f"length {length:.6g} s holds less than two steps of {step:.6g} s")
    tau = step * np.arange(count)
    up = _sample(t_up, v_up, t0_up + tau, "data-1 run")
    down = _sample(t_down, v_down, t0_down + tau, "data-0 run")
    return tau, (up - down) / 2


def template_sign(tau, d, kick_tau, fraction=0.1):
    """Sign (+1 or -1) of the first half-cycle of d after kick_tau.

    The half-cycle is the first excursion whose magnitude exceeds fraction of
    max|d|, and its sign is read at its extremum. Both look only at tau >= kick_tau.
    """
    tau, d = _waveform(tau, d, "d")
    kick_tau = _finite(kick_tau, "kick_tau")
    if not (0 < fraction < 1):
        raise ValueError(f"fraction must be between 0 and 1, got {fraction!r}")
    after = tau >= kick_tau
    if not after.any():
        raise ValueError(f"kick_tau {kick_tau:.6g} s is after the end of the template")
    biggest = np.abs(d[after]).max()
    if biggest < NO_PULSE_FLOOR:
        raise ValueError(f"template holds no pulse after kick_tau, max |d| is {biggest:.3g} V")
    first = np.nonzero(after & (np.abs(d) > fraction * biggest))[0][0]
    polarity = np.sign(d[first])
    changes = np.nonzero(np.sign(d[first:]) != polarity)[0]
    stop = first + changes[0] if changes.size else d.size
    half_cycle = d[first:stop]
    extremum = half_cycle[np.argmax(np.abs(half_cycle))]
    return 1 if extremum > 0 else -1


def _edges(edges):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("edges must be a non-empty list of clock edge times")
    if not np.isfinite(edges).all():
        raise ValueError("edges hold NaN or infinite values")
    if (np.diff(edges) <= 0).any():
        raise ValueError("edges must be strictly increasing")
    return edges


def decide_bits(t, v, edges, tau, d, kick_tau, slot_length):
    """Correlate each slot with the template and decide its bit.

    The slot waveform is taken over [edge, edge + tau[-1]] and only the part
    from kick_tau on is correlated, c = <s, d>/<d, d>. The bit is 1 when c > 0.
    Returns arrays (decided, c, vpp), vpp taken over the same span.
    """
    t, v = _waveform(t, v)
    tau, d = _waveform(tau, d, "d")
    edges = _edges(edges)
    kick_tau = _finite(kick_tau, "kick_tau")
    slot_length = _positive(slot_length, "slot_length")
    span = tau[-1] + (tau[1] - tau[0])
    if span > slot_length * (1 + 1e-9):
        raise ValueError(f"template of {span:.6g} s is longer than a slot of {slot_length:.6g} s")
    used = tau >= kick_tau
    if not used.any():
        raise ValueError(f"kick_tau {kick_tau:.6g} s is after the end of the template")
    reference = d[used]
    if np.abs(reference).max() < NO_PULSE_FLOOR:
        raise ValueError("template holds no pulse after kick_tau")
    norm = np.dot(reference, reference)

    c = np.empty(edges.size)
    vpp = np.empty(edges.size)
    for slot, edge in enumerate(edges):
        samples = _sample(t, v, edge + tau, f"slot {slot}")
        c[slot] = np.dot(samples[used], reference) / norm
        vpp[slot] = peak_to_peak(t, v, edge, edge + tau[-1])
    decided = (c > 0).astype(int)
    return decided, c, vpp


def bits_right(t, v, edges, bits, tau, d, kick_tau, slot_length=None):
    """Count the slots whose polarity is right.

    A slot is right when the template starts with a positive half-cycle (data 1
    drives rfout positive first), its decided bit equals its data bit and its
    peak-to-peak is at least half the median of the run. slot_length defaults
    to the smallest spacing of the edges. Returns (count, detail).
    """
    edges = _edges(edges)
    bits = np.asarray(bits)
    if bits.shape != edges.shape:
        raise ValueError(f"{edges.size} edges but {bits.size} bits")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    if slot_length is None:
        if edges.size < 2:
            raise ValueError("slot_length is needed when there is only one edge")
        slot_length = float(np.diff(edges).min())

    sign = template_sign(tau, d, kick_tau)
    decided, c, vpp = decide_bits(t, v, edges, tau, d, kick_tau, slot_length)
    vpp_floor = 0.5 * float(np.median(vpp))
    right = (sign > 0) & (decided == bits) & (vpp >= vpp_floor)
    detail = {
        "sign": sign,
        "decided": decided,
        "c": c,
        "vpp": vpp,
        "vpp_floor": vpp_floor,
        "right": right,
    }
    return int(right.sum()), detail


def print_figures(figures, file=None):
    """Print one 'name = value' line per figure for the sign-off tool."""
    if not figures:
        raise ValueError("no figures to print")
    for name, value in figures.items():
        if not isinstance(name, str) or not name.strip() or "=" in name or "\n" in name:
            raise ValueError(f"bad figure name {name!r}")
        _finite(value, f"figure {name!r}")
    stream = sys.stdout if file is None else file
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
