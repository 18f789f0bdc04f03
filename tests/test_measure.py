import io
import math
from pathlib import Path

import numpy as np
import pytest

from hogpulse.measure import (
    asymmetry_pct,
    band_edges,
    bits_right,
    decide_bits,
    energy_per_pulse,
    lag,
    peak_to_peak,
    print_figures,
    sum_level_db,
    template,
    template_sign,
    uniform,
    worst_signed,
)
from hogpulse.rawfile import read_raw

CASES = Path(__file__).resolve().parent / "cases"
CARRIER = 4.1e9
KICK = 0.5e-9
SLOT = 10e-9
LOBES = [0.20, 0.48, 0.85, 1.0, 0.98, 0.8, 0.6, 0.4, 0.25, 0.12, 0.05]
BITS = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0,
                 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0])


def ngspice_like_time(stop, step, seed=3):
    """Uneven but increasing time points from 0 to stop, as a transient run gives."""
    count = int(round(stop / step)) + 1
    time = np.linspace(0, stop, count)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count) * step
    jitter[0] = jitter[-1] = 0
    return time + jitter


def pulse(tau):
    """Damped 4.1 GHz ringing after the kick, lobes +0.20, -0.48, +0.85, -1.0 ..."""
    since = tau - KICK
    half_period = 1 / (2 * CARRIER)
    centres = (np.arange(len(LOBES)) + 0.5) * half_period
    envelope = np.interp(since, np.append(centres, centres[-1] + half_period), LOBES + [0.0],
                         left=LOBES[0], right=0.0)
    return np.where(since > 0, envelope * np.sin(2 * np.pi * CARRIER * since), 0.0)


def feedthrough(tau):
    """Clock kick that does not depend on the data."""
    return -0.3 * np.exp(-0.5 * ((tau - 0.2e-9) / 50e-12) ** 2)


def single_run(edge, polarity, stop=12e-9):
    time = ngspice_like_time(stop, 2e-12, seed=int(edge * 1e9))
    return time, polarity * pulse(time - edge) + feedthrough(time - edge)


def reference(polarity=1):
    """Template from separate data-1 and data-0 runs with different edge times."""
    t_up, v_up = single_run(3e-9, polarity)
    t_down, v_down = single_run(4e-9, -polarity)
    return template(t_up, v_up, t_down, v_down, 3e-9, 4e-9, length=5e-9)


def stream(bits, amplitudes=None, polarity=1):
    edges = 5e-9 + SLOT * np.arange(len(bits))
    if amplitudes is None:
        amplitudes = 1 + 0.03 * np.sin(1.7 * np.arange(len(bits)))
    time = ngspice_like_time(edges[-1] + SLOT, 2e-12)
    voltage = 2e-3 * np.random.default_rng(11).standard_normal(time.size)
    for edge, bit, amplitude in zip(edges, bits, amplitudes):
        near = (time > edge - 1e-9) & (time < edge + 6e-9)
        tau = time[near] - edge
        voltage[near] += polarity * amplitude * (2 * bit - 1) * pulse(tau) + feedthrough(tau)
    return time, voltage, edges


# resampling and windows

def test_uniform_is_linear_interpolation():
    time = ngspice_like_time(1e-9, 7e-12)
    grid, values = uniform(time, 3e9 * time + 1, 1e-12)
    assert grid.size == 1001
    np.testing.assert_allclose(np.diff(grid), 1e-12, rtol=1e-9)
    assert grid[-1] == pytest.approx(1e-9, rel=1e-12)
    np.testing.assert_allclose(values, 3e9 * grid + 1, rtol=1e-12)


@pytest.mark.parametrize("step", [0, -1e-12, float("nan"), 2e-9])
def test_uniform_rejects_bad_step(step):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        uniform(time, time, step)


def test_peak_to_peak_interpolates_window_ends():
    time = np.arange(11) * 1e-9
    assert peak_to_peak(time, time * 1e9, 2.5e-9, 7.25e-9) == pytest.approx(4.75, rel=1e-12)


def test_peak_to_peak_both_polarities():
    time = ngspice_like_time(6e-9, 2e-12)
    up = peak_to_peak(time, 0.7 * pulse(time), 0, 6e-9)
    down = peak_to_peak(time, -0.7 * pulse(time), 0, 6e-9)
    assert up == pytest.approx(0.7 * 1.98, rel=0.01)
    assert down == pytest.approx(up, rel=1e-12)


