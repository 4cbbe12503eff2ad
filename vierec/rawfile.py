import re

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option")
KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}


class RawFileError(Exception):
    pass


class Plot:
    """One plot of a raw file: `names` as written (ngspice writes them lower-case),
    `data` of shape (points, variables), complex when the flags say complex."""

    def __init__(self, title, plotname, flags, names, types, data):
        self.title, self.plotname, self.flags = title, plotname, flags
        self.names, self.types, self.data = names, types, data

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.data)} points, {self.names})"

    def has(self, name):
        return name.lower() in (n.lower() for n in self.names)

    def __getitem__(self, name):
        for i, n in enumerate(self.names):
            if n.lower() == name.lower():
                return self.data[:, i]
        raise RawFileError(f"no vector {name!r} in plot {self.plotname!r}; it has {', '.join(self.names)}")

    @property
    def scale(self):
        """First vector (time or frequency), real: the imaginary part of a complex plot's
        frequency is 0 from `write` and uninitialised (denormal) in batch `-r` files."""
        return self.data[:, 0].real.copy()

    def signal(self, expr):
        """A vector by exact name, else `a-b`: the difference of two vectors."""
        expr = expr.strip()
        if self.has(expr):
            return self[expr]
        parts = _split_minus(expr)
        if len(parts) != 2 or not all(parts):
            raise RawFileError(f"no vector {expr!r} in plot {self.plotname!r} and it is not 'a-b' "
                               f"of two vectors; the plot has {', '.join(self.names)}")
        return self[parts[0]] - self[parts[1]]


def _split_minus(expr):
    parts, depth, cur = [], 0, ""
    for ch in expr:
        depth += (ch == "(") - (ch == ")")
        if ch == "-" and depth == 0:
            parts.append(cur.strip())
            cur = ""
        else:
            cur += ch
    return parts + [cur.strip()]


def read(path):
    """All plots of an ngspice raw file (binary or ascii, one or several plots)."""
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise RawFileError(f"cannot read raw file {path}: {e.strerror}") from None
    plots, pos = [], 0
    while pos < len(buf):
        plot, pos = _read_plot(buf, pos, len(plots), path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _line(buf, pos, what):
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{what}: truncated header")
    return buf[pos:end].decode("latin-1"), end + 1


def _int(head, key, where):
    try:
        return int(head[key])
    except KeyError:
        raise RawFileError(f"{where}: header lacks '{key}'") from None
    except ValueError:
        raise RawFileError(f"{where}: bad '{key}' {head[key]!r}") from None


def _read_plot(buf, pos, index, path):
    where = f"{path}, plot {index}"
    head = {}
    line, pos = _line(buf, pos, where)
    if not line.startswith("Title:"):
        raise RawFileError(f"{where}: expected 'Title:', found {line[:40]!r}")
    while True:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in HEADER_KEYS or not colon:
            raise RawFileError(f"{where}: garbled header line {line[:60]!r}")
        if key in head and key not in ("command", "option"):
            raise RawFileError(f"{where}: repeated header line {line[:60]!r}")
        head[key] = value.strip()
        line, pos = _line(buf, pos, where)
    nvars, npoints = _int(head, "no. variables", where), _int(head, "no. points", where)
    if nvars < 1 or npoints < 0:
        raise RawFileError(f"{where}: {nvars} variables, {npoints} points")
    flags = set(head.get("flags", "").lower().split())
    if flags - KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"{where}: unknown or missing flags {head.get('flags')!r}")
    cplx = "complex" in flags
    names, types = [], []
    for i in range(nvars):
        line, pos = _line(buf, pos, where)
        f = line.split()
        if len(f) < 3 or f[0] != str(i):
            raise RawFileError(f"{where}: bad variable line {i}: {line[:60]!r}")
        names.append(f[1])
        types.append(f[2])
    line, pos = _line(buf, pos, where)
    kind = line.strip().lower()
    if kind == "binary:":
        width = 16 if cplx else 8
        end = pos + npoints * nvars * width
        if end > len(buf):
            raise RawFileError(f"{where}: truncated data ({len(buf) - pos} of {end - pos} bytes)")
        data = np.frombuffer(buf[pos:end], dtype="<c16" if cplx else "<f8").reshape(npoints, nvars)
    elif kind == "values:":
        nxt = buf.find(b"\nTitle:", pos - 1)
        end = len(buf) if nxt < 0 else nxt + 1
        data = _ascii_values(buf[pos:end].decode("latin-1"), npoints, nvars, cplx, where)
    else:
        raise RawFileError(f"{where}: expected 'Binary:' or 'Values:', found {line[:40]!r}")
    if end < len(buf) and not buf.startswith(b"Title:", end):
        raise RawFileError(f"{where}: data do not end after {npoints} points (point count wrong?)")
    return Plot(head["title"], head.get("plotname", ""), sorted(flags), names, types, data.copy()), end


def _ascii_values(text, npoints, nvars, cplx, where):
    if cplx:
        if text.count(",") != npoints * nvars:
            raise RawFileError(f"{where}: ascii data do not hold {npoints} complex points")
        text = text.replace(",", " ")
    if npoints and not text.endswith("\n"):
        raise RawFileError(f"{where}: ascii data truncated")
    tok = text.split()
    per = 1 + nvars * (2 if cplx else 1)
    if len(tok) != npoints * per:
        raise RawFileError(f"{where}: ascii data hold {len(tok)} numbers, not {npoints} points "
                           f"of {nvars} variables (truncated or wrong point count)")
    try:
        arr = np.array(tok, dtype=float).reshape(npoints, per)
    except ValueError:
        raise RawFileError(f"{where}: garbled ascii data") from None
    if not np.array_equal(arr[:, 0], np.arange(npoints)):
        raise RawFileError(f"{where}: ascii point indices out of sequence")
    if cplx:
        return arr[:, 1::2] + 1j * arr[:, 2::2]
    return arr[:, 1:]


def select(plots, which=None, needs=(), scale=None):
    """The plot given by index or plot name (case-insensitive, must be unique), or,
    when `which` is None, the only plot whose first vector is named `scale` (any if None)
    and that holds every vector or expression in `needs`."""
    if which is not None and re.fullmatch(r"-?\d+", str(which)):
        i = int(which)
        if not -len(plots) <= i < len(plots):
            raise RawFileError(f"no plot {i}: the file has {len(plots)}")
        return plots[i]
    if which is not None:
        hits = [p for p in plots if p.plotname.lower() == str(which).lower()]
    else:
        hits = [p for p in plots if scale in (None, p.names[0].lower()) and all(holds(p, n) for n in needs)]
    if len(hits) != 1:
        have = "; ".join(f"{i}: {p.plotname} ({', '.join(p.names)})" for i, p in enumerate(plots))
        what = f"named {which!r}" if which is not None else f"over {scale or 'any scale'} holding {', '.join(needs)}"
        raise RawFileError(f"{len(hits)} plots {what}; give the plot by index. Plots: {have}")
    return hits[0]


def holds(plot, expr):
    try:
        plot.signal(expr)
        return True
    except RawFileError:
        return False


def single_point(plots, expr):
    """EXPR (real) from the only single-point plot, an operating point, that holds it."""
    hits = [p for p in plots if len(p.data) == 1 and holds(p, expr)]
    if len(hits) != 1:
        raise RawFileError(f"{len(hits)} single-point plots hold {expr!r}; need exactly one")
    value = hits[0].signal(expr)[0]
    if np.iscomplexobj(value) and value.imag != 0:
        raise RawFileError(f"{expr} is complex in the operating point")
    return float(np.real(value))
