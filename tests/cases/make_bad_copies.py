"""Write the damaged raw files used by the reader tests.

Run from anywhere: python3 make_bad_copies.py [output folder]
The good files come from rc_tran.sp and rc_plots.sp (ngspice -b).
"""

import struct
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def data_offset(blob, marker):
    return blob.index(marker) + len(marker)


def main(folder):
    folder = Path(folder)
    binary = (HERE / "rc_binary.raw").read_bytes()
    ascii_text = (HERE / "rc_ascii.raw").read_text()
    plots = (HERE / "rc_plots_binary.raw").read_bytes()
    start = data_offset(binary, b"Binary:\n")
    point_bytes = 3 * 8

    copies = {
        "empty.raw": b"",
        # cut inside point 70, and cut after 100 whole points
        "bad_binary_cut.raw": binary[: start + 70 * point_bytes + 13],
        "bad_binary_short.raw": binary[: start + 100 * point_bytes],
        "bad_binary_garbled.raw": binary.replace(b"Variables:\n", b"Varlables:\n", 1),
        "bad_plots_cut.raw": plots[:-40],
    }

    # v(b) of point 60 set to +inf
    position = start + 60 * point_bytes + 2 * 8
    copies["bad_binary_inf.raw"] = (
        binary[:position] + struct.pack("<d", float("inf")) + binary[position + 8:]
    )

    # ascii copies, all edited in the data of points 50 to 100
    lines = ascii_text.split("\n")
    values = lines.index("Values:") + 1
    point_line = {int(line.split()[0]): index for index, line in enumerate(lines)
                  if index > values and line.startswith(" ")}
    copies["bad_ascii_cut.raw"] = "\n".join(lines[: point_line[100] + 1])[:-7]
    copies["bad_ascii_garbled.raw"] = ascii_text.replace("No. Points: 141", "No. Points: 14l", 1)
    copies["bad_ascii_no_points.raw"] = ascii_text.replace("No. Points: 141\n", "", 1)
    copies["bad_ascii_count.raw"] = ascii_text.replace("No. Variables: 3", "No. Variables: 4", 1)
    copies["bad_ascii_extra.raw"] = ascii_text.replace("No. Points: 141", "No. Points: 140", 1)

    edited = list(lines)
    edited[point_line[80] + 2] = "\tnan"
    copies["bad_ascii_nan.raw"] = "\n".join(edited)

    edited = list(lines)
    first, second = point_line[50], point_line[51]
    time_50 = edited[first].split()[1]
    time_51 = edited[second].split()[1]
    edited[first] = f" 50\t{time_51}"
    edited[second] = f" 51\t{time_50}"
    copies["bad_ascii_backwards.raw"] = "\n".join(edited)

    for name, content in copies.items():
        if isinstance(content, str):
            content = content.encode()
        (folder / name).write_bytes(content)
    return sorted(copies)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