@pytest.mark.parametrize(
    "t_start, t_stop, message",
    [
        (3e-9, 3e-9, "empty window"),
        (4e-9, 3e-9, "empty window"),
        (-1e-9, 3e-9, "outside the data"),
        (5e-9, 20e-9, "outside the data"),
        (float("nan"), 3e-9, "finite"),
    ],
)
def test_bad_windows(t_start, t_stop, message):
    time = np.linspace(0, 10e-9, 101)
    values = np.sin(time * 1e9)
    for call in (
        lambda: peak_to_peak(time, values, t_start, t_stop),
        lambda: band_edges(time, values, t_start, t_stop),
        lambda: energy_per_pulse(time, values, 1.2, t_start, t_stop, 1),
    ):
        with pytest.raises(ValueError, match=message):
            call()


def test_bad_waveforms():
    time = np.linspace(0, 10e-9, 101)
    values = np.sin(time * 1e9)
    with pytest.raises(ValueError, match="NaN"):
        peak_to_peak(time, np.where(time > 5e-9, np.nan, values), 0, 10e-9)
    with pytest.raises(ValueError, match="at least 2 points"):
        peak_to_peak(time[:1], values[:1], 0, 10e-9)
    with pytest.raises(ValueError, match="101 points but v has 100"):
        peak_to_peak(time, values[:-1], 0, 10e-9)
    with pytest.raises(ValueError, match="non-decreasing"):
        peak_to_peak(time[::-1], values, 0, 10e-9)
    with pytest.raises(ValueError, match="at least 2 points"):
        peak_to_peak([], [], 0, 1)


# band edges

def gaussian_tone(sigma, carrier=CARRIER, offset=0.0):
    time = ngspice_like_time(10e-9, 0.5e-12)
    envelope = np.exp(-0.5 * ((time - 5e-9) / sigma) ** 2)
    return time, envelope * np.cos(2 * np.pi * carrier * (time - 5e-9)) + offset


def expected_edges(sigma, level_db=-10.0, carrier=CARRIER):
    # |spectrum| is a Gaussian of sigma_f = 1/(2 pi sigma) around the carrier
    sigma_f = 1 / (2 * np.pi * sigma)
    half_width = sigma_f * math.sqrt(-level_db / 10 * math.log(10))
    return carrier - half_width, carrier + half_width


@pytest.mark.parametrize("sigma", [0.25e-9, 0.125e-9])
def test_band_edges_of_gaussian_tone(sigma):
    time, voltage = gaussian_tone(sigma)
    f_low, f_high, f_peak = band_edges(time, voltage, 1e-9, 9e-9)
    low, high = expected_edges(sigma)
    assert f_low == pytest.approx(low, abs=20e6)
    assert f_high == pytest.approx(high, abs=20e6)
    assert (f_low + f_high) / 2 == pytest.approx(CARRIER, abs=20e6)
    assert f_peak == pytest.approx(CARRIER, abs=20e6)


def test_band_width_doubles_with_half_sigma():
    wide = band_edges(*gaussian_tone(0.125e-9), 1e-9, 9e-9)
    narrow = band_edges(*gaussian_tone(0.25e-9), 1e-9, 9e-9)
    assert (narrow[1] - narrow[0]) == pytest.approx(1.932e9, rel=0.01)
    assert (wide[1] - wide[0]) / (narrow[1] - narrow[0]) == pytest.approx(2.0, rel=0.02)


def test_band_edges_level():
    time, voltage = gaussian_tone(0.25e-9)
    f_low, f_high, _ = band_edges(time, voltage, 1e-9, 9e-9, level_db=-20.0)
    low, high = expected_edges(0.25e-9, level_db=-20.0)
    assert f_low == pytest.approx(low, abs=20e6)
    assert f_high == pytest.approx(high, abs=20e6)


def test_band_edges_keep_mean_unless_asked():
    time, voltage = gaussian_tone(0.25e-9, offset=0.5)
    with pytest.raises(ValueError, match="reaches 0 Hz"):
        band_edges(time, voltage, 1e-9, 9e-9)
    f_low, f_high, _ = band_edges(time, voltage, 1e-9, 9e-9, remove_mean=True)
    low, high = expected_edges(0.25e-9)
    assert f_low == pytest.approx(low, abs=20e6)
    assert f_high == pytest.approx(high, abs=20e6)


