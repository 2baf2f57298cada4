"""Generates doc/tuning_curves.png from the tuning.csv files that
`signoff sim signoff/lulsa.toml vco --corner X` leaves in build/signoff/lulsa.sim.vco/spec/vco/X/
for X = tt, ss_hot and ff_cold."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/lulsa.sim.vco/spec/vco"
OUTPUT = ROOT / "doc/tuning_curves.png"
CORNERS = ("tt", "ss_hot", "ff_cold")
WINDOW_GHZ = (3.92, 4.08)
LOCK_RANGE_V = (0.45, 1.25)
MIN_POINTS = 7


def read_table(path):
    curves = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if not curves:
        raise ValueError(f"{path} holds no tuning points")
    for band, points in curves.items():
        if len(points) < MIN_POINTS:
            raise ValueError(f"{path} holds {len(points)} points of band {band}, {MIN_POINTS} needed")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    tables = {}
    for corner in CORNERS:
        path = RUNS / corner / "tuning.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run the vco bench at {corner} first")
        tables[corner] = read_table(path)

    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True, dpi=90)
    for axis, corner in zip(axes, CORNERS):
        axis.axhspan(*WINDOW_GHZ, color="0.85", zorder=0)
        for vctrl in LOCK_RANGE_V:
            axis.axvline(vctrl, color="0.5", linewidth=0.6, linestyle="--", zorder=0)
        for band, points in sorted(tables[corner].items()):
            voltages, frequencies = zip(*points)
            axis.plot(voltages, frequencies, marker=".", linewidth=1, label=str(band))
        axis.set_title(corner)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(title="band", fontsize=6, title_fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} KiB)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
