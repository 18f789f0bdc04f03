#!/usr/bin/env python3
"""Single-pulse bench with its own trim search, run once per corner by the sign-off tool.

The capacitor code is chosen at the top amplitude code and the widest setting,
then width is bisected for a 1.6 GHz band, and every amplitude code is measured
with those trims at the wide setting and at width 0 V.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hogpulse import measure, read_raw, stimulus  # noqa: E402

CENTRE_HZ = 4.1e9
WIDE_BW_HZ = 1.6e9
CAP_BITS = 4
WIDTH_STEPS = 5
PULSE_LENGTH = 9e-9
LF_LIMIT_HZ = 1e9
CODES = {"11": (1, 1), "10": (1, 0), "01": (0, 1)}


class Bench:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.runs = 0
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    def deck(self, name, amp, cap, width, pattern, stop):
        caps = [(cap >> bit) & 1 for bit in reversed(range(CAP_BITS))]
        return "\n".join([
            f"hogpulse pulse run {name}",
            self.header,
            self.cells,
            f".include {ROOT}/ip/hogpulse.sp",
            f".param amp1={amp[0]} amp0={amp[1]} cap3={caps[0]} cap2={caps[1]} cap1={caps[2]} cap0={caps[3]}",
            f".param width={width:.6f}",
            f".include {ROOT}/benches/fixture.sp",
            f".include {ROOT}/benches/stimuli/{pattern}.sp",
            f"rlink data_{pattern} data_src 1m",
            ".options method=gear reltol=1e-4",
            ".control",
            "set num_threads=1",
            "save v(rfout)",
            f"tran 2p {stop * 1e9:.3f}n 0 1.9p",
            f"write {name}.raw",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, amp, cap, width, pattern="pair"):
        stop = stimulus.FIRST_EDGE + (2 if pattern == "pair" else 1) * stimulus.SLOT
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(name, amp, cap, width, pattern, stop))
        raw = self.folder / f"{name}.raw"
        if raw.exists():
            raw.unlink()
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.runs += 1
        if result.returncode != 0 or not raw.exists():
            raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
        data = read_raw(raw)
        return data.get("time"), data.get("v(rfout)")


def pulse_figures(t, v, edge):
    low, high, peak = measure.band_edges(t, v, edge, edge + PULSE_LENGTH)
    return {
        "low": low,
        "high": high,
        "bw": high - low,
        "centre": (low + high) / 2,
        "vpp": measure.peak_to_peak(t, v, edge, edge + PULSE_LENGTH),
    }


def common_part_db(t, v, up_edge, down_edge):
    """Peak spectral density of (up + down)/2 below 1 GHz against the up pulse's peak, in dB."""
    step = 1e-12
    tau = np.arange(0, PULSE_LENGTH, step)
    up = np.interp(up_edge + tau, t, v)
    down = np.interp(down_edge + tau, t, v)
    size = int(round(1 / (10e6 * step)))
    frequency = np.fft.rfftfreq(size, step)
    pulse = np.abs(np.fft.rfft(up, size))
    common = np.abs(np.fft.rfft((up + down) / 2, size))
    below = (frequency > 0) & (frequency < LF_LIMIT_HZ)
    return float(20 * np.log10(pulse.max() / common[below].max()))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, vdd)
    up_edge, down_edge = stimulus.edges(2)
    top = CODES["11"]

    # capacitor code: band centre falls as the code rises
    centres = {}

    def centre(code):
        if code not in centres:
            t, v = bench.simulate(f"cap{code}", top, code, vdd, "single")
            centres[code] = pulse_figures(t, v, up_edge)["centre"]
            print(f"cap code {code}: centre {centres[code] / 1e9:.3f} GHz", file=sys.stderr)
        return centres[code]

    low_code, high_code = 0, 2 ** CAP_BITS - 1
    while high_code - low_code > 1:
        middle = (low_code + high_code) // 2
        if centre(middle) > CENTRE_HZ:
            low_code = middle
        else:
            high_code = middle
    cap = min((low_code, high_code), key=lambda code: abs(centre(code) - CENTRE_HZ))

    # width: bandwidth rises with width
    def bandwidth(width):
        t, v = bench.simulate(f"width{width:.3f}", top, cap, width, "single")
        value = pulse_figures(t, v, up_edge)["bw"]
        print(f"width {width:.3f} V: bw {value / 1e9:.3f} GHz", file=sys.stderr)
        return value

    if bandwidth(vdd) <= WIDE_BW_HZ:
        width = vdd
    else:
        below, above = 0.0, vdd
        for _ in range(WIDTH_STEPS):
            middle = (below + above) / 2
            if bandwidth(middle) < WIDE_BW_HZ:
                below = middle
            else:
                above = middle
        width = above

    # every amplitude code at the wide and narrow settings
    figures = {"cap_code": cap, "width_v": width}
    wide, narrow, asym, lf = {}, {}, {}, {}
    for name, amp in CODES.items():
        t, v = bench.simulate(f"wide{name}", amp, cap, width)
        up, down = pulse_figures(t, v, up_edge), pulse_figures(t, v, down_edge)
        wide[name] = (up, down)
        asym[name] = measure.asymmetry_pct(up["vpp"], down["vpp"])
        lf[name] = common_part_db(t, v, up_edge, down_edge)
        t, v = bench.simulate(f"narrow{name}", amp, cap, 0.0)
        narrow[name] = (pulse_figures(t, v, up_edge), pulse_figures(t, v, down_edge))

        figures[f"vpp_{name}_mv"] = (up["vpp"] + down["vpp"]) / 2 * 1e3
        figures[f"asym_{name}_pct"] = asym[name]
        figures[f"bw_wide_{name}_ghz"] = min(up["bw"], down["bw"]) / 1e9
        figures[f"bw_narrow_{name}_ghz"] = max(p["bw"] for p in narrow[name]) / 1e9
        figures[f"lf_common_{name}_db"] = lf[name]

    pulses = [p for pair in wide.values() for p in pair]
    figures["low_ghz"] = min(p["low"] for p in pulses) / 1e9
    figures["high_ghz"] = max(p["high"] for p in pulses) / 1e9
    figures["bw_wide_ghz"] = min(p["bw"] for p in pulses) / 1e9
    figures["bw_narrow_ghz"] = max(p["bw"] for pair in narrow.values() for p in pair) / 1e9
    figures["vpp_mv"] = min(p["vpp"] for p in wide["11"]) * 1e3
    figures["asym_pct"] = measure.worst_signed(asym)[1]
    figures["lf_common_db"] = min(lf.values())
    figures["runs"] = bench.runs
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
