import functools
import math
import time as clock

import numpy as np
import pytest

from hogpulse.spectrum import lf_reject_db, line_heights, psd, read_table

STEP = 25e-12
SLOT = 10e-9
SLOT_SAMPLES = 400
RBW = 1e6
LOAD = 50.0
CARRIER = 4.1e9
SIGMA = 0.25e-9
BUMP_SIGMA = 1e-9
FLOOR = 1e-4
BITS = np.random.default_rng(7).integers(0, 2, 4096)
TAU = STEP * np.arange(SLOT_SAMPLES) - SLOT / 2


# synthetic BPSK streams

def tone(amplitude=1.0):
    return amplitude * np.exp(-0.5 * (TAU / SIGMA) ** 2) * np.cos(2 * np.pi * CARRIER * TAU)


def tone_spectrum(f, amplitude=1.0):
    """|Fourier transform| of tone(), in V/Hz."""
    shape = np.exp(-2 * np.pi**2 * SIGMA**2 * (f - CARRIER) ** 2) + np.exp(-2 * np.pi**2 * SIGMA**2 * (f + CARRIER) ** 2)
    return amplitude * SIGMA * math.sqrt(2 * math.pi) / 2 * shape


def bump(amplitude):
    return amplitude * np.exp(-0.5 * (TAU / BUMP_SIGMA) ** 2)


def bump_spectrum(f, amplitude):
    return amplitude * BUMP_SIGMA * math.sqrt(2 * math.pi) * np.exp(-2 * np.pi**2 * BUMP_SIGMA**2 * f**2)


def stream(up, down, bits=BITS):
    """Pulses of the bits on a white floor of FLOOR V rms.

    Far out of band the Gaussian pulses fall below the rounding of the
    samples, which repeats in every slot and so shows up as lines. The floor
    keeps a continuum under every line up to 10.6 GHz.
    """
    pulses = np.where(bits[:, None] == 1, up[None, :], down[None, :]).ravel()
    return pulses + FLOOR * np.random.default_rng(9).standard_normal(pulses.size)


def continuum(f, d_spectrum):
    """Expected reading of the continuum, W per RBW into 50 ohm.

    Write each slot's pulse as C + a*D with a = +1 (data 1) or -1 (data 0),
    D = (up - down)/2 and C = (up + down)/2. The a*D part is a random stream
    of zero mean and unit symbol variance, whose two-sided PSD is |D(f)|**2/T.
    Folding the negative frequencies over gives the one-sided 2*|D(f)|**2/T in
    V**2/Hz, and a Hann window of 1 MHz noise bandwidth reads that times RBW.
    The white floor adds its own one-sided density 2*FLOOR**2*STEP.
    """
    return (2 * d_spectrum**2 / SLOT + 2 * FLOOR**2 * STEP) * RBW / LOAD


def line(c_spectrum):
    """Expected power of the line at n/T, W into 50 ohm.

    The C part repeats every T, so it is the Fourier series with coefficients
    C(n/T)/T. Its lines at +n/T and -n/T form one cosine of amplitude
    2*|C(n/T)|/T, whose power is 2*|C(n/T)|**2/T**2. An on-bin line reads its
    whole power in its bin.
    """
    return 2 * c_spectrum**2 / SLOT**2 / LOAD


@functools.lru_cache(maxsize=None)
def spectrum_of(up_scale, down_scale, bump_amplitude=0.0):
    up = tone(up_scale) + bump(bump_amplitude)
    down = -tone(down_scale) + bump(bump_amplitude)
    return psd(stream(up, down), STEP)


def bin_of(frequency, f):
    index = int(round(f / frequency[1]))
    assert frequency[index] == pytest.approx(f, rel=1e-12)
    return index


def db(ratio):
    return 10 * math.log10(ratio)


def on_bin_sine(frequency_hz, amplitude, size):
    return amplitude * np.cos(2 * np.pi * frequency_hz * STEP * np.arange(size) + 0.4)


# PSD scale

def test_psd_grid():
    frequency, power = spectrum_of(1.0, 1.0)
    assert frequency[1] == pytest.approx(RBW / 1.5, rel=1e-12)
    assert frequency[150] == pytest.approx(100e6, rel=1e-12)
    assert frequency[-1] == pytest.approx(0.5 / STEP, rel=1e-12)
    assert power.size == frequency.size


