#!/usr/bin/env python3
"""Macro summary: read the figures of one macro bench run and print them for the user."""
import re
import sys

FIGURES = ("bit_errors", "code", "cycles", "access_ns", "wbl_hold_mv", "wwl_glitch_mv")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text):
    """Return the figures a run printed as 'name = number'; a garbled number is an error."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unparsed figure line: {line!r}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError("run printed no " + ", ".join(missing))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: macro_summary.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as log:
            figures = read_figures(log.read())
    except (OSError, ValueError) as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    print(f"bit errors   {figures['bit_errors']:.0f}")
    print(f"code         {figures['code']:.0f}")
    print(f"cycles       {figures['cycles']:.0f} (CAL edge to CAL_DONE)")
    print(f"access time  {figures['access_ns']:.1f} ns (CLK 50% to Q 50%)")
    print(f"held word    {figures['wbl_hold_mv']:.1f} mV off the rails (WBL and WBLB as WWL closes)")
    print(f"WWL glitch   {figures['wwl_glitch_mv']:.2f} mV (unaddressed write wordlines)")
    return 0 if figures["bit_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
