import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hogpulse.pulse_fit import Term, evaluate, write_parameters
from hogpulse.spectrum import read_table

MODEL = Path(__file__).resolve().parent.parent / "model"
# starts off the 25 ps sample grid, so no sample lands on a term's first instant
EDGES = (2e-9, 12e-9, 22e-9)
TERMS = {
    "11": [Term("differential", 1.0123e-9, 0.2, 4.0e9, 400e-12, 0.3), Term("common", 0.5077e-9, 0.01, 1.0e9, 200e-12, 0.0)],
    "01": [Term("differential", 1.2111e-9, 0.1, 4.2e9, 300e-12, -1.0), Term("common", 0.5e-9, 0.0, 0.0, 200e-12, 0.0)],
}


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "testbench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL / "hogpulse.sv"), str(MODEL / "testbench.sv")], check=True)
    return binary


def run(simulator, folder, bits, code="11", text=None):
    parameters = folder / "parameters.txt"
    if text is None:
        write_parameters(parameters, TERMS, "test")
    else:
        parameters.write_text(text)
    (folder / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
    output = folder / "rfout.txt"
    result = subprocess.run(["vvp", "-n", str(simulator), f"+parameters={parameters}", f"+bits={folder / 'bits.txt'}",
                             f"+code={code}", f"+output={output}"], capture_output=True, text=True)
    return result, output


def expected(times, bits, code):
    total = np.zeros_like(times)
    for edge, bit in zip(EDGES, bits):
        sign = 1.0 if bit else -1.0
        total += sign * evaluate(TERMS[code], times - edge, "differential") + evaluate(TERMS[code], times - edge, "common")
    return total


@pytest.mark.parametrize("bits", [(1, 0, 1), (0, 1, 0)])
@pytest.mark.parametrize("code", ["11", "01"])
def test_model_follows_its_equation(simulator, tmp_path, bits, code):
    result, output = run(simulator, tmp_path, bits, code)
    assert result.returncode == 0, result.stdout + result.stderr
    step, columns = read_table(output, names=["rfout"])
    assert step == pytest.approx(25e-12, rel=1e-9)
    times = np.arange(1, columns["rfout"].size + 1) * step
    assert times[-1] == pytest.approx(32e-9 - step, rel=1e-9)
    np.testing.assert_allclose(columns["rfout"], expected(times, bits, code), atol=1e-9)


def test_model_tails_add(simulator, tmp_path):
    slow = "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1.0123e-9 0.1 4e9 1.4e-9 0\n"
    result, output = run(simulator, tmp_path, (1, 1), text=slow)
    assert result.returncode == 0
    step, columns = read_table(output, names=["rfout"])
    times = np.arange(1, columns["rfout"].size + 1) * step
    one = Term("differential", 1.0123e-9, 0.1, 4e9, 1.4e-9, 0.0)
    np.testing.assert_allclose(columns["rfout"], one(times - EDGES[0]) + one(times - EDGES[1]), atol=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 0.1 4e9\n",
    "code part start_s amplitude_v frequency_hz decay_s phase_rad\n11 D 1e-9 0.1 4e9 0 0\n",
])
def test_model_refuses_garbled_parameters(simulator, tmp_path, text):
    result, _ = run(simulator, tmp_path, (1, 0), text=text)
    assert result.returncode != 0


def test_model_refuses_code_00(simulator, tmp_path):
    result, _ = run(simulator, tmp_path, (1, 0), code="00")
    assert result.returncode != 0
    assert "not an operating code" in result.stdout + result.stderr


def test_model_refuses_a_missing_parameter_file(simulator, tmp_path):
    result = subprocess.run(["vvp", "-n", str(simulator), f"+parameters={tmp_path / 'none.txt'}", "+bits=x", "+code=11",
                             f"+output={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