@pytest.mark.parametrize("rbw", [1e6, 2e6])
def test_psd_sine_and_white_noise(rbw):
    size = 1_640_000
    amplitude = 0.3
    deviation = 0.01
    noise = deviation * np.random.default_rng(5).standard_normal(size)
    frequency, power = psd(on_bin_sine(CARRIER, amplitude, size) + noise, STEP, rbw=rbw)

    peak = bin_of(frequency, CARRIER)
    assert np.argmax(power) == peak
    assert power[peak] == pytest.approx(amplitude**2 / 2 / LOAD, rel=0.01)

    # one-sided density 2*deviation**2*step, read in rbw
    far = (frequency > 6e9) & (frequency < 19e9)
    assert power[far].mean() == pytest.approx(2 * deviation**2 * STEP * rbw / LOAD, rel=0.01)


def test_psd_continuum_of_antipodal_stream():
    frequency, power = spectrum_of(1.0, 1.0)
    expected = continuum(frequency, tone_spectrum(frequency))
    for centre in (3.5e9, 4.1e9, 4.7e9):
        near = np.abs(frequency - centre) < 50e6
        assert db(power[near].mean() / expected[near].mean()) == pytest.approx(0.0, abs=0.3)

    # the record holds no periodic part
    worst_db, _, _, _ = line_heights(frequency, power)
    assert worst_db < 3.0


# lines of a common part

@pytest.mark.parametrize("epsilon", [0.2, -0.2, 0.3, -0.3])
def test_line_of_unequal_pulses(epsilon):
    # C = epsilon*D, so every line sits epsilon**2/(T*RBW) over the continuum
    frequency, power = spectrum_of(1 + epsilon, 1 - epsilon)
    worst_db, _, line_frequency, height_db = line_heights(frequency, power)
    expected_db = db(1 + epsilon**2 / (SLOT * RBW))
    at_carrier = int(np.argmin(np.abs(line_frequency - CARRIER)))
    assert height_db[at_carrier] == pytest.approx(expected_db, abs=1.0)
    assert worst_db == pytest.approx(expected_db, abs=1.0)

    peak = bin_of(frequency, CARRIER)
    d_spectrum = tone_spectrum(CARRIER)
    expected_power = line(abs(epsilon) * d_spectrum) + continuum(CARRIER, d_spectrum)
    assert db(power[peak] / expected_power) == pytest.approx(0.0, abs=0.5)


def test_low_frequency_lines_of_common_bump():
    frequency, power = spectrum_of(1.0, 1.0, bump_amplitude=0.003)
    for n in range(1, 10):
        f = n * 100e6
        expected = line(bump_spectrum(f, 0.003))
        assert power[bin_of(frequency, f)] == pytest.approx(expected, rel=0.02)


def test_lf_reject_against_closed_form():
    epsilon = 0.5
    frequency, power = spectrum_of(1 + epsilon, 1 - epsilon, bump_amplitude=0.003)
    d_spectrum = tone_spectrum(CARRIER)
    peak = line(epsilon * d_spectrum) + continuum(CARRIER, d_spectrum)
    highest_low = line(bump_spectrum(100e6, 0.003))
    assert lf_reject_db(frequency, power) == pytest.approx(db(peak / highest_low), abs=0.5)


# Twice the 100 MHz line of the bump, so a quarter of it (the next bin's share) stays below that line.
TONE_POWER = 2 * line(bump_spectrum(100e6, 0.003))
TONE = math.sqrt(2 * LOAD * TONE_POWER)


def test_lf_reject_skips_dc_and_its_main_lobe():
    frequency, power = spectrum_of(1.0, 1.0, bump_amplitude=0.003)
    size = BITS.size * SLOT_SAMPLES
    record = stream(tone() + bump(0.003), -tone() + bump(0.003))
    reference = lf_reject_db(frequency, power)

    offset = psd(record + 0.5, STEP)
    # DC is not folded, so it reads the square of the mean (offset and bump)
    mean = 0.5 + bump_spectrum(0.0, 0.003) / SLOT
    assert offset[1][0] == pytest.approx(mean**2 / LOAD, rel=1e-4)
    assert lf_reject_db(*offset) == pytest.approx(reference, abs=1e-6)

    # a tone on bin 3 counts, while one on bin 2 leaks only a quarter of its power into bin 3
    third = psd(record + on_bin_sine(frequency[3], TONE, size), STEP)
    assert lf_reject_db(*third) == pytest.approx(db(power.max() / TONE_POWER), abs=0.05)
    second = psd(record + on_bin_sine(frequency[2], TONE, size), STEP)
    assert lf_reject_db(*second) == pytest.approx(reference, abs=0.05)


