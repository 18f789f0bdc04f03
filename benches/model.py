#!/usr/bin/env python3
"""Model bench: fits the real-number model to the transistors' pulses at this corner, then runs it on random data."""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hogpulse import measure, pulse_fit, read_raw, spectrum, stimulus  # noqa: E402
from run_deck import run  # noqa: E402

CODES = ("11", "10", "01")
BITS = 4096
STEP = 25e-12
PULSE_LENGTH = 9e-9
# each slot's pulse, from 1.5 ns before its clock edge to 8.5 ns after it
SLOT_BEFORE = 1.5e-9
AGREEMENT_BITS = 16


def slot_pulses(t, v, edges, grid):
    return [np.interp(edge + grid, t, v) for edge in edges]


def transistor_pairs(folder, vdd):
    """Steady data-1 and data-0 pulses of the 010 stream at each code, on the fit grid."""
    up_edge, down_edge = [stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS]
    grid = np.arange(-SLOT_BEFORE, stimulus.SLOT - SLOT_BEFORE, pulse_fit.FIT_STEP)
    pairs = {}
    for code in CODES:
        raw = read_raw(folder / f"mismatch_{code}.raw")
        t, v, window = raw.get("time"), raw.get("v(rfout)"), raw.get("v(xdut.window)")
        up, down = slot_pulses(t, v, (up_edge, down_edge), grid)
        pairs[code] = {
            "grid": grid, "up": up, "down": down, "window": np.interp(up_edge + grid, t, window),
            "vpp_up": measure.peak_to_peak(t, v, up_edge, up_edge + PULSE_LENGTH),
            "vpp_down": measure.peak_to_peak(t, v, down_edge, down_edge + PULSE_LENGTH),
        }
    return pairs


