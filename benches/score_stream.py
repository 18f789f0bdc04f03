#!/usr/bin/env python3
"""Score a stream bench: bits right against the steady data-1/data-0 pair of a separate run, energy for prbs, pulse spread for duty."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hogpulse import measure, read_raw, stimulus  # noqa: E402

TEMPLATE_LENGTH = 9e-9

# bench name: pattern and the stream runs it writes, by figure suffix
STREAMS = {
    "prbs": ("prbs", {"": "prbs_stream.raw"}),
    "burst": ("burst", {"": "burst_stream.raw"}),
    "duty": ("burst", {"_high_2ns": "duty_short.raw", "_high_8ns": "duty_long.raw"}),
}

# blocks whose supply the fixture meters
BLOCKS = ("bias", "gen", "win", "comb", "buf")

# clk high time that each duty run must show, so a run left at the default duty cannot pass
CLOCK_HIGH = {"_high_2ns": 2e-9, "_high_8ns": 8e-9}
CLOCK_TOLERANCE = 0.1e-9


def clock_high_time(raw):
    """High time of the first whole clk pulse at the pin, between 50% crossings."""
    t = raw.get("time")
    v = raw.get("v(clk)")
    high = v > float(np.max(v)) / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    if rising.size == 0:
        raise RuntimeError("clk never rises")
    falling = np.nonzero(high[rising[0]:-1] & ~high[rising[0] + 1:])[0]
    if falling.size == 0:
        raise RuntimeError("clk never falls after its first rising edge")
    return t[rising[0] + falling[0] + 1] - t[rising[0] + 1]


def kick_time(raw, edge):
    """First kick after the edge, from whichever side fired (50% crossings)."""
    t = raw.get("time")
    vdd = float(np.max(raw.get("v(xdut.kick_up_b)")))
    times = []
    for name, rising in (("v(xdut.kick_down)", True), ("v(xdut.kick_up_b)", False)):
        v = raw.get(name)
        after = t >= edge
        level = v > vdd / 2 if rising else v < vdd / 2
        hits = np.nonzero(after & level)[0]
        if hits.size:
            times.append(t[hits[0]])
    if not times:
        raise RuntimeError(f"no kick found after the edge at {edge * 1e9:.3f} ns")
    return min(times) - edge


def main():
    name = sys.argv[1]
    pattern, runs = STREAMS[name]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    pair = read_raw(folder / f"{name}_reference.raw")
    bits = stimulus.patterns()[pattern]
    edges = stimulus.edges(len(bits))
    pair_edges = [stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS]

    t_pair = pair.get("time")
    v_pair = pair.get("v(rfout)")
    tau, d = measure.template(t_pair, v_pair, t_pair, v_pair, pair_edges[0], pair_edges[1], TEMPLATE_LENGTH)
    kick_tau = kick_time(pair, pair_edges[0])
    reference_vpp = [
        measure.peak_to_peak(t_pair, v_pair, edge, edge + TEMPLATE_LENGTH) for edge in (pair_edges[1], pair_edges[0])
    ]
    figures = {"kick_ns": kick_tau * 1e9}

    for suffix, file_name in runs.items():
        stream = read_raw(folder / file_name)
        if suffix in CLOCK_HIGH:
            high = clock_high_time(stream)
            print(f"{file_name}: clk high for {high * 1e9:.3f} ns", file=sys.stderr)
            if abs(high - CLOCK_HIGH[suffix]) > CLOCK_TOLERANCE:
                raise RuntimeError(f"{file_name}: clk high for {high * 1e9:.3f} ns, not {CLOCK_HIGH[suffix] * 1e9:.1f} ns")
        count, detail = measure.bits_right(
            stream.get("time"), stream.get("v(rfout)"), edges, bits, tau, d, kick_tau, stimulus.SLOT
        )
        spread = [100.0 * (vpp / reference_vpp[bit] - 1) for vpp, bit in zip(detail["vpp"], bits)]
        for slot, bit in enumerate(bits):
            print(
                f"{file_name} slot {slot}: bit {bit} decided {detail['decided'][slot]} c {detail['c'][slot]:+.3f} "
                f"vpp {detail['vpp'][slot] * 1e3:.1f} mV ({spread[slot]:+.1f} % from the pair) "
                f"{'right' if detail['right'][slot] else 'WRONG'}",
                file=sys.stderr,
            )
        figures[f"bits_ok{suffix}"] = count
        figures[f"correlation{suffix}"] = float(min(abs(c) for c in detail["c"]))
        if name == "duty":
            _, figures[f"vpp_spread{suffix}_pct"] = measure.worst_signed(dict(enumerate(spread)))
    figures["template_sign"] = detail["sign"]

    if name == "prbs":
        t = stream.get("time")
        start = edges[2]
        stop = edges[-1] + stimulus.SLOT
        pulses = len(bits) - 2
        p_iref = stream.get("v(iref)") * stimulus.IREF
        energy = measure.energy_per_pulse(t, stream.get("i(vdd)"), stream.get("v(vdd)"), start, stop, pulses, p_iref)
        figures["energy_pj"] = energy * 1e12

        # each block's share; the meters carry current into the block, the reference pin feeds the bias
        for block in BLOCKS:
            extra = p_iref if block == "bias" else None
            share = measure.energy_per_pulse(t, -stream.get(f"i(vmeter_{block})"), stream.get("v(vdd)"), start, stop, pulses, extra)
            figures[f"energy_{block}_pj"] = share * 1e12
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
