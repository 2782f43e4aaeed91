"""Strict reader of ngspice raw files, ASCII and binary.

What it does that a general reader does not: it refuses any file that is not whole
and well formed, and never returns partial data. Every header line must be one it
knows, the variable table must list exactly the declared number of variables with
indices 0..n-1, the data must hold exactly the declared number of points (no more,
no less, no trailing bytes or text), every number must parse and be finite, and a
complex file must give every value as a pair. Each error names the file, the plot and
what is wrong.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
                "Dimensions", "Command", "Option")
_KNOWN_FLAGS = {"real", "complex", "forward", "log", "unpadded", "padded"}


class RawError(ValueError):
    """A raw file that is not whole and well formed."""


@dataclass
class Plot:
    """One plot of a raw file: its name, flags and one array per variable."""
    title: str
    name: str
    complex: bool
    names: list[str]
    units: list[str]
    data: dict[str, np.ndarray] = field(repr=False)

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        # ngspice writes a vector made by `let NAME = ...` as v(NAME) or i(NAME).
        for alias in (k, f"v({k})", f"i({k})"):
            if alias in self.data:
                return self.data[alias]
        if k not in self.data:
            raise KeyError(f"no variable {key!r} in plot {self.name!r}; it has "
                           f"{', '.join(self.names)}")
        return self.data[k]

    @property
    def scale(self) -> np.ndarray:
        """The first variable (time, frequency or the swept source)."""
        return self.data[self.names[0].lower()]


def read_raw(path: str | Path) -> list[Plot]:
    """Read every plot of an ngspice raw file. Raises RawError on any defect."""
    p = Path(path)
    try:
        blob = p.read_bytes()
    except OSError as e:
        raise RawError(f"{p}: cannot be read: {e}") from None
    if not blob:
        raise RawError(f"{p}: the file is empty")
    plots: list[Plot] = []
    pos = 0
    while pos < len(blob):
        # Blank lines between plots are allowed; anything else must be a header.
        if blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
            continue
        plot, pos = _read_plot(p, blob, pos, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawError(f"{p}: no plot in the file")
    return plots


def _line(blob: bytes, pos: int) -> tuple[str | None, int]:
    end = blob.find(b"\n", pos)
    if end < 0:
        return None, len(blob)
    try:
        text = blob[pos:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        return "\x00", end + 1
    return text, end + 1


def _read_plot(p: Path, blob: bytes, pos: int, index: int) -> tuple[Plot, int]:
    where = f"{p}: plot {index}"
    head: dict[str, str] = {}
    while True:
        line, pos = _line(blob, pos)
        if line is None:
            raise RawError(f"{where}: the header ends before 'Variables:'")
        if line == "\x00":
            raise RawError(f"{where}: the header holds bytes that are not text")
        if line.strip() == "Variables:":
            break
        if ":" not in line:
            raise RawError(f"{where}: header line {line!r} is not 'Key: value'")
        key, value = line.split(":", 1)
        key = key.strip()
        if key not in _HEADER_KEYS:
            raise RawError(f"{where}: unknown header key {key!r}")
        head[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise RawError(f"{where}: the header has no {key!r} line")
    flags = set(head["Flags"].split())
    if not flags or not flags <= _KNOWN_FLAGS or not flags & {"real", "complex"}:
        raise RawError(f"{where}: flags {head['Flags']!r} are not understood")
    is_complex = "complex" in flags
    nvar = _count(where, "No. Variables", head["No. Variables"], 1)
    npts = _count(where, "No. Points", head["No. Points"], 0)
    where = f"{p}: plot {index} ({head['Plotname']})"

    names: list[str] = []
    units: list[str] = []
    for i in range(nvar):
        line, pos = _line(blob, pos)
        if line is None or line == "\x00":
            raise RawError(f"{where}: the variable table ends after {i} of {nvar}")
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawError(f"{where}: variable line {i} reads {line!r}")
        names.append(parts[1])
        units.append(parts[2])
    if len({n.lower() for n in names}) != nvar:
        raise RawError(f"{where}: variable names repeat")

    line, pos = _line(blob, pos)
    if line is None or line.strip() not in ("Values:", "Binary:"):
        raise RawError(f"{where}: expected 'Values:' or 'Binary:' after the "
                       f"{nvar} variables, found {line!r}")
    if line.strip() == "Binary:":
        values, pos = _binary(where, blob, pos, nvar, npts, is_complex)
    else:
        values, pos = _ascii(where, blob, pos, nvar, npts, is_complex)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{where}: the data hold a value that is not finite")
    data = {n.lower(): values[:, i].copy() for i, n in enumerate(names)}
    return Plot(head.get("Title", ""), head["Plotname"], is_complex, names, units,
                data), pos


def _count(where: str, key: str, text: str, least: int) -> int:
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{where}: {key} {text!r} is not a whole number")
    n = int(text)
    if n < least:
        raise RawError(f"{where}: {key} is {n}")
    return n


def _binary(where, blob, pos, nvar, npts, is_complex):
    width = 16 if is_complex else 8
    size = nvar * npts * width
    chunk = blob[pos:pos + size]
    if len(chunk) != size:
        raise RawError(f"{where}: binary data hold {len(chunk)} bytes, "
                       f"{size} expected for {npts} points of {nvar} variables; "
                       f"the file is truncated")
    arr = np.frombuffer(chunk, dtype="<f8")
    if is_complex:
        arr = arr[0::2] + 1j * arr[1::2]
    arr = arr.reshape(npts, nvar)
    rest = pos + size
    # Only line ends (or the start of another plot) may follow.
    tail_end = rest
    while tail_end < len(blob) and blob[tail_end:tail_end + 1] in (b"\n", b"\r"):
        tail_end += 1
    if tail_end < len(blob) and not blob.startswith(b"Title:", tail_end):
        raise RawError(f"{where}: {len(blob) - rest} bytes follow the declared data")
    return arr, tail_end


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _ascii(where, blob, pos, nvar, npts, is_complex):
    dtype = complex if is_complex else float
    arr = np.empty((npts, nvar), dtype=dtype)
    num = re.compile(rf"^({_NUM}),({_NUM})$" if is_complex else rf"^({_NUM})$")
    for k in range(npts):
        for i in range(nvar):
            line, pos = _line(blob, pos)
            # ngspice ends each point with one blank line.
            if i == 0 and k > 0 and line is not None and line.strip() == "":
                line, pos = _line(blob, pos)
            if line is None:
                raise RawError(f"{where}: the data end at point {k} of {npts} "
                               f"(variable {i}); the file is truncated")
            parts = line.split()
            if i == 0:
                if len(parts) != 2 or parts[0] != str(k):
                    raise RawError(f"{where}: point {k} starts with {line!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{where}: point {k}, variable {i} reads {line!r}")
                text = parts[0]
            m = num.match(text)
            if not m:
                raise RawError(f"{where}: point {k}, variable {i}: {text!r} is not a "
                               f"{'complex pair' if is_complex else 'number'}")
            if is_complex:
                arr[k, i] = complex(float(m.group(1)), float(m.group(2)))
            else:
                arr[k, i] = float(m.group(1))
    # After the data: blank lines, the end, or the next plot's header.
    while True:
        line, nxt = _line(blob, pos)
        if line is None:
            if pos < len(blob) and blob[pos:].strip():
                raise RawError(f"{where}: text follows the declared data without a "
                               f"line end: {blob[pos:pos + 40]!r}")
            return arr, len(blob)
        if line.strip() == "":
            pos = nxt
            continue
        if line.startswith("Title:"):
            return arr, pos
        raise RawError(f"{where}: line {line[:60]!r} follows the declared "
                       f"{npts} points")
