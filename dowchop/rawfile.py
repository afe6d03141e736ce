# =============================================================================
# dowchop/rawfile.py
# Reader for ngspice raw files, binary and ASCII
# =============================================================================

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated, garbled or lacks a vector."""

    def __init__(self, path, problem):
        self.path = str(path)
        self.problem = problem
        super().__init__(f"{self.path}: {problem}")


# -----------------------------------------------------------------------------
# Plot and file
# -----------------------------------------------------------------------------

_WRAPPED = re.compile(r"^[vi]\((.*)\)$")
_PLOT_PREFIX = re.compile(r"^(?:tran|ac|dc|op|noise|sens|pz|tf|disto|sp)\d+\.")


def _bare(name):
    match = _WRAPPED.match(name)
    return match.group(1) if match else name


def _unqualified(name):
    return _bare(_PLOT_PREFIX.sub("", _bare(name), count=1))


@dataclass
class Plot:
    path: str
    title: str
    name: str
    flags: tuple
    names: list
    units: dict
    vectors: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    @property
    def points(self):
        return len(self.scale)

    def __contains__(self, name):
        return self._lookup(name) is not None

    def __getitem__(self, name):
        key = self._lookup(name)
        if key is None:
            shown = ", ".join(self.names[:12])
            more = " ..." if len(self.names) > 12 else ""
            raise RawFileError(
                self.path,
                f"no vector '{name}' in plot '{self.name}' (has {shown}{more})",
            )
        return self.vectors[key]

    # ngspice writes a node as v(node), a device quantity as i(@m...[id])
    # and a vector of a named plot as v(tran1.v(node)), so a name is also
    # matched without the wrapper and then without the plot. A name that
    # fits two vectors is refused.
    def _lookup(self, name):
        wanted = name.lower()
        if wanted in self.vectors:
            return wanted
        for strip in (_bare, _unqualified):
            matches = [key for key in self.names if strip(key) == strip(wanted)]
            if matches:
                break
        if len(matches) == 1:
            return matches[0]
        if len(matches) > 1:
            raise RawFileError(
                self.path,
                f"vector '{name}' is ambiguous in plot '{self.name}' "
                f"({', '.join(matches)})",
            )
        return None


@dataclass
class RawFile:
    path: str
    plots: list

    def plot(self, which=None):
        """Return one plot by index or by plot name (e.g. 'AC Analysis')."""
        if which is None:
            if len(self.plots) != 1:
                raise RawFileError(
                    self.path, f"holds {len(self.plots)} plots, name one"
                )
            return self.plots[0]
        if isinstance(which, int):
            if not -len(self.plots) <= which < len(self.plots):
                raise RawFileError(
                    self.path, f"no plot {which} ({len(self.plots)} plots)"
                )
            return self.plots[which]
        found = [plot for plot in self.plots if plot.name.lower() == which.lower()]
        if len(found) != 1:
            raise RawFileError(
                self.path, f"{len(found)} plots named '{which}', expected one"
            )
        return found[0]

    def __getitem__(self, name):
        return self.plot()[name]

    def __contains__(self, name):
        return name in self.plot()


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

_HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags",
    "no. variables", "no. points", "dimensions", "option",
}


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(path, f"header line at byte {position} is not terminated")
    try:
        text = data[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(path, f"header line at byte {position} is not text") from None
    return text.rstrip("\r"), end + 1


def _parse_count(header, key, path):
    if key not in header:
        raise RawFileError(path, f"header lacks '{key}'")
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(path, f"'{key}' is not an integer: '{header[key]}'") from None
    if count <= 0:
        raise RawFileError(path, f"'{key}' is {count}, the plot is empty")
    return count


def _parse_header(data, position, path):
    header = {}
    while True:
        line, position = _read_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(path, f"header line does not parse: '{line}'")
        if key in ("values", "binary"):
            break
        if key == "variables":
            if "no. variables" not in header:
                raise RawFileError(path, "'Variables:' comes before 'No. Variables'")
            variables = _parse_count(header, "no. variables", path)
            names, units = [], {}
            for index in range(variables):
                line, position = _read_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(
                        path, f"variable {index} does not parse: '{line}'"
                    )
                name = fields[1].lower()
                if name in units:
                    raise RawFileError(path, f"vector '{name}' appears twice")
                names.append(name)
                units[name] = fields[2]
            header["variables"] = (names, units)
            continue
        if key not in _HEADER_KEYS:
            raise RawFileError(path, f"unknown header line: '{line}'")
        header[key] = value.strip()

    for required in ("plotname", "flags", "variables"):
        if required not in header:
            raise RawFileError(path, f"header lacks '{required}'")
    return header, key, position


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------

def _binary_values(data, position, count, variables, is_complex, path):
    width = 16 if is_complex else 8
    size = count * variables * width
    if len(data) - position < size:
        raise RawFileError(
            path,
            f"binary data truncated: {len(data) - position} bytes of {size} "
            f"({count} points x {variables} vectors)",
        )
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(count, variables), position + size


def _ascii_number(token, is_complex, path, point):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(path, f"point {point}: value '{token}' does not parse") from None


def _ascii_values(data, position, count, variables, is_complex, path):
    values = np.zeros((count, variables), dtype=complex if is_complex else float)
    needed = count * (variables + 1)
    tokens = []
    while len(tokens) < needed:
        if position >= len(data):
            got = len(tokens) // (variables + 1)
            raise RawFileError(
                path, f"ASCII data truncated: {got} of {count} points"
            )
        end = data.find(b"\n", position)
        if end < 0:
            got = len(tokens) // (variables + 1)
            raise RawFileError(
                path, f"ASCII data truncated: last line unterminated after {got} of {count} points"
            )
        line = data[position:end].decode("utf-8", errors="replace")
        position = end + 1
        if line.startswith("Title:"):
            got = len(tokens) // (variables + 1)
            raise RawFileError(
                path, f"ASCII data truncated: {got} of {count} points"
            )
        tokens.extend(line.split())

    if len(tokens) != needed:
        raise RawFileError(path, f"ASCII data has {len(tokens) - needed} extra values")
    for point in range(count):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(path, f"point {point} is numbered '{row[0]}'")
        for column, token in enumerate(row[1:]):
            values[point, column] = _ascii_number(token, is_complex, path, point)
    return values, position


# -----------------------------------------------------------------------------
# File
# -----------------------------------------------------------------------------

def read_raw(path):
    """Read every plot of an ngspice raw file.

    The whole file must parse: a missing, empty, truncated or garbled file
    raises RawFileError naming the file and the fault.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(path, "file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        header, kind, position = _parse_header(data, position, str(path))
        names, units = header["variables"]
        count = _parse_count(header, "no. points", str(path))
        flags = tuple(header["flags"].lower().split())
        if "complex" in flags and "real" in flags or not flags:
            raise RawFileError(path, f"flags do not parse: '{header['flags']}'")
        if not set(flags) <= {"real", "complex", "padded", "unpadded"}:
            raise RawFileError(path, f"unknown flags: '{header['flags']}'")
        is_complex = "complex" in flags

        reader = _binary_values if kind == "binary" else _ascii_values
        values, position = reader(
            data, position, count, len(names), is_complex, str(path)
        )
        if kind == "binary" and data[position:position + 1] not in (b"", b"T", b"\n"):
            raise RawFileError(path, f"garbled data after plot '{header['plotname']}'")

        vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
        if is_complex:
            scale = vectors[names[0]]
            if np.all(scale.imag == 0):
                vectors[names[0]] = scale.real.copy()
        plots.append(
            Plot(
                path=str(path),
                title=header.get("title", ""),
                name=header["plotname"],
                flags=flags,
                names=names,
                units=units,
                vectors=vectors,
            )
        )

    if not plots:
        raise RawFileError(path, "file holds no plot")
    return RawFile(path=str(path), plots=plots)
