"""Reader for ngspice raw files, binary and ascii, real and complex."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option", "offset", "variables", "binary", "values",
}


class RawFileError(ValueError):
    """A raw file that is missing, damaged or holds unusable data."""


@dataclass
class RawData:
    title: str
    plotname: str
    flags: str
    variables: list
    data: dict
    path: str = ""
    header: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    def get(self, name):
        key = name.strip().lower()
        for candidate in _aliases(key):
            if candidate in self.data:
                return self.data[candidate]
        raise KeyError(
            f"no vector {name!r} in plot {self.plotname!r} of {self.path}; "
            f"it holds: {', '.join(self.variables)}"
        )


def _aliases(key):
    yield key
    if key.startswith("v(") and key.endswith(")"):
        yield key[2:-1]
    elif key.startswith("i(") and key.endswith(")"):
        yield key[2:-1] + "#branch"
    elif key.endswith("#branch"):
        yield "i(" + key[: -len("#branch")] + ")"
    else:
        yield f"v({key})"


def read_raw(path, plotname=None):
    """Return the first plot of a raw file, or the one whose name matches plotname.

    The match ignores case and also accepts the start of a name ('transient').
    """
    plots = read_raw_all(path)
    if plotname is None:
        return plots[0]
    wanted = plotname.strip().lower()
    for plot in plots:
        if plot.plotname.lower() == wanted:
            return plot
    for plot in plots:
        if plot.plotname.lower().startswith(wanted):
            return plot
    names = ", ".join(repr(plot.plotname) for plot in plots)
    raise RawFileError(f"{path}: no plot named {plotname!r}; plots are {names}")


def read_raw_all(path):
    """Return every plot of a raw file in file order.

    A damaged plot anywhere in the file fails the whole read.
    """
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from error
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while blob[position:].strip():
        if plots:
            rest = blob[position:].lstrip()
            if not rest.startswith(b"Title:"):
                raise RawFileError(
                    f"{path}: {len(rest)} unexpected bytes after the data of plot {len(plots)} "
                    f"(more data than 'No. Points' says, or a damaged header)"
                )
        plot, position = _read_plot(blob, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def _next_line(blob, position):
    """Return (text, next position, ended by a newline), or (None, position, False) at the end."""
    if position >= len(blob):
        return None, position, False
    end = blob.find(b"\n", position)
    if end < 0:
        return blob[position:].decode("latin-1").rstrip("\r"), len(blob), False
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1, True


def _count(header, key, where):
    if key not in header:
        raise RawFileError(f"{where}: header has no '{key.title()}' line")
    text = header[key]
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{where}: '{key.title()}' is not a whole number: {text!r}") from None
    if value < 1:
        raise RawFileError(f"{where}: '{key.title()}' is {value}, there is no data")
    return value


def _variable_line(text):
    """Return (index, name) when text looks like an entry of the Variables list."""
    tokens = text.split()
    if len(tokens) >= 2 and tokens[0].isdigit():
        return int(tokens[0]), tokens[1].lower()
    return None


def _read_plot(blob, position, path, number):
    where = f"{path}, plot {number}"
    header = {}
    variables = None
    layout = None

    # header lines
    while layout is None:
        text, position, _ = _next_line(blob, position)
        if text is None:
            raise RawFileError(f"{where}: header ends before the 'Binary:' or 'Values:' line")
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            if variables is not None and _variable_line(text):
                raise RawFileError(
                    f"{where}: variable count mismatch, 'No. Variables' says {len(variables)} "
                    f"but more are listed ({text.strip()!r})"
                )
            raise RawFileError(f"{where}: unexpected header line {text[:80]!r}")

        if key == "variables":
            count = _count(header, "no. variables", where)
            variables = []
            for index in range(count):
                text, position, _ = _next_line(blob, position)
                entry = _variable_line(text) if text is not None else None
                if entry is None:
                    raise RawFileError(
                        f"{where}: variable count mismatch, 'No. Variables' says {count} "
                        f"but {index} are listed"
                    )
                if entry[0] != index:
                    raise RawFileError(f"{where}: variable {index} is numbered {entry[0]}")
                variables.append(entry[1])
        elif key in ("binary", "values"):
            layout = key
        else:
            header[key] = value.strip()

    # header checks
    if variables is None:
        raise RawFileError(f"{where}: header has no 'Variables:' line")
    if len(set(variables)) != len(variables):
        raise RawFileError(f"{where}: repeated variable names in {variables}")
    points = _count(header, "no. points", where)
    flags = header.get("flags")
    if flags is None:
        raise RawFileError(f"{where}: header has no 'Flags' line")
    flag_words = flags.lower().split()
    if "complex" in flag_words:
        is_complex = True
    elif "real" in flag_words:
        is_complex = False
    else:
        raise RawFileError(f"{where}: 'Flags: {flags}' says neither real nor complex")

    if layout == "binary":
        values, position = _binary_values(blob, position, points, len(variables), is_complex, where)
    else:
        values, position = _ascii_values(blob, position, points, len(variables), is_complex, where)

    # data checks
    finite = np.isfinite(values)
    if not finite.all():
        point, column = np.argwhere(~finite)[0]
        raise RawFileError(
            f"{where}: non-finite value {values[point, column]} in {variables[column]} at point {point}"
        )
    data = {}
    for column, name in enumerate(variables):
        vector = values[:, column]
        if is_complex and column == 0 and name == "frequency":
            vector = vector.real.copy()
        data[name] = vector
    plotname = header.get("plotname", "")
    if variables[0] == "time" or plotname.lower().startswith("transient"):
        backwards = np.nonzero(np.diff(values[:, 0].real) < 0)[0]
        if backwards.size:
            point = backwards[0] + 1
            raise RawFileError(
                f"{where}: {variables[0]} goes backwards at point {point} "
                f"({values[point - 1, 0].real:.6g} then {values[point, 0].real:.6g})"
            )

    plot = RawData(
        title=header.get("title", ""),
        plotname=plotname,
        flags=flags,
        variables=variables,
        data=data,
        path=str(path),
        header=header,
    )
    return plot, position


def _binary_values(blob, position, points, count, is_complex, where):
    parts = 2 if is_complex else 1
    point_bytes = 8 * parts * count
    available = len(blob) - position
    if available < points * point_bytes:
        whole, partial = divmod(available, point_bytes)
        tail = " and a partial one" if partial else ""
        raise RawFileError(
            f"{where}: truncated data, 'No. Points' says {points} "
            f"but the file holds {whole} whole points{tail}"
        )
    flat = np.frombuffer(blob, dtype="<f8", count=points * count * parts, offset=position)
    if is_complex:
        values = flat[0::2] + 1j * flat[1::2]
    else:
        values = flat.copy()
    return values.reshape(points, count), position + points * point_bytes


def _ascii_values(blob, position, points, count, is_complex, where):
    values = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(count):
            text = ""
            while not text.strip():
                text, position, ended = _next_line(blob, position)
                if text is None:
                    partial = " and a partial one" if column else ""
                    raise RawFileError(
                        f"{where}: truncated data, 'No. Points' says {points} "
                        f"but the file holds {point} whole points{partial}"
                    )
            tokens = text.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    if text.startswith("Title:"):
                        raise RawFileError(
                            f"{where}: truncated data, 'No. Points' says {points} "
                            f"but the plot holds {point} points"
                        )
                    raise RawFileError(f"{where}: point {point} should begin with its index: {text[:80]!r}")
            elif len(tokens) != 1:
                raise RawFileError(f"{where}: point {point}, {column}: malformed data line {text[:80]!r}")
            if not ended:
                raise RawFileError(f"{where}: truncated data, the last line of point {point} is cut short")
            values[point, column] = _number(tokens[-1], is_complex, where, point)
    return values, position


def _number(token, is_complex, where, point):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"{where}: point {point}: value {token!r} is not a number") from None
