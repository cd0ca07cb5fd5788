#!/usr/bin/env python3
"""Datasheet plots, every PNG of doc/datasheet.md but the slice layout"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import access  # noqa: E402
import margins  # noqa: E402
import snm  # noqa: E402
from az_settle import WaveformError, read_waveform  # noqa: E402
from crossings import read_run  # noqa: E402

SIZE = (5, 3.5)
WIDE = (6.4, 3.2)
DPI = 100
LIMIT_BYTES = 100_000
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RBL = "xcol0.rbl"


class PlotError(Exception):
    pass


def run_folders(root, bench):
    """Run folders of one bench under every signoff output in root, by run name."""
    found = {}
    for folder in sorted(root.glob(f"*/spec/{bench}/*")):
        if not (folder / "run.log").is_file():
            continue
        if folder.name in found:
            raise PlotError(f"{bench} run {folder.name} is in {found[folder.name]} and {folder}")
        found[folder.name] = folder
    if not found:
        raise PlotError(f"{root}: no {bench} run (make sheet-runs)")
    return found


def figures(folder):
    """Every printed figure of a run, as lists by name; a stopped run is an error."""
    values, status = read_run(folder)
    if status != "ok":
        raise PlotError(f"{folder}: {status}")
    found = {}
    for name, value in values:
        found.setdefault(name, []).append(value)
    return found


def supply_of(name):
    """0.5 from a run named tt_vdd_0.5."""
    return float(name.rpartition("_vdd_")[2])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots.py: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size / 1e3:.0f} kB)")
    if size > LIMIT_BYTES:
        raise PlotError(f"{path}: {size / 1e3:.0f} kB, over {LIMIT_BYTES / 1e3:.0f} kB")


def plot_access(root, out):
    """CLK, RWL, RBL and Q in the reads of edges 14 and 15 of the access bench at ss_cold."""
    folder = run_folders(root, "access")["ss_cold"]
    wave = read_waveform(str(folder / "access_run0.txt"), access.REQUIRED + [RBL], access.MINIMUM_POINTS)
    records = access.reads(wave, "access_run0.txt")
    time = wave["time"] * 1e6
    shown = (time > 13.9) & (time < 16.7)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time[shown], wave["clk"][shown], color="0.7", lw=0.8, label="CLK")
    axes.plot(time[shown], wave["rwl0"][shown], color="tab:green", lw=0.8, label="RWL0")
    axes.plot(time[shown], wave["rwl127"][shown], color="tab:olive", lw=0.8, label="RWL127")
    axes.plot(time[shown], wave[RBL][shown], color="tab:blue", lw=1.6, label="RBL (bit 0)")
    axes.plot(time[shown], wave["q0"][shown], color="tab:red", lw=1.4, label="Q0")

    # mark each timed read from its edge to Q at half supply
    for record in records:
        if record["access"] is None or not 13.9 < record["edge_time"] * 1e6 < 16.7:
            continue
        start = record["edge_time"] * 1e6
        end = start + record["access"] * 1e6
        axes.annotate("", xy=(end, 0.49), xytext=(start, 0.49),
                      arrowprops={"arrowstyle": "->", "lw": 0.8})
        axes.text(start + 0.02, 0.505, f"'{record['bit']}' {record['access'] * 1e9:.0f} ns", fontsize=7)
        print(f"plots.py: access ss_cold, edge {record['edge']}: '{record['bit']}' in {record['access'] * 1e9:.1f} ns")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_ylim(-0.02, 0.56)
    axes.set_title("Reads at ss_cold, 0.45 V (access bench, extracted slice)", fontsize=9)
    axes.legend(fontsize=7, loc="center right", ncol=1)
    save(figure, out / "read_ss_cold.png")


def margin_panel(axes, one_folder, zero_folder, title):
    """RBL and Q of a '1' and a '0' read, each against its own trip."""
    for folder, read, color in [(one_folder, "one", "tab:blue"), (zero_folder, "zero", "tab:orange")]:
        wave = read_waveform(str(folder / margins.WAVEFORMS[read]), margins.REQUIRED, margins.MINIMUM_POINTS)
        trip = margins.printed(folder)["v_trip_mv"] / 1e3
        time = wave["time"] * 1e6
        shown = (time > 1.1) & (time < 2.05)
        bit = "1" if read == "one" else "0"
        axes.plot(time[shown], wave[RBL][shown], color=color, lw=1.5, label=f"RBL, '{bit}' ({folder.name})")
        axes.plot(time[shown], wave["q0"][shown], color=color, lw=0.8, ls=":", label=f"Q0, '{bit}'")
        axes.axhline(trip, color=color, lw=0.7, ls="--")
        level = np.interp(margins.LEVEL_TIME, wave["time"], wave[RBL])
        axes.annotate("", xy=(1.995, level), xytext=(1.995, trip), arrowprops={"arrowstyle": "<->", "lw": 0.7})
        margin = abs(level - trip) * 1e3
        axes.text(1.985, (level + trip) / 2, f"{margin:.0f} mV", fontsize=7, ha="right", va="center")
    axes.set_title(title, fontsize=8)
    axes.set_xlabel("time (us)")
    axes.set_ylim(-0.02, 0.48)
    axes.legend(fontsize=5.5, loc="center left")


def plot_margins(root, out):
    """Worst '1' and '0' reads of the margin bench at ff_hot over 20 seeds, and ss_cold nominal."""
    runs = run_folders(root, "margin")
    seeds = [str(folder) for name, folder in runs.items() if name.startswith("ff_hot_sample_")]
    records, worst0, worst1 = margins.measure(seeds)
    print(f"plots.py: margin ff_hot, {len(records)} seeds: '0' {worst0[1]:.1f} mV at {worst0[0]}, "
          f"'1' {worst1[2]:.1f} mV at {worst1[0]}")
    cold = runs["ss_cold"]
    cold0, cold1, _ = margins.run_margins(cold)
    print(f"plots.py: margin ss_cold nominal: '0' {cold0:.1f} mV, '1' {cold1:.1f} mV")

    figure, (hot, cold_axes) = plt.subplots(1, 2, figsize=WIDE, sharey=True)
    margin_panel(hot, runs[worst1[0]], runs[worst0[0]], f"ff_hot, worst of {len(records)} seeds")
    margin_panel(cold_axes, cold, cold, "ss_cold, nominal")
    hot.set_ylabel("V")
    save(figure, out / "margins.png")


def plot_supply(root, out):
    """Access time and active power at tt against the supply."""
    access_runs = {supply_of(name): folder for name, folder in run_folders(root, "access").items()
                   if name.startswith("tt_vdd_")}
    power_runs = {supply_of(name): folder for name, folder in run_folders(root, "power").items()
                  if name.startswith("tt_vdd_")}

    def series(runs, name):
        points = []
        for supply, folder in sorted(runs.items()):
            try:
                points.append((supply, max(figures(folder)[name])))
            except (PlotError, KeyError) as reason:
                print(f"plots.py: {name} at {supply} V left out: {reason}", file=sys.stderr)
        if not points:
            raise PlotError(f"no {name} at tt")
        for supply, value in points:
            print(f"plots.py: tt, {supply} V: {name} {value:.4g}")
        return np.array(points)

    times = series(access_runs, "access_ns")
    power = series(power_runs, "power_uw")
    idle = series(power_runs, "idle_uw")

    figure, (left, right) = plt.subplots(1, 2, figsize=WIDE)
    left.plot(times[:, 0], times[:, 1], "o-", color="tab:blue")
    left.set_xlabel("supply (V)")
    left.set_ylabel("read access (ns)")
    left.set_title("Read access at tt, 27 C", fontsize=8)
    right.plot(power[:, 0], power[:, 1], "o-", color="tab:red", label="reads and writes, 1 MHz")
    right.plot(idle[:, 0], idle[:, 1], "s--", color="tab:gray", label="idle")
    right.set_xlabel("supply (V)")
    right.set_ylabel("power (uW)")
    right.set_title("Power at tt, 27 C", fontsize=8)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.set_xlim(0.44, 0.56)
        axes.set_ylim(bottom=0)
        axes.grid(alpha=0.3)
    save(figure, out / "supply.png")


def plot_butterfly(root, out):
    """Hold butterfly of the worst of the snm bench's seeds at fs_hot."""
    runs = {name: folder for name, folder in run_folders(root, "snm").items() if name.startswith("fs_hot")}
    margin_of = {}
    for name, folder in runs.items():
        try:
            margin_of[name] = snm.hold_snm(str(folder))
        except snm.CurveError as reason:
            raise PlotError(str(reason)) from None
    worst = min(margin_of, key=lambda name: margin_of[name][0])
    folder = runs[worst]
    low, zero, one = margin_of[worst]
    print(f"plots.py: snm fs_hot, {len(runs)} runs: worst {low * 1e3:.1f} mV at {worst}")

    forced_q, free_qb = snm.read_curve(str(folder / snm.CURVE_Q), "q")
    forced_qb, free_q = snm.read_curve(str(folder / snm.CURVE_QB), "qb")
    figure, axes = plt.subplots(figsize=(3.6, 3.5))
    axes.plot(forced_q, free_qb, color="tab:blue", label="QB against Q")
    axes.plot(free_q, forced_qb, color="tab:red", label="Q against QB")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Hold at fs_hot, 0.45 V ({worst})", fontsize=8)
    # label the lobes holding Q low (upper left) and Q high (lower right) with their squares' sides
    axes.text(0.04, 0.28, f"'0'\n{zero * 1e3:.0f} mV", fontsize=7)
    axes.text(0.27, 0.05, f"'1'\n{one * 1e3:.0f} mV", fontsize=7)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, out / "butterfly.png")


