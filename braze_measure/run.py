"""Where a bench's post step finds its table and conditions: SIGNOFF_DIR and the SIGNOFF_ corner variables."""
import os
import re
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def number(text):
    """A SPICE number such as 100u or 3.3."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*\s*", str(text), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SCALES[match[2].lower()]


def table_path(name):
    """A relative table name lies in the run's folder when the sign-off command runs the bench."""
    path = Path(name)
    if not path.is_absolute() and "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def condition(name, given=None):
    """A value given on the command line, else the sign-off command's SIGNOFF_<NAME>."""
    if given is not None:
        return number(given)
    key = f"SIGNOFF_{name.upper()}"
    if key not in os.environ:
        raise ValueError(f"{name} was neither given nor set in {key}")
    return number(os.environ[key])
