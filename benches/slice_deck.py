# slice bench deck
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def block(path):
    """A block file ready to include: its title line becomes a comment."""
    lines = (ROOT / path).read_text().splitlines()
    return ["* " + lines[0], *lines[1:]]


def main():
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    deck = (ROOT / "benches/slice.sp").read_text().splitlines()

    # include the kit, the slice and the loads; blocks are inlined, other files by path
    out = [deck[0], f".include {header}", f".include {netlist}"]
    for line in deck[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith("blocks/"):
            out += block(match[1])
        elif match:
            out.append(f".include {ROOT / match[1]}")
        else:
            out.append(line)
    text = "\n".join(out) + "\n"

    # the extracted slice is flat, so its latch node xs.xc1.q is xs.xc1_q
    if re.search(r"(?im)^\.subckt bacsub_slice\b", netlist.read_text()) and "xc1_q" in netlist.read_text():
        text = re.sub(r"\bxs\.(xc\d)\.", r"xs.\1_", text)
    sys.stdout.write(text)
    print(f"slice: deck for {os.environ.get('SIGNOFF_CORNER', 'a corner')} written", file=sys.stderr)


if __name__ == "__main__":
    main()
