import re
import sys

import numpy as np

from .rawfile import RawFileError


def line(name, value):
    """`name = number` with 7 significant digits, no exponent."""
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
        raise ValueError(f"bad figure name {name!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite ({value})")
    text = np.format_float_positional(value, precision=7, unique=False, fractional=False, trim="0")
    return f"{name} = {text}"


def run(main, prog):
    try:
        return main(sys.argv[1:])
    except (RawFileError, ValueError) as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
