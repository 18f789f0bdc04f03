import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "pulse.py"
spec = importlib.util.spec_from_file_location("pulse_bench", SCRIPT)
pulse_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulse_bench)

VDD = 1.2
STEP = 1e-12
HALF = 122e-12


def gate(t, start, width, active_low):
    """A switch gate: vdd/2 crossings at start and start + width, 20 ps edges."""
    level = np.clip((t - start + 10e-12) / 20e-12, 0, 1) - np.clip((t - start - width + 10e-12) / 20e-12, 0, 1)
    return VDD * (1 - level) if active_low else VDD * level


def stream(push_delay=0.0, push_width=100e-12, pull_width=100e-12, spacing=120e-12, second_push=None,
           second_pull=None):
    """Data 1 at 2 ns (pull first) and data 0 at 12 ns (push first), a tank ringing at 4.1 GHz."""
    t = np.arange(0, 20e-9, STEP)
    push = gate(t, 2e-9 + 0.5e-9 + spacing + push_delay, push_width, True) \
        + gate(t, 12e-9 + 0.5e-9 + push_delay, second_push or push_width, True) - VDD
    pull = gate(t, 2e-9 + 0.5e-9, pull_width, False) + gate(t, 12e-9 + 0.5e-9 + spacing, second_pull or pull_width,
                                                          False)
    ring = 0.2 * np.sin(np.pi * t / HALF)
    return t, ring, {"push": push, "pull": pull}


def test_equal_kicks():
    t, v, gates = stream()
    figures = pulse_bench.kick_figures(t, v, gates, VDD, (2e-9, 12e-9))
    assert figures["kick_spacing_ps"] == pytest.approx(120, abs=0.5)
    assert figures["half_period_ps"] == pytest.approx(122, abs=0.5)
    assert figures["spacing_error_ps"] == pytest.approx(-2, abs=0.7)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.5)
    assert figures["width_match_ps"] == pytest.approx(0, abs=0.5)
    assert figures["width_margin_ps"] == pytest.approx(20, abs=0.5)


def test_late_push_shows_as_skew_not_spacing():
    t, v, gates = stream(push_delay=4e-12)
    figures = pulse_bench.kick_figures(t, v, gates, VDD, (2e-9, 12e-9))
    assert figures["skew_ps"] == pytest.approx(4, abs=0.5)
    assert figures["kick_spacing_ps"] == pytest.approx(120, abs=0.5)


def test_wide_pull_shows_in_match_and_margin():
    t, v, gates = stream(pull_width=130e-12)
    figures = pulse_bench.kick_figures(t, v, gates, VDD, (2e-9, 12e-9))
    assert figures["width_match_ps"] == pytest.approx(-30, abs=0.5)
    assert figures["width_margin_ps"] == pytest.approx(-10, abs=0.7)


def test_crossed_widths_show_in_match():
    # push wide in one pulse and pull wide in the other: the widest of each side agree, the pairs do not
    t, v, gates = stream(push_width=110e-12, second_push=90e-12, pull_width=90e-12, second_pull=110e-12)
    figures = pulse_bench.kick_figures(t, v, gates, VDD, (2e-9, 12e-9))
    assert abs(figures["width_match_ps"]) == pytest.approx(20, abs=0.7)


def test_missing_kick_fails():
    t, v, gates = stream()
    gates["push"] = np.full_like(t, VDD)
    with pytest.raises(RuntimeError):
        pulse_bench.kick_figures(t, v, gates, VDD, (2e-9, 12e-9))
