#!/usr/bin/env python3
"""Writes a trim table from the pulse bench's whole-range search at every corner of a configuration.

    search_trims.py [CONFIG TABLE]   default: signoff/hogpulse.toml into benches/trims.csv (make trims)
"""
import os
import pathlib
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hogpulse import trims  # noqa: E402


def corners(config):
    """Corner names of a configuration and the files it includes, in order."""
    settings = tomllib.loads((ROOT / config).read_text())
    names = [corner["name"] for corner in settings.get("corner", [])]
    if "include" in settings:
        names += corners(settings["include"])
    return names


def search(config, corner):
    out = ROOT / "build" / "trims" / corner
    env = dict(os.environ, HOGPULSE_TRIM_SEARCH="1")
    command = ["signoff", "sim", config, "pulse", "--corner", corner, "--out", str(out)]
    with open(ROOT / "build" / "trims" / f"{corner}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    return chosen(out, corner)


def chosen(out, corner):
    """The trims that the bench printed; signoff sim also exits non-zero when a row misses."""
    figures = {}
    for line in (out / "spec" / "pulse" / corner / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    if "cap_code" not in figures or "width_v" not in figures:
        raise RuntimeError(f"the pulse bench printed no trims at {corner}, see build/trims/{corner}.log")
    return int(figures["cap_code"]), figures["width_v"]


def main():
    config, table = (sys.argv[1], sys.argv[2]) if len(sys.argv) == 3 else ("signoff/hogpulse.toml", "benches/trims.csv")
    names = corners(config)
    if not names:
        raise SystemExit(f"{config} has no corners")
    jobs = int(os.environ.get("JOBS", "2"))
    (ROOT / "build" / "trims").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        found = dict(zip(names, pool.map(lambda corner: search(config, corner), names)))
    (ROOT / table).parent.mkdir(parents=True, exist_ok=True)
    trims.write_table(ROOT / table, found)
    for corner, (code, width) in found.items():
        print(f"{corner}: cap code {code}, width {width:.4f} V")


if __name__ == "__main__":
    main()
