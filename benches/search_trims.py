#!/usr/bin/env python3
"""Writes benches/trims.csv from the pulse bench's whole-range search at every corner (make trims)."""
import csv
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hogpulse import trims  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]


def search(corner):
    out = ROOT / "build" / "trims" / corner
    env = dict(os.environ, HOGPULSE_TRIM_SEARCH="1")
    command = ["signoff", "sim", "signoff/hogpulse.toml", "pulse", "--corner", corner, "--out", str(out)]
    with open(ROOT / "build" / "trims" / f"{corner}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"pulse bench search failed at {corner}, see build/trims/{corner}.log")
    with open(out / "spec" / "values.csv") as values:
        figures = {row["figure"]: row["value"] for row in csv.DictReader(values) if row.get("corner", corner) == corner}
    return int(float(figures["pulse.cap_code"])), float(figures["pulse.width_v"])


def main():
    jobs = int(os.environ.get("JOBS", "2"))
    (ROOT / "build" / "trims").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        found = dict(zip(CORNERS, pool.map(search, CORNERS)))
    trims.write_table(ROOT / "benches" / "trims.csv", found)
    for corner, (code, width) in found.items():
        print(f"{corner}: cap code {code}, width {width:.4f} V")


if __name__ == "__main__":
    main()
