# ============================================================================
# doc/plots.py                 datasheet plots from the last sign-off run
# ============================================================================
# Writes doc/img/*.png from the records that `signoff run signoff/shadrv.toml`
# leaves in build/signoff/shadrv/spec. The PNGs are generated files.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.waves import load  # noqa: E402

RUNS = Path("build/signoff/shadrv/spec")
IMAGES = Path("doc/img")


def burst_plot():
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    for axis, frequency, stop in ((axes[0], "300000.0", 60e-6), (axes[1], "40000.0", 400e-6)):
        cols = load(RUNS / f"burst/tt_fburst_{frequency}/burst.txt", ["outp", "outn"])
        keep = cols["time"] < stop
        time = cols["time"][keep] * 1e6
        axis.plot(time, cols["outp"][keep] - cols["outn"][keep], label="outp - outn", lw=0.8)
        axis.plot(time, cols["outp"][keep], label="outp", lw=0.6)
        axis.set_ylabel("V")
        axis.set_title(f"8-cycle burst at {float(frequency) / 1e3:.0f} kHz, tt, schematic", fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time (us)")
    axes[0].legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(IMAGES / "burst_tt.png", dpi=90)


def edge_plot():
    cols = load(RUNS / "skew/tt_fburst_300000.0_sample_1/skew.txt", ["outp", "outn"])
    time = cols["time"]
    rise = time[(cols["outp"] > 2.5)][0]
    second = time[(time > rise + 1.0 / 300e3 * 0.9) & (cols["outp"] > 2.5)][0]
    keep = (time > second - 100e-9) & (time < second + 200e-9)
    figure, axis = plt.subplots(figsize=(7, 3))
    for name in ("outp", "outn"):
        axis.plot((time[keep] - second) * 1e9, cols[name][keep], label=name)
    axis.axhline(2.5, color="grey", lw=0.5)
    axis.set_xlabel("time from outp's 50 % crossing (ns)")
    axis.set_ylabel("V")
    axis.set_title("second-cycle rising edge, 300 kHz load, tt, mismatch sample 1, schematic", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "edge_tt.png", dpi=90)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    burst_plot()
    edge_plot()