def build_model(folder):
    build = folder / "verilator"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wall", "-Wno-fatal", "--Mdir", str(build), "-o", "testbench",
               "--top-module", "testbench", str(ROOT / "model" / "hogpulse.sv"), str(ROOT / "model" / "testbench.sv")]
    with open(folder / "verilator.log", "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"verilator failed (exit {result.returncode}), see {folder / 'verilator.log'}")
    return build / "testbench"


def run_model(folder, binary, parameters, code, bits, name):
    bit_file = folder / f"{name}_bits.txt"
    bit_file.write_text("".join(f"{bit}\n" for bit in bits))
    output = folder / f"{name}.txt"
    with open(folder / f"{name}.log", "w") as out:
        result = subprocess.run([str(binary), f"+parameters={parameters}", f"+bits={bit_file}", f"+code={code}",
                                 f"+output={output}"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"the model failed (exit {result.returncode}), see {folder / (name + '.log')}")
    step, columns = spectrum.read_table(output, names=["rfout"])
    output.unlink()  # 60 MB of text, the spectrum is kept instead
    if abs(step / STEP - 1) > 1e-6:
        raise SystemExit(f"the model wrote a {step:.6g} s step, expected {STEP:.6g} s")
    return np.arange(1, columns["rfout"].size + 1) * step, columns["rfout"]


def pair_stream(pair, bits):
    """The stream made of the steady pair alone, each slot carrying its bit's pulse."""
    grid = np.arange(-SLOT_BEFORE, stimulus.SLOT - SLOT_BEFORE, STEP)
    up = np.interp(grid, pair["grid"], pair["up"])
    down = np.interp(grid, pair["grid"], pair["down"])
    return np.concatenate([up if bit else down for bit in bits])


def stream_vpp(t, v, bits, polarity):
    edges = stimulus.edges(len(bits))
    values = [measure.peak_to_peak(t, v, edge, edge + PULSE_LENGTH) for edge, bit in zip(edges, bits) if bit == polarity]
    return float(np.mean(values))


def agreement(folder, binary, parameters, corner):
    """The first 16 prbs bits on the transistors against the model, per slot after the first."""
    run(ROOT / "benches" / "model_prbs.sp", folder, corner, name="model_prbs")
    raw = read_raw(folder / "model_prbs.raw")
    t, v = raw.get("time"), raw.get("v(rfout)")
    bits = stimulus.patterns()["prbs"][:AGREEMENT_BITS]
    model_t, model_v = run_model(folder, binary, parameters, "11", bits, "model_agreement")
    correlations, errors = [], []
    for edge in stimulus.edges(len(bits))[1:]:
        grid = np.arange(edge, edge + PULSE_LENGTH, 5e-12)
        transistor = np.interp(grid, t, v)
        model = np.interp(grid, model_t, model_v)
        correlations.append(float(np.dot(transistor, model) / np.sqrt(np.dot(transistor, transistor) * np.dot(model, model))))
        errors.append(100 * (np.ptp(model) / np.ptp(transistor) - 1))
    return min(correlations), measure.worst_signed(dict(enumerate(errors)))[1]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    figures = {}

    # transistors: steady pairs at the corner's trims
    cap, width = run(ROOT / "benches" / "mismatch.sp", folder, corner, name="model_pulses")
    pairs = transistor_pairs(folder, vdd)

    # fit
    fits = {}
    for code, pair in pairs.items():
        fits[code], _ = pulse_fit.fit_pair(pair["grid"], pair["up"], pair["down"], pair["window"], vdd)
        figures[f"terms_{code}"] = len(fits[code])
    parameters = folder / "model_parameters.txt"
    pulse_fit.write_parameters(parameters, fits, f"hogpulse model, {corner}, capacitor code {cap}, width {width:.4f} V, "
                               "fitted by benches/model.py to the steady pulses of benches/mismatch.sp")

    # random data on the model, and the same bits on the steady pair alone
    binary = build_model(folder)
    bits = stimulus.prbs15(BITS)
    figures["ones_pct"] = 100 * sum(bits) / BITS
    psd_columns = {}
    for code in CODES:
        t, v = run_model(folder, binary, parameters, code, bits, f"model_{code}")
        frequency, power = spectrum.psd(v, STEP)
        psd_columns[code] = power
        figures[f"lf_reject_{code}_db"] = spectrum.lf_reject_db(frequency, power)
        worst, where, lines, heights = spectrum.line_heights(frequency, power)
        figures[f"line_{code}_db"], figures[f"line_{code}_ghz"] = worst, where / 1e9
        figures[f"line_band_{code}_db"] = float(heights[(lines >= 3.1e9) & (lines <= 5.1e9)].max())

        pair_frequency, pair_power = spectrum.psd(pair_stream(pairs[code], bits), STEP)
        figures[f"lf_reject_pair_{code}_db"] = spectrum.lf_reject_db(pair_frequency, pair_power)
        figures[f"line_pair_{code}_db"] = spectrum.line_heights(pair_frequency, pair_power)[0]

        for polarity, name in ((1, "up"), (0, "down")):
            model_vpp = stream_vpp(t, v, bits[:256], polarity)
            figures[f"vpp_error_{name}_{code}_pct"] = 100 * (model_vpp / pairs[code][f"vpp_{name}"] - 1)

    figures["lf_reject_db"] = min(figures[f"lf_reject_{code}_db"] for code in CODES)
    figures["lf_reject_pair_db"] = min(figures[f"lf_reject_pair_{code}_db"] for code in CODES)
    worst_line = max(CODES, key=lambda code: figures[f"line_{code}_db"])
    figures["line_db"] = figures[f"line_{worst_line}_db"]
    figures["line_ghz"] = figures[f"line_{worst_line}_ghz"]
    figures["line_band_db"] = max(figures[f"line_band_{code}_db"] for code in CODES)
    _, signed = measure.worst_signed({name: figures[f"vpp_error_{name}_11_pct"] for name in ("up", "down")})
    figures["vpp_error_signed_pct"] = signed
    figures["vpp_error_pct"] = abs(signed)

    with open(folder / "model_psd.csv", "w") as out:
        out.write(f"# random-data PSD of the model, {corner}, {BITS} PRBS15 bits, 1 MHz RBW into 50 ohm; written by benches/model.py\n")
        out.write("frequency_hz," + ",".join(f"psd_{code}_dbm" for code in CODES) + "\n")
        for k, f in enumerate(frequency):
            out.write(f"{f:.6e}," + ",".join(f"{10 * np.log10(psd_columns[code][k] / 1e-3):.3f}" for code in CODES) + "\n")

    if corner == "tt":
        figures["agreement_correlation"], figures["agreement_vpp_pct"] = agreement(folder, binary, parameters, corner)
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