def plot_code(root, out):
    """Settled code and static code against corner, and at tt against temperature."""
    runs = run_folders(root, "calib")

    def codes(folder):
        found = figures(folder)
        if len(set(found["code"])) != 1:
            print(f"plots.py: {folder.name}: the two searches end at codes {found['code']}", file=sys.stderr)
        return found["code"][0], found["code_static"][0]

    temperatures = sorted((float(name.rpartition("_temp_")[2]), codes(folder))
                          for name, folder in runs.items() if name.startswith("tt_temp_"))
    by_corner = {}
    for corner in CORNERS:
        name = "tt_temp_27.0" if corner == "tt" else corner
        if name in runs:
            by_corner[corner] = codes(runs[name])
        else:
            print(f"plots.py: no calib run at {corner}", file=sys.stderr)
    for corner, (code, static) in by_corner.items():
        print(f"plots.py: calib {corner}: code {code:.0f}, code_static {static:.0f}")
    for temperature, (code, static) in temperatures:
        print(f"plots.py: calib tt, {temperature:.0f} C: code {code:.0f}, code_static {static:.0f}")

    figure, (left, right) = plt.subplots(1, 2, figsize=WIDE, sharey=True)
    names = list(by_corner)
    places = np.arange(len(names))
    left.plot(places - 0.08, [by_corner[name][0] for name in names], "o", color="tab:blue", label="search")
    left.plot(places + 0.08, [by_corner[name][1] for name in names], "s", mfc="none", color="tab:red",
              label="static, from operating points")
    left.set_xticks(places, names, fontsize=7)
    left.set_ylabel("code")
    left.set_title("Code at 0.45 V, each corner", fontsize=8)
    left.legend(fontsize=7, loc="upper left")
    left.set_ylim(-0.5, max(max(pair) for pair in by_corner.values()) + 1.5)
    right.plot([t for t, _ in temperatures], [c for _, (c, _) in temperatures], "o-", color="tab:blue")
    right.plot([t for t, _ in temperatures], [s for _, (_, s) in temperatures], "s--", mfc="none",
               color="tab:red")
    right.set_xlabel("temperature (C)")
    right.set_title("Code at tt, 0.45 V", fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    save(figure, out / "code.png")


PLOTS = {"read": plot_access, "margins": plot_margins, "supply": plot_supply,
         "butterfly": plot_butterfly, "code": plot_code}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of make sheet-runs")
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "sheet"), help="folder of signoff outputs")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--only", choices=list(PLOTS), action="append", help="make this plot alone")
    options = parser.parse_args()
    root, out = Path(options.runs), Path(options.out)
    failed = 0
    for name in options.only or list(PLOTS):
        try:
            PLOTS[name](root, out)
        except (PlotError, WaveformError, margins.MarginError, KeyError) as reason:
            print(f"plots.py: {name}: {reason}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
