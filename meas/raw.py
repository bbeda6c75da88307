# ---------------------------------------------------------------------------
# raw.py  ngspice raw files, checked before parsing
# ---------------------------------------------------------------------------

import logging
import os
import re

import numpy as np

from meas import MeasError

logging.getLogger("spicelib").setLevel(logging.ERROR)

# ---- header

_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
                "Command", "Option", "Dimensions", "Offset")


def _parse_header(data, path):
    """(nvars, npoints, complex, names, kind, offset) of a one-plot raw file, kind
    being 'binary' or 'ascii' and offset the first byte of the data block."""
    # data block mark
    binary = data.find(b"\nBinary:\n")
    values = data.find(b"\nValues:\n")
    marks = [(p, k) for p, k in ((binary, "binary"), (values, "ascii")) if p >= 0]
    if not marks:
        raise MeasError(f"{path}: not an ngspice raw file (no 'Binary:' or 'Values:' line)")
    pos, kind = min(marks)
    offset = pos + len(b"\nBinary:\n" if kind == "binary" else b"\nValues:\n")
    try:
        head = data[:pos].decode("ascii")
    except UnicodeDecodeError:
        raise MeasError(f"{path}: garbled header (not ASCII text)") from None

    # header lines and variable list
    lines = head.split("\n")
    fields = {}
    names = []
    in_vars = False
    for line in lines:
        if not line.strip():
            continue
        if in_vars and line[:1] in ("\t", " "):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[1])
            continue
        in_vars = False
        key, sep, val = line.partition(":")
        if not sep:
            raise MeasError(f"{path}: garbled header line {line!r}")
        key = key.strip()
        if key == "Variables":
            in_vars = True
            continue
        if key not in _HEADER_KEYS:
            raise MeasError(f"{path}: garbled header line {line!r}")
        fields[key] = val.strip()

    # counts and flags
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise MeasError(f"{path}: header has no '{key}' line")
    try:
        nvars = int(fields["No. Variables"])
        npoints = int(fields["No. Points"])
    except ValueError:
        raise MeasError(f"{path}: garbled header: No. Variables {fields['No. Variables']!r}, "
                        f"No. Points {fields['No. Points']!r}") from None
    if nvars < 1 or npoints < 1:
        raise MeasError(f"{path}: header says {nvars} variables and {npoints} points")
    if len(names) != nvars:
        raise MeasError(f"{path}: header says {nvars} variables but lists {len(names)}")
    flags = fields["Flags"].split()
    if "complex" in flags:
        cplx = True
    elif "real" in flags:
        cplx = False
    else:
        raise MeasError(f"{path}: unknown Flags {fields['Flags']!r}")
    return nvars, npoints, cplx, names, kind, offset


# ---- data block

_NUM = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[nN][aA][nN]|[iI][nN][fF])"
_ASCII_POINT = re.compile(rf"^\s*(\d+)\s+({_NUM}(?:,{_NUM})?)\s*$")
_ASCII_VALUE = re.compile(rf"^\s*({_NUM}(?:,{_NUM})?)\s*$")


def _check_binary(data, offset, nvars, npoints, cplx, path):
    need = npoints * nvars * (16 if cplx else 8)
    have = len(data) - offset
    if have < need:
        raise MeasError(f"{path}: truncated: the binary block has {have} bytes, "
                        f"the header's {npoints} points need {need}")
    if have > need:
        raise MeasError(f"{path}: garbled: {have - need} bytes past the {npoints} points "
                        "of the header (one plot a file is read)")


