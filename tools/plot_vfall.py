#!/usr/bin/env python3
"""Plot the thresholds of the reference and divider against temperature at the three corners."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "vfall_temp"
PLOT_PATH = ROOT / "doc" / "vfall_temp.png"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = tuple(range(0, 71, 10))
LINE = re.compile(r"^div_dc (\w+) temp=([-\d.]+): (.*)$")


def parse(text):
    """Figures of each 'div_dc CORNER temp=T: name=value ...' line, keyed by (corner, temperature)."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value.split("..")[0])
            except ValueError:
                raise ValueError(f"unreadable figure in: {line}") from None
        results[(match.group(1), float(match.group(2)))] = figures
    return results


def main():
    command = ["signoff", "sim", "signoff/ramis.toml", "div_dc", "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES), "--samples", "0",
               "--out", str(OUT_DIR)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        sys.stderr.write(run.stdout + run.stderr)
        return 1
    results = parse(run.stdout)
    missing = [(c, t) for c in CORNERS for t in TEMPERATURES if "falling_v" not in results.get((c, float(t)), {})]
    if missing:
        sys.stderr.write(f"no threshold for {missing}\n")
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in zip(CORNERS, ("k", "b", "r")):
        falling = [results[(corner, float(t))]["falling_v"] for t in TEMPERATURES]
        rising = [results[(corner, float(t))]["rising_v"] for t in TEMPERATURES]
        axis.plot(TEMPERATURES, falling, colour + "-o", markersize=3, label=f"{corner} falling")
        axis.plot(TEMPERATURES, rising, colour + "--", label=f"{corner} rising")
    axis.axhspan(0.93, 1.07, color="0.92", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply at the trip (V)")
    axis.set_title("Reference and divider at DC (schematic)", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(PLOT_PATH)
    for corner in CORNERS:
        values = " ".join(f"{results[(corner, float(t))]['falling_v']:.4f}" for t in TEMPERATURES)
        print(f"{corner} falling_v at {TEMPERATURES[0]} to {TEMPERATURES[-1]} C: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
