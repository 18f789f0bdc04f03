"""Random-data spectrum of the transmitter from the real-number model's output."""

import io
import math
import re
from pathlib import Path

import numpy as np
from scipy.signal import welch

from .measure import _positive

LOAD_OHMS = 50.0

# A periodic Hann window has an equivalent noise bandwidth of exactly 1.5 bins.
HANN_ENBW_BINS = 1.5

# DC and the two bins of its Hann main lobe
DC_BINS = 3

STEP_SPREAD = 1e-6
BLANK_LINE = re.compile(r"\n[ \t\r]*\n")


# model output table

def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _header(path, line, names):
    columns = line.split()
    if not columns:
        raise ValueError(f"{path}: the first line is blank, expected a header starting with 'time'")
    if all(_number(column) for column in columns):
        raise ValueError(f"{path}: no header, the first line holds numbers instead of column names")
    if columns[0] != "time":
        raise ValueError(f"{path}: the first column is {columns[0]!r}, expected 'time'")
    if len(columns) < 2:
        raise ValueError(f"{path}: the header names no column after 'time'")
    numeric = [column for column in columns if _number(column)]
    if numeric:
        raise ValueError(f"{path}: header column {numeric[0]!r} is a number, not a name")
    repeated = sorted({column for column in columns if columns.count(column) > 1})
    if repeated:
        raise ValueError(f"{path}: header repeats {', '.join(repeated)}")
    if names is not None and columns[1:] != list(names):
        raise ValueError(f"{path}: header is {' '.join(columns)}, expected time {' '.join(names)}")
    return columns


def _bad_row(path, lines, width):
    """Name the first row that loadtxt refused, with its line number in the file."""
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            return f"{path}: line {number} has {len(fields)} fields, the header names {width}"
        for column, field in enumerate(fields, start=1):
            if "_" in field or not _number(field):
                return f"{path}: line {number}, field {column} ({field!r}) is not a number"
    return None


