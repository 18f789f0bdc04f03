#!/usr/bin/env python3
"""Signed asymmetry of each amplitude code: score_mismatch.py [kick_pair].

By default from the steady pair of the mismatch deck's three streams at rfout. With kick_pair, from the
tank node of the kick-pair deck, whose equal bench kicks fire pull first at 2 ns and push first at 12 ns.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hogpulse import measure, read_raw, stimulus  # noqa: E402

PULSE_LENGTH = 9e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if sys.argv[1:] == ["kick_pair"]:
        prefix, node, length, name = "kick_pair", "v(tank)", 8e-9, "tank_asym"
        up_edge, down_edge = 2e-9, 12e-9
    elif not sys.argv[1:]:
        prefix, node, length, name = "mismatch", "v(rfout)", PULSE_LENGTH, "asym"
        up_edge, down_edge = [stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS]
    else:
        raise SystemExit("usage: score_mismatch.py [kick_pair]")
    figures = {}
    for code in ("11", "10", "01"):
        raw = read_raw(folder / f"{prefix}_{code}.raw")
        t, v = raw.get("time"), raw.get(node)
        vpp_up = measure.peak_to_peak(t, v, up_edge, up_edge + length)
        vpp_down = measure.peak_to_peak(t, v, down_edge, down_edge + length)
        figures[f"vpp_up_{code}_mv"] = vpp_up * 1e3
        figures[f"vpp_down_{code}_mv"] = vpp_down * 1e3
        figures[f"{name}_{code}_pct"] = measure.asymmetry_pct(vpp_up, vpp_down)
    _, worst = measure.worst_signed({code: figures[f"{name}_{code}_pct"] for code in ("11", "10", "01")})
    figures[f"{name}_pct"] = worst
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
