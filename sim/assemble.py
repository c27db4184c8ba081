"""Inlines a deck's project includes with $ROOT replaced, as the sign-off command reads a deck."""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = re.compile(r"/libs\.tech/|sg13g2_stdcell\.spice$")  # sim/run loads the kit's models and stdcells itself


def lines(path, seen=()):
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            yield line
            continue
        if KIT.search(os.path.expandvars(match[1])):
            yield f"* kit file left to sim/run: {match[1]}"
            continue
        name = Path(os.path.expandvars(match[1]))
        other = name if name.is_absolute() else (path.parent / name if (path.parent / name).exists() else ROOT / name)
        if other.resolve() not in seen:
            yield f"* from {other}"
            yield from lines(other, (*seen, path.resolve()))


if __name__ == "__main__":
    body = list(lines(Path(sys.argv[1]).resolve()))
    print("\n".join(body[1:]))