def test_lf_reject_band_edge():
    frequency, power = spectrum_of(1.0, 1.0, bump_amplitude=0.003)
    size = BITS.size * SLOT_SAMPLES
    record = stream(tone() + bump(0.003), -tone() + bump(0.003))
    reference = lf_reject_db(frequency, power)
    inside = psd(record + on_bin_sine(frequency[1499], TONE, size), STEP)
    assert lf_reject_db(*inside) == pytest.approx(db(power.max() / TONE_POWER), abs=0.05)
    at_edge = psd(record + on_bin_sine(1e9, TONE, size), STEP)
    assert lf_reject_db(*at_edge) == pytest.approx(reference, abs=0.05)


# worst line

@pytest.mark.parametrize("ratios", [(15.0, 3.0), (3.0, 15.0)])
def test_worst_line_both_orders(ratios):
    places = (3.0e9, 5.0e9)
    record = stream(tone(), -tone())
    for place, ratio in zip(places, ratios):
        expected = continuum(place, tone_spectrum(place))
        amplitude = math.sqrt(2 * LOAD * ratio * expected)
        record = record + on_bin_sine(place, amplitude, record.size)
    frequency, power = psd(record, STEP)

    worst_db, worst_frequency, line_frequency, height_db = line_heights(frequency, power)
    assert line_frequency.size == 106
    assert line_frequency[0] == pytest.approx(100e6, rel=1e-12)
    assert line_frequency[-1] == pytest.approx(10.6e9, rel=1e-12)
    for place, ratio in zip(places, ratios):
        index = int(np.argmin(np.abs(line_frequency - place)))
        assert height_db[index] == pytest.approx(db(1 + ratio), abs=1.0)
    assert worst_frequency == pytest.approx(places[int(np.argmax(ratios))], rel=1e-12)
    assert worst_db == pytest.approx(db(1 + max(ratios)), abs=1.0)


def test_line_height_neighbours():
    """Bins 3 to 15 away count, the two nearest and those beyond 10 MHz do not.

    The 26 counted bins are 13 at 1 and 13 at 3, so their median is 2. Every
    bin that must not count is 3, and the outermost counted pair holds a 1, so
    a median over any other set of bins comes out at 3.
    """
    frequency = np.arange(20000) * RBW / 1.5
    power = np.full(frequency.size, 3.0)
    lines = 150 * np.arange(1, 107)
    power[lines] = 8.0
    for centre in lines:
        power[centre + 4:centre + 16] = 1.0
        power[centre - 15] = 1.0
    worst_db, _, _, height_db = line_heights(frequency, power)
    np.testing.assert_allclose(height_db, db(8.0 / 2.0), rtol=1e-12)
    assert worst_db == pytest.approx(db(8.0 / 2.0), rel=1e-12)


def test_worst_of_two_lines_both_orders():
    frequency = np.arange(20000) * RBW / 1.5
    for first, second in ((5.0, 2.0), (2.0, 5.0)):
        power = np.ones(frequency.size)
        power[150 * 20] = first
        power[150 * 70] = second
        worst_db, worst_frequency, _, height_db = line_heights(frequency, power)
        assert worst_db == pytest.approx(db(max(first, second)), rel=1e-12)
        assert worst_frequency == pytest.approx(2e9 if first > second else 7e9, rel=1e-12)
        assert height_db[19] == pytest.approx(db(first), rel=1e-12)
        assert height_db[69] == pytest.approx(db(second), rel=1e-12)
        assert np.count_nonzero(height_db) == 2


# input checks on the spectrum

