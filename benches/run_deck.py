#!/usr/bin/env python3
"""Runs a stream deck at its corner's trims: python3 benches/run_deck.py DECK [SCORE ARGS...].

The deck includes trims.sp, which is written here from the trim table for SIGNOFF_CORNER, so every
bench runs at the trims that the pulse bench checks. The score script then reads the raw files.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hogpulse import trims  # noqa: E402


def run(deck, folder, corner, name="run_deck"):
    """Writes trims.sp and NAME.sp in folder and runs ngspice on them."""
    table = pathlib.Path(os.environ.get("HOGPULSE_TRIMS", ROOT / "benches" / "trims.csv"))
    code, width = trims.lookup(table, corner)
    (folder / "trims.sp").write_text(f"* trims of {corner} from {table.name}\n" + trims.params(code, width))

    title, _, body = pathlib.Path(deck).read_text().partition("\n")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    run_file = folder / f"{name}.sp"
    run_file.write_text("\n".join([title, header, cells, body.replace("$ROOT", str(ROOT))]))
    with open(folder / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", run_file.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {run_file} (exit {result.returncode}), see {name}.log")
    return code, width


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: run_deck.py DECK [SCORE ARGS...]")
    run(ROOT / sys.argv[1], pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"])
    if len(sys.argv) > 2:
        score = subprocess.run([sys.executable] + [str(ROOT / sys.argv[2])] + sys.argv[3:], cwd=ROOT)
        if score.returncode != 0:
            raise SystemExit(f"{sys.argv[2]} failed (exit {score.returncode})")


if __name__ == "__main__":
    main()
