import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hogpulse.rawfile import RawFileError, read_raw, read_raw_all

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-9
STEP_AT = 1.001e-9


def rc_expected(time):
    return np.where(time >= STEP_AT, 1 - np.exp(-(time - STEP_AT) / TAU), 0.0)


# transient, both formats

@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_rc_transient(name):
    plot = read_raw(CASES / name)
    assert plot.plotname == "Transient Analysis"
    assert plot.title.startswith("rc step response")
    assert plot.variables == ["time", "v(a)", "v(b)"]
    assert not plot.is_complex

    time = plot.get("time")
    assert time.size == 141
    assert time[0] == 0
    assert time[-1] == pytest.approx(6e-9, rel=1e-12)
    assert (np.diff(time) >= 0).all()

    source = plot.get("a")
    assert source[time <= 1e-9] == pytest.approx(0, abs=1e-12)
    assert source[time >= STEP_AT] == pytest.approx(1, abs=1e-12)

    output = plot.get("v(b)")
    assert output[-1] == pytest.approx(rc_expected(time[-1]), abs=1e-3)
    assert np.abs(output - rc_expected(time)).max() < 5e-3
    assert np.interp(STEP_AT + TAU, time, output) == pytest.approx(1 - np.exp(-1), abs=5e-3)


def test_ascii_matches_binary():
    binary = read_raw(CASES / "rc_binary.raw")
    ascii_plot = read_raw(CASES / "rc_ascii.raw")
    assert ascii_plot.variables == binary.variables
    for name in binary.variables:
        np.testing.assert_allclose(ascii_plot.data[name], binary.data[name], rtol=1e-14, atol=1e-30)


def test_get_names():
    plot = read_raw(CASES / "rc_binary.raw")
    assert plot.get("b") is plot.data["v(b)"]
    assert plot.get("V(B)") is plot.data["v(b)"]
    with pytest.raises(KeyError, match=r"v\(a\), v\(b\)"):
        plot.get("v(rfout)")


# several plots in one file

@pytest.mark.parametrize("name", ["rc_plots_binary.raw", "rc_plots_ascii.raw"])
def test_all_plots(name):
    plots = read_raw_all(CASES / name)
    assert [plot.plotname for plot in plots] == [
        "Operating Point",
        "DC transfer characteristic",
        "AC Analysis",
        "Transient Analysis",
    ]
    operating, sweep, ac, transient = plots

    # supply current is negative while vdd delivers
    assert operating.get("v(b)")[0] == pytest.approx(0.75, rel=1e-9)
    assert operating.get("i(vdd)")[0] == pytest.approx(-0.25e-3, rel=1e-9)

    np.testing.assert_allclose(sweep.get("v(v-sweep)"), [0, 0.5, 1, 1.5, 2], atol=1e-12)
    np.testing.assert_allclose(sweep.get("b"), 0.75 * sweep.get("v(v-sweep)"), rtol=1e-9, atol=1e-12)

    assert ac.is_complex
    frequency = ac.get("frequency")
    assert frequency.dtype == float
    np.testing.assert_allclose(frequency, np.logspace(6, 9, 7), rtol=1e-9)
    lower = 3e3 / (1 + 2j * np.pi * frequency * 3e3 * 1e-12)
    np.testing.assert_allclose(ac.get("v(b)"), lower / (1e3 + lower), rtol=1e-6)

    assert transient.variables == ["time", "v(b)", "i(vdd)"]
    np.testing.assert_allclose(transient.get("v(b)"), 0.75, rtol=1e-6)


def test_pick_plot_by_name():
    path = CASES / "rc_plots_binary.raw"
    assert read_raw(path).plotname == "Operating Point"
    assert read_raw(path, "transient analysis").plotname == "Transient Analysis"
    assert read_raw(path, "ac").plotname == "AC Analysis"
    with pytest.raises(RawFileError, match="no plot named 'noise'"):
        read_raw(path, "noise")


# damaged files

@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.raw", "empty file"),
        ("bad_binary_cut.raw", "says 141 but the file holds 70 whole points and a partial one"),
        ("bad_binary_short.raw", "says 141 but the file holds 100 whole points$"),
        ("bad_plots_cut.raw", "plot 4: truncated data"),
        ("bad_binary_garbled.raw", "unexpected header line 'Varlables:'"),
        ("bad_binary_inf.raw", "non-finite value inf in v\\(b\\) at point 60"),
        ("bad_ascii_cut.raw", "last line of point 100 is cut short"),
        ("bad_ascii_garbled.raw", "'No. Points' is not a whole number: '14l'"),
        ("bad_ascii_no_points.raw", "no 'No. Points' line"),
        ("bad_ascii_count.raw", "variable count mismatch, 'No. Variables' says 4 but 3 are listed"),
        ("bad_ascii_extra.raw", "unexpected bytes after the data of plot 1"),
        ("bad_ascii_nan.raw", "non-finite value nan in v\\(b\\) at point 80"),
        ("bad_ascii_backwards.raw", "time goes backwards at point 51"),
    ],
)
def test_damaged_file_raises(name, message):
    path = CASES / name
    assert path.exists()
    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(path)
    assert name in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_missing_file(tmp_path):
    path = tmp_path / "nothing.raw"
    with pytest.raises(RawFileError, match="nothing.raw: no such file"):
        read_raw(path)


def test_short_variable_list(tmp_path):
    text = (CASES / "rc_ascii.raw").read_text().replace("\t2\tv(b)\tvoltage\n", "")
    path = tmp_path / "short_list.raw"
    path.write_text(text)
    with pytest.raises(RawFileError, match="says 3 but 2 are listed"):
        read_raw(path)


def test_long_variable_list(tmp_path):
    text = (CASES / "rc_ascii.raw").read_text().replace("No. Variables: 3", "No. Variables: 2")
    path = tmp_path / "long_list.raw"
    path.write_text(text)
    with pytest.raises(RawFileError, match="says 2 but more are listed"):
        read_raw(path)


def test_bad_copies_are_reproducible(tmp_path):
    spec = importlib.util.spec_from_file_location("make_bad_copies", CASES / "make_bad_copies.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    names = module.main(tmp_path)
    assert len(names) == 13
    for name in names:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
