#!/usr/bin/env python3
"""Writes a trim table from the pulse bench's whole-range search at every corner of a configuration.

    search_trims.py [CONFIG TABLE [CORNER...]]   default: signoff/hogpulse.toml into benches/trims.csv (make trims)

Corners named after the table are searched alone, and the table keeps its rows for the configuration's other
corners. Rows of corners that the configuration no longer has are dropped.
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
    included = settings.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        names += corners(path)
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
    if len(sys.argv) == 2:
        raise SystemExit("usage: search_trims.py [CONFIG TABLE [CORNER...]]")
    config, table = (sys.argv[1], sys.argv[2]) if len(sys.argv) > 2 else ("signoff/hogpulse.toml", "benches/trims.csv")
    names = corners(config)
    if not names:
        raise SystemExit(f"{config} has no corners")
    chosen_corners = sys.argv[3:]
    unknown = [name for name in chosen_corners if name not in names]
    if unknown:
        raise SystemExit(f"{config} has no corner {', '.join(unknown)}")
    names = chosen_corners or names
    jobs = int(os.environ.get("JOBS", "2"))
    (ROOT / "build" / "trims").mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(jobs) as pool:
        futures = {corner: pool.submit(search, config, corner) for corner in names}
    found, failed = {}, []
    for corner, future in futures.items():
        try:
            found[corner] = future.result()
        except (OSError, RuntimeError, ValueError) as error:
            failed.append(corner)
            print(f"{corner}: no trims, {error}", file=sys.stderr)

    # a corner whose search failed is left out, so every bench that needs its trims fails there
    kept = trims.read_table(ROOT / table) if chosen_corners and (ROOT / table).exists() else {}
    kept.update(found)
    rows = {corner: kept[corner] for corner in corners(config) if corner in kept}
    (ROOT / table).parent.mkdir(parents=True, exist_ok=True)
    trims.write_table(ROOT / table, rows)
    for corner, (code, width) in found.items():
        print(f"{corner}: cap code {code}, width {width:.4f} V")
    if failed:
        raise SystemExit(f"no trims at {', '.join(failed)}")


if __name__ == "__main__":
    main()