def test_band_edges_reaching_nyquist():
    time, voltage = gaussian_tone(0.25e-9, carrier=4.6e9)
    with pytest.raises(ValueError, match="Nyquist"):
        band_edges(time, voltage, 1e-9, 9e-9, step=1e-10)


def test_band_edges_rejects_flat_and_long_windows():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError, match="no signal"):
        band_edges(time, np.zeros_like(time), 1e-9, 9e-9)
    with pytest.raises(ValueError, match="longer than 1/bin_hz"):
        band_edges(time, np.sin(time * 1e9), 0, 150e-9)
    with pytest.raises(ValueError, match="level_db"):
        band_edges(time, np.sin(time * 1e9), 0, 10e-9, level_db=3.0)


# amplitude figures

def test_asymmetry_sign():
    time = ngspice_like_time(6e-9, 2e-12)
    larger = peak_to_peak(time, 1.1 * pulse(time), 0, 6e-9)
    smaller = peak_to_peak(time, -0.9 * pulse(time), 0, 6e-9)
    assert asymmetry_pct(larger, smaller) == pytest.approx(20.0, rel=1e-9)
    assert asymmetry_pct(smaller, larger) == pytest.approx(-20.0, rel=1e-9)
    assert asymmetry_pct(0.5, 0.5) == 0.0


@pytest.mark.parametrize("up, down", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, float("nan"))])
def test_asymmetry_rejects_bad_amplitudes(up, down):
    with pytest.raises(ValueError):
        asymmetry_pct(up, down)


def test_worst_signed():
    assert worst_signed({"c0": 1.0, "c1": -3.0, "c2": 2.0}) == ("c1", -3.0)
    assert worst_signed({"c0": 3.0, "c1": -1.0, "c2": 2.0}) == ("c0", 3.0)
    assert worst_signed({"c0": -0.5, "c1": 4.0}) == ("c1", 4.0)
    assert worst_signed({"c0": 4.0, "c1": -0.5}) == ("c0", 4.0)
    assert worst_signed({"c0": -2.0, "c1": 2.0}) == ("c0", -2.0)
    assert worst_signed({"c1": 2.0, "c0": -2.0}) == ("c1", 2.0)
    with pytest.raises(ValueError):
        worst_signed({})
    with pytest.raises(ValueError):
        worst_signed({"c0": float("nan")})


# energy

def test_energy_constant_current_both_signs():
    time = ngspice_like_time(100e-9, 50e-12)
    current = np.full(time.size, -1e-3)
    drawn = energy_per_pulse(time, current, 1.2, 10.5e-9, 60.25e-9, 5)
    assert drawn == pytest.approx(1.2 * 1e-3 * 49.75e-9 / 5, rel=1e-9)
    returned = energy_per_pulse(time, -current, 1.2, 10.5e-9, 60.25e-9, 5)
    assert returned == pytest.approx(-drawn, rel=1e-12)


def test_energy_pulse_current_and_extra_power():
    time = ngspice_like_time(50e-9, 5e-12)
    sigma = 0.2e-9
    current = -0.1e-3 - 5e-3 * np.exp(-0.5 * ((time - 25e-9) / sigma) ** 2)
    pulse_charge = 5e-3 * sigma * math.sqrt(2 * math.pi)
    expected = 1.2 * (pulse_charge + 0.1e-3 * 50e-9)
    assert energy_per_pulse(time, current, 1.2, 0, 50e-9, 1) == pytest.approx(expected, rel=1e-6)
    assert energy_per_pulse(time, -current, 1.2, 0, 50e-9, 1) == pytest.approx(-expected, rel=1e-6)

    extra = np.full(time.size, 0.05e-3)
    with_extra = energy_per_pulse(time, current, 1.2, 0, 50e-9, 2, p_extra=extra)
    assert with_extra == pytest.approx((expected + 0.05e-3 * 50e-9) / 2, rel=1e-6)


def test_energy_sign_matches_ngspice():
    operating = read_raw(CASES / "rc_plots_binary.raw", "operating point")
    current = operating.get("i(vdd)")[0]
    assert current < 0
    time = np.array([0.0, 10e-9])
    energy = energy_per_pulse(time, np.full(2, current), 1.0, 0, 10e-9, 1)
    assert energy == pytest.approx(1.0 * 0.25e-3 * 10e-9, rel=1e-6)


