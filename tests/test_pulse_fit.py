import math

import numpy as np
import pytest

from hogpulse.pulse_fit import (
    FIT_STEP,
    Term,
    evaluate,
    fit_pair,
    pencil_poles,
    read_parameters,
    solve,
    write_parameters,
)

GRID = np.arange(-1.5e-9, 8.5e-9, FIT_STEP)


def ring(t, start, amplitude, frequency, decay, phase=0.0):
    return Term("differential", start, amplitude, frequency, decay, phase)(t)


def window(t, opening=0.3e-9, closing=4.2e-9, vdd=1.2):
    rise = np.clip((t - opening) / 0.6e-9, 0, 1)
    fall = np.clip((t - closing) / 0.6e-9, 0, 1)
    return vdd * (rise - fall)


# poles

def test_pencil_finds_two_rings():
    t = np.arange(0, 3e-9, FIT_STEP)
    y = ring(t, 0, 0.2, 4.1e9, 450e-12) + ring(t, 0, 0.05, 3.3e9, 250e-12, 1.0)
    poles = sorted(pencil_poles(y, FIT_STEP, 4), key=lambda pole: pole.imag)
    assert [pole.imag / (2 * math.pi) for pole in poles] == pytest.approx([3.3e9, 4.1e9], rel=1e-6)
    assert [-1 / pole.real for pole in poles] == pytest.approx([250e-12, 450e-12], rel=1e-6)


def test_solve_recovers_amplitude_and_phase():
    t = np.arange(0, 3e-9, FIT_STEP)
    y = ring(t, 0.2e-9, 0.13, 4.0e9, 400e-12, -0.7)
    terms = solve(t, y, [(0.2e-9, pencil_poles(y[t >= 0.2e-9], FIT_STEP, 2))], "differential")
    assert len(terms) == 1
    assert terms[0].amplitude == pytest.approx(0.13, rel=1e-6)
    assert terms[0].phase == pytest.approx(-0.7, abs=1e-6)


def test_solve_skips_a_group_without_poles():
    # ss_cold's window opening left no pole that decays within the slot
    t = np.arange(0, 3e-9, FIT_STEP)
    y = ring(t, 0.5e-9, 0.1, 4.1e9, 400e-12, 0.3)
    poles = pencil_poles(y[t >= 0.5e-9], FIT_STEP, 2)
    alone = solve(t, y, [(0.5e-9, poles)], "common")
    with_empty = solve(t, y, [(0.1e-9, np.array([])), (0.5e-9, poles)], "common")
    assert [term.amplitude for term in with_empty] == pytest.approx([term.amplitude for term in alone], rel=1e-9)
    assert solve(t, y, [(0.1e-9, np.array([]))], "common") == []
    assert np.all(evaluate([], t) == 0)


def test_pencil_rejects_nan_and_short_input():
    with pytest.raises(ValueError):
        pencil_poles(np.array([0.0, np.nan] * 20), FIT_STEP, 2)
    with pytest.raises(ValueError):
        pencil_poles(np.zeros(5), FIT_STEP, 4)


# pairs

def pair(common_scale):
    differential = ring(GRID, 1.7e-9, 0.2, 4.1e9, 450e-12, -math.pi / 2) + ring(GRID, 1.7e-9, -0.2, 4.1e9, 150e-12, -math.pi / 2)
    common = common_scale * (ring(GRID, 1.7e-9, 0.2, 4.3e9, 300e-12, -math.pi / 2) + ring(GRID, 0.3e-9, 0.002, 1.9e9, 400e-12, -math.pi / 2))
    return differential + common, common - differential, differential, common


@pytest.mark.parametrize("scale", [0.05, -0.05])
def test_fit_pair_splits_the_parts(scale):
    up, down, differential, common = pair(scale)
    terms, times = fit_pair(GRID, up, down, window(GRID), 1.2)
    assert times["kick"] == pytest.approx(1.7e-9, abs=40e-12)
    assert times["opening"] < times["kick"] < times["closing"]
    error = evaluate(terms, GRID, "differential") - differential
    assert np.sqrt(np.mean(error ** 2)) < 0.01 * np.abs(differential).max()
    fitted = evaluate(terms, GRID, "common")
    assert np.sign(np.dot(fitted, common)) == 1
    assert np.sqrt(np.mean((fitted - common) ** 2)) < 0.2 * np.sqrt(np.mean(common ** 2))


def test_fit_pair_swapped_polarity_flips_the_differential_part():
    up, down, differential, _ = pair(0.05)
    terms, _ = fit_pair(GRID, down, up, window(GRID), 1.2)
    assert np.dot(evaluate(terms, GRID, "differential"), differential) < 0


def test_fit_pair_refuses_an_empty_pair_and_a_shut_window():
    with pytest.raises(ValueError):
        fit_pair(GRID, np.zeros_like(GRID), np.zeros_like(GRID), window(GRID), 1.2)
    up, down, _, _ = pair(0.05)
    with pytest.raises(ValueError):
        fit_pair(GRID, up, down, np.zeros_like(GRID), 1.2)


# parameter file

def test_parameters_round_trip(tmp_path):
    fits = {"11": [Term("differential", 1.7e-9, 0.2, 4.1e9, 450e-12, 0.1), Term("common", 0.3e-9, 0.002, 0.0, 300e-12, 0.0)]}
    path = tmp_path / "parameters.txt"
    write_parameters(path, fits, "test")
    assert read_parameters(path) == fits


@pytest.mark.parametrize("text", [
    "",
    "11 D 1e-9 0.1 4e9 4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 0.1 4e9 4e-10\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 X 1e-9 0.1 4e9 4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n00 D 1e-9 0.1 4e9 4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 0.1 4e9 -4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 nan 4e9 4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 0.1 4GHz 4e-10 0\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n",
])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_parameters(tmp_path / "none.txt")