def test_psd_rejects_bad_records():
    record = stream(tone(), -tone())
    with pytest.raises(ValueError, match="NaN"):
        psd(np.where(np.arange(record.size) == 1000, np.nan, record), STEP)
    with pytest.raises(ValueError, match="NaN"):
        psd(np.where(np.arange(record.size) == 1000, np.inf, record), STEP)
    with pytest.raises(ValueError, match="shorter than 4e-05"):
        psd(record[:1_595_000], STEP)
    with pytest.raises(ValueError, match="shorter than 5e-05"):
        psd(record, STEP, min_length=50e-6)
    with pytest.raises(ValueError, match="Nyquist"):
        psd(record[::2], 2 * STEP)
    with pytest.raises(ValueError, match="whole number"):
        psd(record, STEP, rbw=0.7e6)
    with pytest.raises(ValueError, match="one-dimensional"):
        psd(record.reshape(2, -1), STEP)
    with pytest.raises(ValueError, match="real"):
        psd(record.astype(complex), STEP)


@pytest.mark.parametrize("step", [0.0, -STEP, float("nan"), float("inf"), "25p"])
def test_psd_rejects_bad_step(step):
    with pytest.raises(ValueError, match="step"):
        psd(stream(tone(), -tone()), step)


def test_figures_reject_bad_spectra():
    frequency, power = spectrum_of(1.0, 1.0)
    with pytest.raises(ValueError, match="NaN"):
        line_heights(frequency, np.where(frequency == 4e9, np.nan, power))
    with pytest.raises(ValueError, match="NaN"):
        lf_reject_db(frequency, np.where(frequency == 4e9, np.inf, power))
    with pytest.raises(ValueError, match="negative"):
        lf_reject_db(frequency, -power)
    with pytest.raises(ValueError, match="bins but power"):
        line_heights(frequency, power[:-1])
    with pytest.raises(ValueError, match="evenly spaced"):
        line_heights(np.where(frequency == 4e9, 4.0001e9, frequency), power)
    with pytest.raises(ValueError, match="start at 0"):
        lf_reject_db(frequency + 1e6, power)
    with pytest.raises(ValueError, match="between bins"):
        line_heights(frequency, power, rate=100.1e6)
    with pytest.raises(ValueError, match="short of the bins"):
        line_heights(frequency, power, f_max=20e9)
    with pytest.raises(ValueError, match="no bin within"):
        line_heights(frequency, power, reach=1.5e6)
    with pytest.raises(ValueError, match="no power"):
        line_heights(frequency, np.where(np.abs(frequency - 3e9) < 20e6, 0.0, power))
    with pytest.raises(ValueError, match="below 1e\\+09 Hz is zero"):
        lf_reject_db(frequency, np.where(frequency < 1e9, 0.0, power))
    with pytest.raises(ValueError, match="spectrum is zero"):
        lf_reject_db(frequency, np.zeros_like(power))
    with pytest.raises(ValueError, match="no bin between"):
        lf_reject_db(frequency, power, below=1.5e6)


# model output table

def write_table(path, header, rows, time_format="%.15e"):
    lines = [header]
    for row in rows:
        lines.append(" ".join([time_format % row[0]] + ["%.7e" % value for value in row[1:]]))
    path.write_text("\n".join(lines) + "\n")
    return path


def small_rows(count=50, step=STEP):
    return np.column_stack((step * np.arange(count), np.sin(np.arange(count)), np.cos(np.arange(count))))


def test_read_table_values(tmp_path):
    rows = small_rows()
    path = write_table(tmp_path / "model.txt", "time rfout_11 rfout_10", rows)
    step, columns = read_table(path, names=["rfout_11", "rfout_10"])
    assert step == pytest.approx(STEP, rel=1e-12)
    assert list(columns) == ["rfout_11", "rfout_10"]
    np.testing.assert_allclose(columns["rfout_11"], rows[:, 1], atol=1e-7)
    np.testing.assert_allclose(columns["rfout_10"], rows[:, 2], atol=1e-7)


def test_read_table_step_rounding(tmp_path):
    # A step of 1/37 ns near 40 us printed to 13 significant digits spreads by 4e-7, to 12 digits by 4e-6.
    step = 1e-9 / 37
    rows = small_rows(2000, step)
    rows[:, 0] += 40e-6
    read_step, _ = read_table(write_table(tmp_path / "fine.txt", "time a b", rows, time_format="%.12e"))
    assert read_step == pytest.approx(step, rel=1e-9)
    with pytest.raises(ValueError, match="not uniform"):
        read_table(write_table(tmp_path / "coarse.txt", "time a b", rows, time_format="%.11e"))