@pytest.mark.parametrize("pulses", [0, -1, 2.5, True])
def test_energy_rejects_bad_pulse_count(pulses):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="pulses"):
        energy_per_pulse(time, np.full(11, -1e-3), 1.2, 0, 10e-9, pulses)


# polarity decision

def test_template_recovers_pulse():
    tau, d = reference()
    assert tau.size == 5000
    assert tau[-1] == pytest.approx(4.999e-9, rel=1e-12)
    np.testing.assert_allclose(d, pulse(tau), atol=2e-3)

    t_up, v_up = single_run(3e-9, 1)
    t_down, v_down = single_run(4e-9, -1)
    _, crossed = template(t_up, v_up, t_down, v_down, 4e-9, 3e-9, length=5e-9)
    assert np.abs(crossed - pulse(tau)).max() > 0.2

    with pytest.raises(ValueError, match="data-1 run"):
        template(t_up, v_up, t_down, v_down, 9e-9, 3e-9, length=5e-9)


def test_template_sign():
    tau, d = reference()
    assert template_sign(tau, d, KICK) == 1
    assert template_sign(tau, -d, KICK) == -1

    # a large dip before the kick is ignored
    dip = -3 * np.exp(-0.5 * ((tau - 0.2e-9) / 30e-12) ** 2)
    assert template_sign(tau, d + dip, KICK) == 1
    assert template_sign(tau, d + dip, 0.0) == -1

    # a small dip after the kick counts only above the fraction
    small = -0.05 * np.exp(-0.5 * ((tau - 0.45e-9) / 20e-12) ** 2)
    assert template_sign(tau, d + small, 0.4e-9) == 1
    assert template_sign(tau, d + small, 0.4e-9, fraction=0.02) == -1

    with pytest.raises(ValueError, match="no pulse"):
        template_sign(tau, np.zeros_like(tau), KICK)
    with pytest.raises(ValueError, match="no pulse"):
        template_sign(tau, d, 4.9e-9)
    with pytest.raises(ValueError, match="after the end"):
        template_sign(tau, d, 6e-9)


def test_decide_bits_values():
    tau, d = reference()
    amplitudes = 1 + 0.03 * np.sin(1.7 * np.arange(BITS.size))
    time, voltage, edges = stream(BITS, amplitudes)
    decided, c, vpp = decide_bits(time, voltage, edges, tau, d, KICK, SLOT)
    np.testing.assert_array_equal(decided, BITS)
    np.testing.assert_allclose(c, (2 * BITS - 1) * amplitudes, rtol=0.01)
    np.testing.assert_allclose(vpp, 1.98 * amplitudes, rtol=0.02)

    with pytest.raises(ValueError, match="longer than a slot"):
        decide_bits(time, voltage, edges, tau, d, KICK, 4e-9)
    with pytest.raises(ValueError, match="slot 31"):
        decide_bits(time, voltage, edges + 6e-9, tau, d, KICK, SLOT)


def test_bits_right_clean_stream():
    tau, d = reference()
    time, voltage, edges = stream(BITS)
    count, detail = bits_right(time, voltage, edges, BITS, tau, d, KICK)
    assert count == 32
    assert detail["sign"] == 1
    assert detail["right"].all()


def test_bits_right_inverted_stream():
    tau, d = reference()
    time, voltage, edges = stream(BITS, polarity=-1)
    count, detail = bits_right(time, voltage, edges, BITS, tau, d, KICK)
    assert count == 0
    np.testing.assert_array_equal(detail["decided"], 1 - BITS)


def test_bits_right_weak_slot():
    tau, d = reference()
    amplitudes = 1 + 0.03 * np.sin(1.7 * np.arange(BITS.size))
    amplitudes[9] = 0.4
    time, voltage, edges = stream(BITS, amplitudes)
    count, detail = bits_right(time, voltage, edges, BITS, tau, d, KICK)
    assert count == 31
    assert np.nonzero(~detail["right"])[0].tolist() == [9]
    assert detail["decided"][9] == BITS[9]


