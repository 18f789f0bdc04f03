#!/usr/bin/env python3
"""Plot the steady data-1 and data-0 pulses of a mismatch run folder, one panel per amplitude code."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hogpulse import read_raw, stimulus  # noqa: E402

LENGTH = 7e-9


def main():
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    up_edge, down_edge = [stimulus.pattern_edges("stream")[slot] for slot in stimulus.STEADY_SLOTS]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for axis, code in zip(axes, ("11", "10", "01")):
        raw = read_raw(folder / f"mismatch_{code}.raw")
        t, v = raw.get("time"), raw.get("v(rfout)")
        tau = np.linspace(0, LENGTH, 3501)
        axis.plot(tau * 1e9, np.interp(up_edge + tau, t, v) * 1e3, label="data 1")
        axis.plot(tau * 1e9, np.interp(down_edge + tau, t, v) * 1e3, label="data 0")
        axis.set_ylabel(f"code {code}\nrfout (mV)")
        axis.grid(True, alpha=0.3)
    axes[0].legend(loc="upper right")
    axes[-1].set_xlabel("time after the clock edge (ns)")
    figure.suptitle("Steady pulses at rfout into 50 ohm, tt\n(combiner, bank and resistor extracted, schematic elsewhere)", fontsize=11)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