def _check_ascii(data, offset, nvars, npoints, cplx, path):
    try:
        text = data[offset:].decode("ascii")
    except UnicodeDecodeError:
        raise MeasError(f"{path}: garbled ascii data block") from None
    lines = [ln for ln in text.split("\n") if ln.strip()]
    if len(lines) < npoints * nvars:
        raise MeasError(f"{path}: truncated: {len(lines)} value lines, the header's "
                        f"{npoints} points of {nvars} variables need {npoints * nvars}")
    if len(lines) > npoints * nvars:
        raise MeasError(f"{path}: garbled: more value lines than the header's {npoints} "
                        "points (one plot a file is read)")
    for i, line in enumerate(lines):
        point, var = divmod(i, nvars)
        if var == 0:
            m = _ASCII_POINT.match(line)
            if not m or int(m.group(1)) != point:
                raise MeasError(f"{path}: garbled ascii line {i + 1} of the data: {line.strip()!r}")
            value = m.group(2)
        else:
            m = _ASCII_VALUE.match(line)
            if not m:
                raise MeasError(f"{path}: garbled ascii line {i + 1} of the data: {line.strip()!r}")
            value = m.group(1)
        if ("," in value) != cplx:
            raise MeasError(f"{path}: ascii value {value!r} does not match Flags "
                            f"({'complex' if cplx else 'real'})")


# ---- plot

def _key(name):
    """Case-insensitive key of a vector name: 'V(OutP)' and 'outp' both give 'outp'."""
    n = name.strip().lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    return m.group(1).strip() if m else n


class Raw:
    """One ngspice plot: the scale x (real) and its vectors by name."""

    def __init__(self, path, plotname, names, scale, vectors, is_complex):
        self.path = path
        self.plotname = plotname
        self.names = list(names)
        self.x = scale
        self.is_complex = is_complex
        self._vec = {}
        for name, vec in zip(names, vectors):
            self._vec.setdefault(name.lower(), vec)
            self._vec.setdefault(_key(name), vec)

    def v(self, name):
        """A vector by name, case-insensitive; 'v(outp)' and 'outp' are the same node,
        and '0' is ground (zeros)."""
        if _key(name) == "0" and "0" not in self._vec:
            return np.zeros_like(self._vec[self.names[0].lower()])
        for k in (name.strip().lower(), _key(name)):
            if k in self._vec:
                return self._vec[k]
        raise MeasError(f"{self.path}: no vector {name!r} (has: {', '.join(self.names[1:])})")

    def __len__(self):
        return len(self.x)


def read(path):
    """Read an ngspice raw file (binary or ascii) into a Raw; MeasError on any fault."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such raw file")
    with open(path, "rb") as f:
        data = f.read()

    # Check the header and the data block's exact size before spicelib parses the
    # file, because spicelib 1.6.4 silently reads a block longer than the header's
    # points as its first points.
    nvars, npoints, cplx, names, kind, offset = _parse_header(data, path)
    if kind == "binary":
        _check_binary(data, offset, nvars, npoints, cplx, path)
    else:
        _check_ascii(data, offset, nvars, npoints, cplx, path)

    from spicelib import RawRead  # imported late: spicelib is slow to import
    try:
        rr = RawRead(path, dialect="ngspice", verbose=False)
        got = rr.get_trace_names()
        if [g.lower() for g in got] != [n.lower() for n in names]:
            raise MeasError(f"{path}: spicelib read variables {got}, the header lists {names}")
        vectors = [np.asarray(rr.get_trace(g).get_wave()) for g in got]
        plotname = rr.get_raw_property("Plotname")
    except MeasError:
        raise
    except Exception as e:  # spicelib raises its own and builtin errors on bad data
        raise MeasError(f"{path}: spicelib could not read it: {e}") from None

    # vectors against the header
    for name, vec in zip(names, vectors):
        if vec.shape != (npoints,):
            raise MeasError(f"{path}: vector {name} has {vec.size} points, the header says {npoints}")
        if not np.all(np.isfinite(vec)):
            raise MeasError(f"{path}: vector {name} holds non-finite values")
    if cplx:
        vectors = [v.astype(complex) for v in vectors]
    else:
        vectors = [np.real(v).astype(float) for v in vectors]

    # Take the scale as the first variable, because spicelib's get_axis() raises
    # on ngspice binary AC files.
    scale = np.real(vectors[0]).astype(float)
    if npoints > 1 and not np.all(np.diff(scale) >= 0):
        raise MeasError(f"{path}: the scale {names[0]} is not ascending")
    return Raw(path, plotname, names, scale, vectors, cplx)
