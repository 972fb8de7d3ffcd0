#!/usr/bin/env python3
"""Copy the leaf circuits, switching off the MOS mismatch of every block but the named ones."""
import argparse
import pathlib
import re
import sys

CELLS = ("sumnet", "mult_core", "filter", "bias")

# The kit draws the threshold mismatch of a MOS as AGAUSS / sqrt(l * w * mult), and mult
# scales nothing else of the device, so a huge mult leaves the device as drawn and matched.
MOS = re.compile(r"^(\s*x\S+\s.*?\bsky130_fd_pr__[np]fet_01v8\b)", re.IGNORECASE)
MATCHED = " mult=1e12"


def quiet(text):
    lines = []
    count = 0
    for line in text.splitlines(keepends=True):
        changed = MOS.sub(lambda match: match.group(1) + MATCHED, line, count=1)
        count += changed != line
        lines.append(changed)
    return "".join(lines), count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", action="append", required=True, choices=CELLS,
                        help="block whose devices keep their mismatch")
    parser.add_argument("--source", default="circuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        path = pathlib.Path(args.source) / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"error: {path} is missing")
        text = path.read_text()
        if cell not in args.keep:
            text, count = quiet(text)
            if count == 0 and "fet_01v8" in text:
                sys.exit(f"error: no MOS line of {cell} was recognised")
        (out / f"{cell}.spice").write_text(text)


if __name__ == "__main__":
    main()