def read_table(path, names=None):
    """Read the model's output table. Returns (step, columns).

    The first line names the columns, `time` (in s) first, and every further
    line holds one sample. columns maps each name after `time` to its values.
    When names is given, the header must list exactly these after `time`.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    text = text.rstrip()
    if not text:
        raise ValueError(f"{path}: the file is empty")

    header_line, _, body = text.partition("\n")
    columns = _header(path, header_line, names)
    width = len(columns)

    blank = BLANK_LINE.search("\n" + body)
    if blank:
        number = ("\n" + body)[:blank.start() + 1].count("\n") + 1
        raise ValueError(f"{path}: line {number} is blank")

    # rows
    if not body.strip():
        raise ValueError(f"{path}: fewer than two rows, the table holds 0")
    try:
        table = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(_bad_row(path, body.splitlines(), width) or f"{path}: {error}") from None
    if table.shape[1] != width:
        raise ValueError(_bad_row(path, body.splitlines(), width) or f"{path}: rows do not match the header")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two rows, the table holds {table.shape[0]}")
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}: line {row + 2}, {columns[column]} is {table[row, column]}")

    # time base
    time = table[:, 0]
    steps = np.diff(time)
    backwards = np.nonzero(steps <= 0)[0]
    if backwards.size:
        line = backwards[0] + 3
        raise ValueError(f"{path}: time is not strictly increasing at line {line}")
    step = (time[-1] - time[0]) / (time.size - 1)
    spread = (steps.max() - steps.min()) / step
    if spread > STEP_SPREAD:
        worst = int(np.argmax(np.abs(steps - step)))
        raise ValueError(
            f"{path}: time step is not uniform, steps spread by {spread:.3g} of {step:.6g} s "
            f"(worst at line {worst + 3}), allowed {STEP_SPREAD:g}"
        )

    return float(step), {name: np.ascontiguousarray(table[:, k]) for k, name in enumerate(columns) if k}


# power spectrum

def psd(v, step, rbw=1e6, min_length=40e-6, f_max=10.6e9):
    """Welch power spectrum of a uniformly sampled record. Returns (frequency, power).

    Hann segments of 1.5/rbw, so the equivalent noise bandwidth is rbw, with
    50 % overlap, one-sided. power is in W per rbw into 50 ohm: an on-bin sine
    of amplitude A reads A**2/2/50 and a continuum of S V**2/Hz reads S*rbw/50.
    """
    if np.iscomplexobj(v):
        raise ValueError("v must be real")
    v = np.asarray(v, dtype=float)
    if v.ndim != 1:
        raise ValueError("v must be one-dimensional")
    if not np.isfinite(v).all():
        raise ValueError("v holds NaN or infinite values")
    step = _positive(step, "step")
    rbw = _positive(rbw, "rbw")
    min_length = _positive(min_length, "min_length")
    f_max = _positive(f_max, "f_max")

    if 0.5 / step < f_max:
        raise ValueError(
            f"step {step:.6g} s is too coarse, Nyquist {0.5 / step:.6g} Hz is below f_max {f_max:.6g} Hz"
        )
    length = v.size * step
    if length < min_length * (1 - 1e-9):
        raise ValueError(f"record of {length:.6g} s is shorter than {min_length:.6g} s")
    exact = HANN_ENBW_BINS / (rbw * step)
    segment = int(round(exact))
    if abs(exact - segment) > 1e-6 * exact:
        raise ValueError(
            f"a segment of 1.5/rbw = {HANN_ENBW_BINS / rbw:.6g} s is not a whole number of {step:.6g} s steps"
        )
    if segment > v.size:
        raise ValueError(f"record of {v.size} samples is shorter than one segment of {segment}")

    frequency, power = welch(
        v, fs=1 / step, window="hann", nperseg=segment, noverlap=segment // 2,
        detrend=False, return_onesided=True, scaling="spectrum",
    )
    return frequency, power / LOAD_OHMS


# figures on the spectrum

def _spectrum(frequency, power):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or power.ndim != 1:
        raise ValueError("frequency and power must be one-dimensional")
    if frequency.size != power.size:
        raise ValueError(f"frequency has {frequency.size} bins but power has {power.size}")
    if frequency.size < 2:
        raise ValueError(f"the spectrum needs at least 2 bins, it has {frequency.size}")
    if not (np.isfinite(frequency).all() and np.isfinite(power).all()):
        raise ValueError("the spectrum holds NaN or infinite values")
    if (power < 0).any():
        raise ValueError("power holds negative values")
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or spacing <= 0:
        raise ValueError("frequency must start at 0 Hz and increase")
    if np.abs(np.diff(frequency) - spacing).max() > 1e-9 * spacing:
        raise ValueError("frequency bins are not evenly spaced")
    return frequency, power, spacing


def lf_reject_db(frequency, power, below=1e9):
    """PSD peak over the highest PSD bin below `below` Hz, in dB."""
    frequency, power, _ = _spectrum(frequency, power)
    below = _positive(below, "below")

    # DC and its Hann main lobe are skipped because the output is AC-coupled and an offset does not radiate.
    usable = np.arange(frequency.size) >= DC_BINS
    low = usable & (frequency < below)
    if not low.any():
        raise ValueError(f"no bin between the DC main lobe and {below:.6g} Hz")
    if not (usable & ~low).any():
        raise ValueError(f"the spectrum ends at {frequency[-1]:.6g} Hz, below {below:.6g} Hz")

    peak = power[usable].max()
    floor = power[low].max()
    if peak <= 0:
        raise ValueError("the spectrum is zero")
    if floor <= 0:
        raise ValueError(f"the spectrum below {below:.6g} Hz is zero")
    return 10 * math.log10(peak / floor)


def line_heights(frequency, power, rate=100e6, f_max=10.6e9, reach=10e6, skip=2):
    """Height of each line at a multiple of rate over its local continuum.

    The continuum is the median of the bins within reach on both sides, less
    the skip nearest on each side. Lines run from rate to f_max. Returns
    (worst_db, worst_frequency, line_frequency, height_db), the worst being the
    highest, the first on a tie.
    """
    frequency, power, spacing = _spectrum(frequency, power)
    rate = _positive(rate, "rate")
    f_max = _positive(f_max, "f_max")
    reach = _positive(reach, "reach")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a whole number of bins, got {skip!r}")
    if f_max < rate:
        raise ValueError(f"f_max {f_max:.6g} Hz is below the rate {rate:.6g} Hz")

    # bins of the lines and their neighbours
    exact = rate / spacing
    pitch = int(round(exact))
    if abs(exact - pitch) > 1e-6 * exact:
        raise ValueError(f"lines every {rate:.6g} Hz fall between bins {spacing:.6g} Hz apart")
    width = int(math.floor(reach / spacing + 1e-9))
    if width <= skip:
        raise ValueError(f"no bin within {reach:.6g} Hz beyond the {skip} nearest to a line")
    count = int(math.floor(f_max / rate + 1e-9))
    lines = pitch * np.arange(1, count + 1)
    if lines[-1] + width >= frequency.size:
        raise ValueError(
            f"the spectrum ends at {frequency[-1]:.6g} Hz, short of the bins around the line at {count * rate:.6g} Hz"
        )
    side = np.arange(skip + 1, width + 1)
    offsets = np.concatenate((-side[::-1], side))

    continuum = np.median(power[lines[:, None] + offsets[None, :]], axis=1)
    line_power = power[lines]
    empty = np.nonzero((continuum <= 0) | (line_power <= 0))[0]
    if empty.size:
        raise ValueError(f"no power at or around the line at {frequency[lines[empty[0]]]:.6g} Hz")
    height_db = 10 * np.log10(line_power / continuum)

    worst = int(np.argmax(height_db))
    line_frequency = frequency[lines]
    return float(height_db[worst]), float(line_frequency[worst]), line_frequency, height_db
