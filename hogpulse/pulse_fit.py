"""Damped-oscillation fit of the transistors' pulses for the real-number model."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIT_STEP = 10e-12
KICK_FRACTION = 0.01
KICK_LEAD = 30e-12
WINDOW_LEAD = 30e-12
WINDOW_OPEN = 0.05
WINDOW_CLOSE = 0.95
DIFFERENTIAL_ORDER = 8
COMMON_ORDERS = (8, 8, 4)
DIFFERENTIAL_SPAN = 3.5e-9
CLOSE_SPAN = 2.5e-9
LONGEST_DECAY = 1.5e-9
REAL_POLE = 1e6

# The lines below 1 GHz come from parts of the pulse 60 dB under its peak, which a plain
# least-squares fit in time gets wrong by 10 dB. Spectral rows at the line frequencies,
# weighted against the samples, hold them.
LINE_FREQUENCIES = np.arange(1, 10) * 100e6
SPECTRAL_WEIGHT = 3e11

PARTS = ("differential", "common")


@dataclass(frozen=True)
class Term:
    """a * exp(-(t - start)/decay) * cos(2 pi frequency (t - start) + phase) for t >= start."""

    part: str
    start: float
    amplitude: float
    frequency: float
    decay: float
    phase: float

    def __call__(self, t):
        age = np.asarray(t, dtype=float) - self.start
        on = age >= 0
        age = np.where(on, age, 0.0)
        value = self.amplitude * np.exp(-age / self.decay) * np.cos(2 * math.pi * self.frequency * age + self.phase)
        return np.where(on, value, 0.0)


def evaluate(terms, t, part=None):
    t = np.asarray(t, dtype=float)
    total = np.zeros_like(t)
    for term in terms:
        if part is None or term.part == part:
            total += term(t)
    return total


# poles

def pencil_poles(y, step, order):
    """Matrix-pencil poles (1/s) of a sampled sum of damped exponentials, one of each conjugate pair."""
    y = np.asarray(y, dtype=float)
    if not np.isfinite(y).all():
        raise ValueError("pencil input holds NaN or infinite values")
    if order < 1 or y.size < 3 * order:
        raise ValueError(f"{y.size} samples are too few for {order} poles")
    depth = y.size // 3
    hankel = np.array([y[k:k + depth + 1] for k in range(y.size - depth)])
    _, _, right = np.linalg.svd(hankel, full_matrices=False)
    basis = right[:order].conj().T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    roots = roots[np.abs(roots) > 0]
    poles = np.log(roots.astype(complex)) / step
    return np.array([pole for pole in poles if pole.imag >= 0])


def _damped(poles):
    """Poles that decay within LONGEST_DECAY; slower ones would outlive the 10 ns slot."""
    return np.array([pole for pole in poles if pole.real < -1 / LONGEST_DECAY])


# least squares

def _columns(t, start, poles):
    age = t - start
    on = age >= 0
    columns = []
    for pole in poles:
        envelope = np.where(on, np.exp(pole.real * np.where(on, age, 0.0)), 0.0)
        if abs(pole.imag) < REAL_POLE:
            columns.append(envelope)
        else:
            columns.append(envelope * np.cos(pole.imag * age))
            columns.append(envelope * np.sin(pole.imag * age))
    return columns


def _spectra(frequencies, start, poles):
    """Fourier transforms of _columns at the given frequencies, in closed form."""
    s = 2j * math.pi * frequencies
    delay = np.exp(-s * start)
    rows = []
    for pole in poles:
        if abs(pole.imag) < REAL_POLE:
            rows.append(delay / (s - pole.real))
        else:
            first = 1 / (s - pole)
            second = 1 / (s - np.conj(pole))
            rows.append(delay * (first + second) / 2)
            rows.append(delay * (first - second) / 2j)
    return rows


def fourier(t, y, frequencies):
    step = t[1] - t[0]
    return np.array([np.sum(y * np.exp(-2j * math.pi * f * t)) * step for f in frequencies])


def solve(t, y, groups, part, frequencies=None, weight=SPECTRAL_WEIGHT, from_zero=False):
    """Amplitudes and phases of every group's poles, fitted together, as Terms.

    from_zero adds a heavy row per group that starts its sum at zero, because a step at the
    start would put a 1/f tail under the whole low-frequency spectrum. A group left without a
    pole (every pole of its span outlived the slot) adds no term.
    """
    groups = [(start, poles) for start, poles in groups if len(poles)]
    if not groups:
        return []
    matrix = np.array([column for start, poles in groups for column in _columns(t, start, poles)]).T
    rows, target = [matrix], [y]
    if from_zero:
        first = 0
        for start, poles in groups:
            width = sum(1 if abs(pole.imag) < REAL_POLE else 2 for pole in poles)
            row = np.zeros(matrix.shape[1])
            row[first:first + width] = [value for pole in poles for value in ((1.0,) if abs(pole.imag) < REAL_POLE else (1.0, 0.0))]
            rows.append(1e3 * row[None, :])
            target.append(np.zeros(1))
            first += width
    if frequencies is not None and len(frequencies):
        spectra = np.array([row for start, poles in groups for row in _spectra(frequencies, start, poles)]).T
        wanted = fourier(t, y, frequencies)
        rows += [weight * spectra.real, weight * spectra.imag]
        target += [weight * wanted.real, weight * wanted.imag]
    solution = np.linalg.lstsq(np.vstack(rows), np.concatenate(target), rcond=None)[0]

    terms, index = [], 0
    for start, poles in groups:
        for pole in poles:
            decay = -1 / pole.real
            if abs(pole.imag) < REAL_POLE:
                terms.append(Term(part, start, float(solution[index]), 0.0, decay, 0.0))
                index += 1
            else:
                cosine, sine = solution[index], solution[index + 1]
                # A cos(wt) + B sin(wt) = a cos(wt + phase) with a = |A - jB|
                terms.append(Term(part, start, float(math.hypot(cosine, sine)), pole.imag / (2 * math.pi), decay,
                                  float(math.atan2(-sine, cosine))))
                index += 2
    return terms


# one polarity pair

def crossing(t, y, level, rising=True, last=False):
    hits = np.where(y > level if rising else y < level)[0]
    if hits.size == 0:
        raise ValueError(f"the waveform never {'rises above' if rising else 'falls below'} {level:.4g}")
    return float(t[hits[-1] if last else hits[0]])


def fit_pair(t, up, down, window, vdd):
    """Fits the differential (up - down)/2 and common (up + down)/2 parts of a steady pulse pair.

    t is the time since each pulse's clock edge on a uniform FIT_STEP grid, window the buffer's
    window node of the data-1 slot. Returns the terms and the times that start their groups.
    """
    t = np.asarray(t, dtype=float)
    step = t[1] - t[0]
    if not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise ValueError("fit_pair needs a uniform time grid")
    differential = (np.asarray(up) - np.asarray(down)) / 2
    common = (np.asarray(up) + np.asarray(down)) / 2

    peak = np.abs(differential).max()
    if not np.isfinite(peak) or peak <= 0:
        raise ValueError("the pair holds no pulse")
    kick = crossing(t, np.abs(differential), KICK_FRACTION * peak) - KICK_LEAD
    opening = crossing(t, window, WINDOW_OPEN * vdd) - WINDOW_LEAD
    plateau = float(np.interp(kick + 1.5e-9, t, window))
    closing = crossing(t, window, WINDOW_CLOSE * plateau, last=True) - WINDOW_LEAD
    if not opening < kick < closing:
        raise ValueError(f"window opens at {opening:.3g} s, kick at {kick:.3g} s, closes at {closing:.3g} s: out of order")
    times = {"opening": opening, "kick": kick, "closing": closing}

    # differential: the tank's ring from the kick
    span = (t >= kick) & (t < kick + DIFFERENTIAL_SPAN)
    tank = _damped(pencil_poles(differential[span], step, DIFFERENTIAL_ORDER))
    terms = solve(t, differential, [(kick, tank)], "differential", from_zero=True)

    # common: window opening, kick and window closing, each group's poles from what the earlier leave
    open_order, kick_order, close_order = COMMON_ORDERS
    span = (t >= opening) & (t < kick)
    network = _damped(pencil_poles(common[span], step, open_order))
    groups = [(opening, network)]
    rest = common - evaluate(solve(t, common, groups, "common"), t)
    span = (t >= kick) & (t < closing)
    groups.append((kick, np.concatenate([tank, _damped(pencil_poles(rest[span], step, kick_order))])))
    rest = common - evaluate(solve(t, common, groups, "common"), t)
    span = (t >= closing) & (t < closing + CLOSE_SPAN)
    groups.append((closing, np.concatenate([network, _damped(pencil_poles(rest[span], step, close_order))])))
    terms += solve(t, common, groups, "common", LINE_FREQUENCIES)
    return terms, times


# parameter file read by the model

HEADER = "code part start_s amplitude_v frequency_hz decay_s phase_rad"


def write_parameters(path, fits, note):
    """fits maps an amplitude code ('11') to its terms."""
    lines = [f"# {note}", HEADER]
    for code, terms in fits.items():
        for term in terms:
            lines.append(f"{code} {'D' if term.part == 'differential' else 'C'} {term.start:.12e} {term.amplitude:.12e} "
                         f"{term.frequency:.12e} {term.decay:.12e} {term.phase:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    fits = {}
    text = Path(path).read_text()
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split() != HEADER.split():
        raise ValueError(f"{path}: header must be '{HEADER}'")
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != 7 or fields[1] not in ("D", "C") or fields[0] not in ("01", "10", "11"):
            raise ValueError(f"{path}: row {number} is not 'code D|C start amplitude frequency decay phase': {line!r}")
        try:
            start, amplitude, frequency, decay, phase = (float(field) for field in fields[2:])
        except ValueError:
            raise ValueError(f"{path}: row {number} holds a field that is not a number: {line!r}") from None
        if not all(math.isfinite(x) for x in (start, amplitude, frequency, decay, phase)) or decay <= 0 or frequency < 0:
            raise ValueError(f"{path}: row {number} needs finite values, a positive decay and a frequency >= 0")
        part = "differential" if fields[1] == "D" else "common"
        fits.setdefault(fields[0], []).append(Term(part, start, amplitude, frequency, decay, phase))
    if not fits:
        raise ValueError(f"{path}: no terms")
    return fits