GARBLED = {
    "empty": ("", "empty"),
    "blank": ("\n  \n", "empty"),
    "header only": ("time a\n", "fewer than two rows"),
    "one row": ("time a\n0 1\n", "fewer than two rows"),
    "no header": ("0 1\n2.5e-11 2\n5e-11 3\n", "no header"),
    "wrong first column": ("t a\n0 1\n2.5e-11 2\n", "expected 'time'"),
    "time alone": ("time\n0\n2.5e-11\n", "no column after"),
    "repeated name": ("time a a\n0 1 2\n2.5e-11 2 3\n", "repeats a"),
    "numeric name": ("time a 3\n0 1 2\n2.5e-11 2 3\n", "is a number"),
    "short row": ("time a b\n0 1 2\n2.5e-11 2\n5e-11 3 4\n", "line 3 has 2 fields"),
    "long row": ("time a b\n0 1 2\n2.5e-11 2 3\n5e-11 3 4 5\n", "line 4 has 4 fields"),
    "short first row": ("time a b\n0 1\n2.5e-11 2\n", "line 2 has 2 fields"),
    "not a number": ("time a\n0 1\n2.5e-11 x\n5e-11 3\n", "line 3, field 2"),
    "comma": ("time a\n0 1\n2.5e-11 2,\n", "line 3, field 2"),
    "underscore": ("time a\n0 1\n2.5e-11 2_0\n", "line 3, field 2"),
    "nan": ("time a\n0 1\n2.5e-11 nan\n5e-11 3\n", "line 3, a is nan"),
    "inf": ("time a\n0 1\n2.5e-11 2\n5e-11 -inf\n", "line 4, a is -inf"),
    "nan time": ("time a\n0 1\nnan 2\n", "line 3, time is nan"),
    "blank line": ("time a\n0 1\n\n2.5e-11 2\n5e-11 3\n", "line 3 is blank"),
    "time repeated": ("time a\n0 1\n2.5e-11 2\n2.5e-11 3\n", "not strictly increasing at line 4"),
    "time backwards": ("time a\n0 1\n2.5e-11 2\n1e-11 3\n", "not strictly increasing at line 4"),
    "uneven step": ("time a\n0 1\n2.5e-11 2\n5.00001e-11 3\n7.5e-11 4\n", "not uniform"),
    "not ascii": ("time a\n0 1\n2.5e-11 \u00b5\n", "not a text file"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_table_rejects_garbled(tmp_path, case):
    text, message = GARBLED[case]
    path = tmp_path / "model.txt"
    path.write_bytes(text.encode("utf-8"))
    with pytest.raises(ValueError, match=message):
        read_table(path)


def test_read_table_rejects_missing_file_and_wrong_names(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")
    path = write_table(tmp_path / "model.txt", "time rfout_11 rfout_10", small_rows())
    with pytest.raises(ValueError, match="expected time rfout_11 rfout_10 rfout_01"):
        read_table(path, names=["rfout_11", "rfout_10", "rfout_01"])
    with pytest.raises(ValueError, match="expected time rfout_10 rfout_11"):
        read_table(path, names=["rfout_10", "rfout_11"])


def test_model_sized_table(tmp_path):
    # 1.7 million rows at 25 ps, three amplitude codes with different common parts
    bits = np.random.default_rng(8).integers(0, 2, 4250)
    codes = {"rfout_11": 0.0, "rfout_10": 0.2, "rfout_01": -0.1}
    signals = [stream(tone(1 + epsilon), -tone(1 - epsilon), bits) for epsilon in codes.values()]
    times = STEP * np.arange(signals[0].size)
    assert times.size == 1_700_000
    table = np.column_stack([times] + signals)
    path = tmp_path / "model.txt"
    with open(path, "w") as stream_file:
        stream_file.write("time " + " ".join(codes) + "\n")
        stream_file.write(("%.15e %.7e %.7e %.7e\n" * times.size) % tuple(table.ravel()))

    start = clock.perf_counter()
    step, columns = read_table(path, names=list(codes))
    elapsed = clock.perf_counter() - start
    assert elapsed < 5.0
    assert step == pytest.approx(STEP, rel=1e-9)

    for name, epsilon in codes.items():
        worst_db, _, _, _ = line_heights(*psd(columns[name], step))
        if epsilon:
            assert worst_db == pytest.approx(db(1 + epsilon**2 / (SLOT * RBW)), abs=1.0)
        else:
            assert worst_db < 3.0