def test_bits_right_swapped_polarity():
    # every run of a swapped transmitter is inverted, so the decisions agree with the data
    tau, d = reference(polarity=-1)
    time, voltage, edges = stream(BITS, polarity=-1)
    count, detail = bits_right(time, voltage, edges, BITS, tau, d, KICK)
    assert detail["sign"] == -1
    np.testing.assert_array_equal(detail["decided"], BITS)
    assert count == 0


def test_bits_right_one_wrong_bit():
    tau, d = reference()
    sent = BITS.copy()
    sent[17] = 1 - sent[17]
    time, voltage, edges = stream(sent)
    count, detail = bits_right(time, voltage, edges, BITS, tau, d, KICK)
    assert count == 31
    assert np.nonzero(~detail["right"])[0].tolist() == [17]


def test_bits_right_rejects_bad_bits():
    tau, d = reference()
    time, voltage, edges = stream(BITS[:4])
    with pytest.raises(ValueError, match="4 edges but 3 bits"):
        bits_right(time, voltage, edges, BITS[:3], tau, d, KICK)
    with pytest.raises(ValueError, match="0 or 1"):
        bits_right(time, voltage, edges, [1, 0, 2, 1], tau, d, KICK)
    with pytest.raises(ValueError, match="slot_length"):
        bits_right(time, voltage, edges[:1], BITS[:1], tau, d, KICK)


# figures

def test_print_figures(capsys):
    print_figures({"pulse.low_ghz": 3.14159265, "pulse.energy_pj": 12.0, "tiny": 1.5e-13})
    assert capsys.readouterr().out == "pulse.low_ghz = 3.14159\npulse.energy_pj = 12\ntiny = 1.5e-13\n"


def test_print_figures_rejects_nan():
    out = io.StringIO()
    with pytest.raises(ValueError, match="pulse.high_ghz"):
        print_figures({"pulse.low_ghz": 3.2, "pulse.high_ghz": float("nan")}, file=out)
    assert out.getvalue() == ""


# lag and common part between two pulses of one run

def two_pulse_run(shift, second_polarity=-1, second_scale=1.0, common=0.0):
    time = ngspice_like_time(22e-9, 2e-12, seed=11)
    first = pulse(time - 2e-9) + common * feedthrough(time - 2e-9)
    second = second_polarity * second_scale * pulse(time - 12e-9 - shift) + common * feedthrough(time - 12e-9 - shift)
    return time, first + second


@pytest.mark.parametrize("shift", [0.0, 3e-12, -7.5e-12, 20e-12])
def test_lag_finds_known_shift(shift):
    t, v = two_pulse_run(shift)
    assert lag(t, v, 2e-9, 12e-9, 9e-9, sign=-1) == pytest.approx(shift, abs=0.3e-12)


def test_lag_sign_matters():
    t, v = two_pulse_run(0.0)
    # without the inversion the best match is half a period away, beyond the search
    with pytest.raises(ValueError):
        lag(t, v, 2e-9, 12e-9, 9e-9, sign=1)


def test_lag_is_antisymmetric():
    t, v = two_pulse_run(5e-12, second_polarity=1)
    assert lag(t, v, 2e-9, 12e-9, 9e-9) == pytest.approx(5e-12, abs=0.3e-12)
    assert lag(t, v, 12e-9, 2e-9, 9e-9) == pytest.approx(-5e-12, abs=0.3e-12)


def test_lag_rejects_empty_window():
    t, v = two_pulse_run(0.0)
    with pytest.raises(ValueError):
        lag(t, v, 2e-9, 40e-9, 9e-9, sign=-1)


def test_sum_level_of_unequal_pulses():
    # a data-0 pulse 10 % smaller leaves a tenth of the pulse: 20 dB
    t, v = two_pulse_run(0.0, second_scale=0.9)
    assert sum_level_db(t, v, 2e-9, 12e-9, 9e-9) == pytest.approx(20.0, abs=0.1)
    # the other order: the smaller pulse first, 0.1/0.9 of it left
    assert sum_level_db(t, v, 12e-9, 2e-9, 9e-9) == pytest.approx(-20 * math.log10(0.1 / 0.9), abs=0.1)


def test_sum_level_of_antipodal_pulses_is_infinite():
    t = np.linspace(0, 22e-9, 11001)
    v = pulse(t - 2e-9) - pulse(t - 12e-9)
    assert sum_level_db(t, v, 2e-9, 12e-9, 9e-9) > 60
