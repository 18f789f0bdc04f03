#!/usr/bin/env python3
"""Score a stream bench: bits right against a separate data-1/data-0 pair, and energy for prbs."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hogpulse import measure, read_raw, stimulus  # noqa: E402

TEMPLATE_LENGTH = 9e-9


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
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    stream = read_raw(folder / f"{name}_stream.raw")
    pair = read_raw(folder / f"{name}_pair.raw")
    bits = stimulus.patterns()[name]
    edges = stimulus.edges(len(bits))
    pair_edges = stimulus.edges(2)

    t_pair = pair.get("time")
    v_pair = pair.get("v(rfout)")
    tau, d = measure.template(t_pair, v_pair, t_pair, v_pair, pair_edges[0], pair_edges[1], TEMPLATE_LENGTH)
    kick_tau = kick_time(pair, pair_edges[0])
    count, detail = measure.bits_right(
        stream.get("time"), stream.get("v(rfout)"), edges, bits, tau, d, kick_tau, stimulus.SLOT
    )
    for slot, bit in enumerate(bits):
        print(
            f"slot {slot}: bit {bit} decided {detail['decided'][slot]} c {detail['c'][slot]:+.3f} "
            f"vpp {detail['vpp'][slot] * 1e3:.1f} mV {'right' if detail['right'][slot] else 'WRONG'}",
            file=sys.stderr,
        )

    figures = {"bits_ok": count, "kick_ns": kick_tau * 1e9, "template_sign": detail["sign"]}
    if name == "prbs":
        t = stream.get("time")
        start = edges[2]
        stop = edges[-1] + stimulus.SLOT
        pulses = len(bits) - 2
        p_iref = stream.get("v(iref)") * stimulus.IREF
        energy = measure.energy_per_pulse(t, stream.get("i(vdd)"), stream.get("v(vdd)"), start, stop, pulses, p_iref)
        figures["energy_pj"] = energy * 1e12
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
