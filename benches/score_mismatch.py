#!/usr/bin/env python3
"""Signed asymmetry of each amplitude code from the steady pair of the mismatch deck's three streams."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hogpulse import measure, read_raw, stimulus  # noqa: E402

PULSE_LENGTH = 9e-9


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    up_edge, down_edge = [stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS]
    figures = {}
    for code in ("11", "10", "01"):
        raw = read_raw(folder / f"mismatch_{code}.raw")
        t, v = raw.get("time"), raw.get("v(rfout)")
        vpp_up = measure.peak_to_peak(t, v, up_edge, up_edge + PULSE_LENGTH)
        vpp_down = measure.peak_to_peak(t, v, down_edge, down_edge + PULSE_LENGTH)
        figures[f"vpp_up_{code}_mv"] = vpp_up * 1e3
        figures[f"vpp_down_{code}_mv"] = vpp_down * 1e3
        figures[f"asym_{code}_pct"] = measure.asymmetry_pct(vpp_up, vpp_down)
    _, worst = measure.worst_signed({code: figures[f"asym_{code}_pct"] for code in ("11", "10", "01")})
    figures["asym_pct"] = worst
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
