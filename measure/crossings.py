#!/usr/bin/env python3
"""Crossings summary"""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)(\s+\w+=.*)?\s*$")
STOPPED = ("timestep too small", "simulation(s) aborted", "simulation interrupted")


def read_text(path):
    """Return a log's text; a log that is not text is an error."""
    try:
        return path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text log")


def read_figures(text, source="log"):
    """Return (name, value) for every 'name = number' line, in order; a garbled number is an error."""
    figures = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{source}: unparsed figure line: {line.strip()!r}")
        figures.append((match.group(1), value))
    return figures


def read_status(text, figures):
    """Say whether a run stopped, printed errors or gave no figure."""
    lowered = text.lower()
    notes = []
    for marker in STOPPED:
        if marker in lowered:
            notes.append(f"stopped ({marker})")
            break
    errors = sum(1 for line in text.splitlines() if line.strip().lower().startswith("error"))
    if errors:
        notes.append(f"{errors} error lines")
    if not figures:
        notes.append("no figure")
    return ", ".join(notes) if notes else "ok"


def read_run(folder):
    """Return the figures and status of one run folder (run.log, and post.log when there)."""
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{folder}: no run.log")
    text = read_text(log)
    figures = read_figures(text, str(log))
    post = folder / "post.log"
    if post.is_file():
        post_text = read_text(post)
        figures += read_figures(post_text, str(post))
        text += "\n" + post_text
    return figures, read_status(text, figures)


def format_value(value):
    return f"{value:.4g}"


def format_figures(figures):
    """Join the figures as 'name value', with every value of a name printed more than once."""
    values = {}
    for name, value in figures:
        values.setdefault(name, []).append(format_value(value))
    return ", ".join(f"{name} {' / '.join(numbers)}" for name, numbers in values.items())


def summarize(root, benches, corners, supplies):
    """Return the table's lines and the problems met (missing or garbled inputs)."""
    lines = ["| Bench | Corner | Supply (V) | Status | Figures |", "|---|---|---|---|---|"]
    verdicts = []
    problems = []
    for bench in benches:
        runs = root / bench / "spec" / bench

        # read one run folder a corner and supply
        for corner in corners:
            for supply in supplies:
                folder = runs / f"{corner}_vdd_{supply}"
                try:
                    figures, status = read_run(folder)
                except ValueError as error:
                    problems.append(str(error))
                    lines.append(f"| {bench} | {corner} | {supply} | no run | |")
                    continue
                lines.append(f"| {bench} | {corner} | {supply} | {status} | {format_figures(figures)} |")

        # copy the row verdicts that signoff sim printed
        sim_log = root / f"{bench}.log"
        if sim_log.is_file():
            verdicts += [line.strip() for line in read_text(sim_log).splitlines()
                         if line.startswith("row ")]
    if verdicts:
        lines += ["", "Rows judged by signoff sim:", ""]
        lines += [f"- {verdict}" for verdict in verdicts]
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the figures of the crossing runs")
    parser.add_argument("root", type=Path, help="folder holding one signoff sim folder a bench")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", default="ss_cold,ff_hot")
    parser.add_argument("--supplies", default="0.45,0.55")
    args = parser.parse_args(argv)

    # print the table, then every missing or garbled input
    print(f"crossings: reading {len(args.benches)} benches under {args.root}", file=sys.stderr)
    lines, problems = summarize(args.root, args.benches, args.corners.split(","),
                                args.supplies.split(","))
    print("\n".join(lines))
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
