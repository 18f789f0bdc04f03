#!/usr/bin/env python3
"""Pulse bench: checks the corner's trims against the search, then measures steady and first pulses.

Run by the sign-off tool once per corner. With HOGPULSE_TRIM_SEARCH=1 it searches the whole bank and
the whole width range instead of checking the table's neighbours (benches/search_trims.py). With
HOGPULSE_SWEEP=1 it sweeps the capacitor code and the width instead (benches/characterise.py).
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hogpulse import measure, read_raw, stimulus, trims  # noqa: E402

TRIMS = pathlib.Path(os.environ.get("HOGPULSE_TRIMS", ROOT / "benches" / "trims.csv"))
CENTRE_HZ = 4.1e9
WIDE_BW_HZ = 1.5e9
WIDTH_STEPS = 5
PULSE_LENGTH = 9e-9
LF_LIMIT_HZ = 1e9
MAX_STEP = "100p"
CODES = {"11": (1, 1), "10": (1, 0), "01": (0, 1)}
SWEEP_WIDTH_STEPS = 5

# steady data-1 and data-0 pulses, and in the history pattern the data-1 pulse after the idle gap
HISTORY = stimulus.pattern_edges("history")
STEADY = {
    "history": (HISTORY[4], HISTORY[5]),
    "stream": tuple(stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS),
}
FIRST_UP = HISTORY[6]

# unit 3's switch gates, push (PMOS, low during the kick) and pull (NMOS, high); unit 3 runs at codes 10 and 11,
# and its gate nets keep their names in the extracted combiner
GATES = ("v(xdut.xcomb.up_b3)", "v(xdut.xcomb.down3)")


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.runs = 0
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    def deck(self, name, amp, cap, width, pattern, probes=()):
        edges = stimulus.pattern_edges(pattern)
        stop = edges[-1] + stimulus.SLOT
        clock = f".param clk_count={len(edges) - 1} lone_edge={edges[-1] * 1e9:.4f}n" if pattern == "history" else ""
        return "\n".join([
            f"hogpulse pulse run {name}",
            self.header,
            self.cells,
            f".include {ROOT}/ip/hogpulse.sp",
            f".param amp1={amp[0]} amp0={amp[1]}",
            trims.params(cap, width),
            f".include {ROOT}/benches/fixture.sp",
            clock,
            f".include {ROOT}/benches/stimuli/{pattern}.sp",
            f"rlink data_{pattern} data_src 1m",
            ".control",
            "set num_threads=1",
            " ".join(["save v(rfout)", *probes]),
            f"tran 2p {stop * 1e9:.3f}n 0 {MAX_STEP}",
            f"write {name}.raw",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, amp, cap, width, pattern="history", probes=()):
        deck = self.folder / f"{name}.sp"
        deck.write_text(self.deck(name, amp, cap, width, pattern, probes))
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
        if probes:
            return data.get("time"), data.get("v(rfout)"), {probe: data.get(probe) for probe in probes}
        return data.get("time"), data.get("v(rfout)")


def pulse_figures(t, v, edge):
    low, high, _ = measure.band_edges(t, v, edge, edge + PULSE_LENGTH)
    return {
        "low": low,
        "high": high,
        "bw": high - low,
        "centre": (low + high) / 2,
        "vpp": measure.peak_to_peak(t, v, edge, edge + PULSE_LENGTH),
    }


def crossings(t, v, level, start, stop):
    """Times where v crosses level between start and stop, with the direction (+1 rising)."""
    inside = (t >= start) & (t <= stop)
    below = v < level
    index = np.nonzero(inside[:-1] & inside[1:] & (below[:-1] != below[1:]))[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return list(zip(times, np.sign(v[index + 1] - v[index])))


def kick_figures(t, v, gates, vdd, edges):
    """Kick widths, spacing and skew at unit 3's switch gates, and the tank's half period after the kicks.

    Each kick is the span between the mid-supply crossings of its switch gate. The spacing is the mean of
    the data-1 and data-0 pulses' kick-centre distances, so push-pull skew cancels in it, and the skew is
    half their difference (positive when push is late). The width match is the largest push-less-pull
    difference over every pair of a push and a pull kick of the two pulses, and the margin takes the widest
    kick. The half period comes from rfout's zero crossings 1 to 2.5 ns after the data-0 pulse's first kick,
    where the tank rings on its own."""
    spacings, widths = [], {"push": [], "pull": []}
    for edge, sign in zip(edges, (1, -1)):
        push = crossings(t, gates["push"], vdd / 2, edge, edge + 5e-9)[:2]
        pull = crossings(t, gates["pull"], vdd / 2, edge, edge + 5e-9)[:2]
        if len(push) < 2 or len(pull) < 2 or push[0][1] > 0 or pull[0][1] < 0:
            raise RuntimeError(f"no whole push and pull kick at the switch gates after {edge * 1e9:.1f} ns")
        widths["push"].append(push[1][0] - push[0][0])
        widths["pull"].append(pull[1][0] - pull[0][0])
        spacings.append(sign * ((push[0][0] + push[1][0]) - (pull[0][0] + pull[1][0])) / 2)
    first = min(push[0][0], pull[0][0])
    spacing = sum(spacings) / 2
    zeros = [time for time, _ in crossings(t, v, 0.0, first + 1e-9, first + 2.5e-9)]
    if len(zeros) < 4:
        raise RuntimeError("too few zero crossings at rfout to measure the tank's period")
    half = (zeros[-1] - zeros[0]) / (len(zeros) - 1)
    pairs = {(i, j): p - q for i, p in enumerate(widths["push"]) for j, q in enumerate(widths["pull"])}
    widest = max(widths["push"] + widths["pull"])
    return {
        "kick_spacing_ps": spacing * 1e12,
        "half_period_ps": half * 1e12,
        "spacing_error_ps": (spacing - half) * 1e12,
        "skew_ps": (spacings[0] - spacings[1]) / 2 * 1e12,
        "push_width_ps": max(widths["push"]) * 1e12,
        "pull_width_ps": max(widths["pull"]) * 1e12,
        "width_match_ps": measure.worst_signed(pairs)[1] * 1e12,
        "width_margin_ps": (spacing - widest) * 1e12,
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


def search(bench, vdd, top, up_edge):
    """Whole-range search: the code nearest 4.1 GHz, then width bisected for a 1.6 GHz band."""
    centres = {}

    def centre(code):
        if code not in centres:
            t, v = bench.simulate(f"cap{code}", top, code, vdd, "single")
            centres[code] = pulse_figures(t, v, up_edge)["centre"]
            print(f"cap code {code}: centre {centres[code] / 1e9:.3f} GHz", file=sys.stderr)
        return centres[code]

    low_code, high_code = 0, 2 ** trims.CAP_BITS - 1
    while high_code - low_code > 1:
        middle = (low_code + high_code) // 2
        if centre(middle) > CENTRE_HZ:
            low_code = middle
        else:
            high_code = middle
    cap = min((low_code, high_code), key=lambda code: abs(centre(code) - CENTRE_HZ))

    if bandwidth(bench, top, cap, vdd, up_edge) <= WIDE_BW_HZ:
        return cap, vdd
    below, above = 0.0, vdd
    for _ in range(WIDTH_STEPS):
        middle = (below + above) / 2
        if bandwidth(bench, top, cap, middle, up_edge) < WIDE_BW_HZ:
            below = middle
        else:
            above = middle
    return cap, above


def bandwidth(bench, top, cap, width, up_edge):
    t, v = bench.simulate(f"width{width:.4f}", top, cap, width, "single")
    value = pulse_figures(t, v, up_edge)["bw"]
    print(f"width {width:.4f} V: bw {value / 1e9:.3f} GHz", file=sys.stderr)
    return value


def check(bench, vdd, top, up_edge, cap, width):
    """The search's choice found from the table's neighbours alone.

    The centre falls as the code rises and the bandwidth rises with width, so the table's code is the
    search's choice when the code on the far side of 4.1 GHz is no nearer, and its width is when the
    bisection step below it misses 1.6 GHz.
    """
    t, v = bench.simulate(f"cap{cap}", top, cap, vdd, "single")
    here = pulse_figures(t, v, up_edge)["centre"]
    neighbour = cap + 1 if here > CENTRE_HZ else cap - 1
    if 0 <= neighbour < 2 ** trims.CAP_BITS:
        t, v = bench.simulate(f"cap{neighbour}", top, neighbour, vdd, "single")
        there = pulse_figures(t, v, up_edge)["centre"]
        print(f"cap code {cap}: {here / 1e9:.3f} GHz, code {neighbour}: {there / 1e9:.3f} GHz", file=sys.stderr)
        if abs(there - CENTRE_HZ) < abs(here - CENTRE_HZ):
            cap = neighbour
    step = vdd / 2 ** WIDTH_STEPS
    if bandwidth(bench, top, cap, width, up_edge) < WIDE_BW_HZ and width < vdd:
        width = min(width + step, vdd)
    elif width - step > 0 and bandwidth(bench, top, cap, width - step, up_edge) >= WIDE_BW_HZ:
        width -= step
    return cap, width


def sweep(bench, vdd, top, up_edge, table_cap, table_width):
    """Single pulses at every capacitor code at width vdd and at the table's width, and a width sweep at the table's code."""
    runs = {}

    def figures(prefix, cap, width):
        key = (cap, round(width, 6))
        if key not in runs:
            t, v = bench.simulate(f"sweep_cap{cap}_width{width:.4f}", top, cap, width, "single")
            try:
                runs[key] = pulse_figures(t, v, up_edge)
            except ValueError as error:
                runs[key] = None
                print(f"code {cap}, width {width:.4f} V: not measured, {error}", file=sys.stderr)
        pulse = runs[key]
        if pulse is None:
            return {f"{prefix}_measured": 0}
        return {
            f"{prefix}_measured": 1,
            f"{prefix}_low_ghz": pulse["low"] / 1e9,
            f"{prefix}_high_ghz": pulse["high"] / 1e9,
            f"{prefix}_centre_ghz": pulse["centre"] / 1e9,
            f"{prefix}_bw_ghz": pulse["bw"] / 1e9,
            f"{prefix}_vpp_mv": pulse["vpp"] * 1e3,
        }

    printed = {"setting_cap_code": table_cap, "setting_width_v": table_width}
    for cap in range(2 ** trims.CAP_BITS):
        printed.update(figures(f"vdd_code{cap:02d}", cap, vdd))
        printed.update(figures(f"setting_code{cap:02d}", cap, table_width))

    # equal steps from 0 V to vdd, with the table's width among them
    widths = sorted({round(vdd * k / SWEEP_WIDTH_STEPS, 6) for k in range(SWEEP_WIDTH_STEPS + 1)} | {round(table_width, 6)})
    for step, width in enumerate(widths):
        printed[f"step{step}_width_v"] = width
        printed.update(figures(f"step{step}", table_cap, width))
    printed["runs"] = bench.runs
    measure.print_figures(printed)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    bench = Bench(folder)
    top = CODES["11"]
    single_edge = stimulus.pattern_edges("single")[0]

    if os.environ.get("HOGPULSE_SWEEP") == "1":
        sweep(bench, vdd, top, single_edge, *trims.lookup(TRIMS, corner))
        return

    if os.environ.get("HOGPULSE_TRIM_SEARCH") == "1":
        cap, width = search(bench, vdd, top, single_edge)
        table_cap, table_width = cap, width
    else:
        table_cap, table_width = trims.lookup(TRIMS, corner)
        cap, width = check(bench, vdd, top, single_edge, table_cap, table_width)
    stale = int(cap != table_cap or abs(width - table_width) > 1e-3)
    figures = {"cap_code": cap, "width_v": width, "trim_stale": stale}

    # every amplitude code at the table's trims, wide and narrow; the idle gap at the top code only
    wide, narrow = {}, {}
    for name, amp in CODES.items():
        pattern = "history" if name == "11" else "stream"
        steady_up, steady_down = STEADY[pattern]
        if pattern == "history":
            t, v, gates = bench.simulate(f"wide{name}", amp, table_cap, table_width, pattern, GATES)
            figures.update(kick_figures(t, v, {side: gates[probe] for side, probe in zip(("push", "pull"), GATES)},
                                        vdd, (steady_up, steady_down)))
        else:
            t, v = bench.simulate(f"wide{name}", amp, table_cap, table_width, pattern)
        up, down = pulse_figures(t, v, steady_up), pulse_figures(t, v, steady_down)
        wide[name] = (up, down)
        figures[f"vpp_{name}_mv"] = (up["vpp"] + down["vpp"]) / 2 * 1e3
        figures[f"asym_{name}_pct"] = measure.asymmetry_pct(up["vpp"], down["vpp"])
        figures[f"bw_wide_{name}_ghz"] = min(up["bw"], down["bw"]) / 1e9
        figures[f"lf_common_{name}_db"] = common_part_db(t, v, steady_up, steady_down)
        figures[f"lag_{name}_ps"] = measure.lag(t, v, steady_up, steady_down, PULSE_LENGTH, sign=-1) * 1e12
        figures[f"sum_{name}_db"] = measure.sum_level_db(t, v, steady_up, steady_down, PULSE_LENGTH)
        if pattern == "history":
            first = pulse_figures(t, v, FIRST_UP)
            figures["first_delay_ps"] = measure.lag(t, v, steady_up, FIRST_UP, PULSE_LENGTH) * 1e12
            figures["first_vpp_pct"] = 100 * (first["vpp"] / up["vpp"] - 1)

        t, v = bench.simulate(f"narrow{name}", amp, table_cap, 0.0, "stream")
        narrow[name] = tuple(pulse_figures(t, v, edge) for edge in STEADY["stream"])
        figures[f"bw_narrow_{name}_ghz"] = max(p["bw"] for p in narrow[name]) / 1e9

    pulses = [p for pair in wide.values() for p in pair]
    figures["low_ghz"] = min(p["low"] for p in pulses) / 1e9
    figures["high_ghz"] = max(p["high"] for p in pulses) / 1e9
    figures["bw_wide_ghz"] = min(p["bw"] for p in pulses) / 1e9
    figures["bw_narrow_ghz"] = max(p["bw"] for pair in narrow.values() for p in pair) / 1e9
    figures["vpp_mv"] = min(p["vpp"] for p in wide["11"]) * 1e3
    for name, unit in (("asym", "pct"), ("lag", "ps")):
        figures[f"{name}_{unit}"] = measure.worst_signed({code: figures[f"{name}_{code}_{unit}"] for code in CODES})[1]
    figures["sum_db"] = min(figures[f"sum_{code}_db"] for code in CODES)
    figures["lf_common_db"] = min(figures[f"lf_common_{code}_db"] for code in CODES)
    figures["runs"] = bench.runs
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
