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
from meas.figures import blind_time  # noqa: E402
from meas.waves import crossings, load  # noqa: E402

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
        axis.set_title(f"8-cycle burst at {float(frequency) / 1e3:.0f} kHz, tt, every block extracted", fontsize=9)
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
    axis.set_title("second-cycle rising edge, 300 kHz load, tt, mismatch sample 1, every block extracted", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "edge_tt.png", dpi=90)


def skew_plot():
    import re

    corners = ("tt", "ss_cold", "ss_hot", "ff_cold")
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), sharey=True)
    for axis, name in zip(axes, ("skew_rise_ns", "skew_fall_ns")):
        for index, corner in enumerate(corners):
            for offset, frequency in ((-0.12, "40000.0"), (0.12, "300000.0")):
                values = []
                for folder in sorted((RUNS / "skew").glob(f"{corner}_fburst_{frequency}_sample_*")):
                    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", (folder / "post.log").read_text(), re.M)
                    values += [float(found[-1])] if found else []
                axis.plot([index + offset] * len(values), values, "o", ms=2.5,
                          color="C0" if frequency == "40000.0" else "C1",
                          label=f"{float(frequency) / 1e3:.0f} kHz" if index == 0 else None)
        axis.set_xticks(range(len(corners)), corners, fontsize=8)
        axis.axhline(0, color="grey", lw=0.5)
        axis.set_title(name.replace("_ns", "").replace("_", " ") + ", 30 samples", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ns")
    axes[0].legend(fontsize=8)
    figure.suptitle("leg-to-leg skew over mismatch, every block extracted (limit 5 ns)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "skew_samples.png", dpi=90)


def gate_plot():
    cols = load(RUNS / "deadtime/tt/deadtime.txt", ["gpa", "gna", "gpb", "gnb"])
    time = cols["time"]
    gpb = cols["gpb"]
    crossings = time[1:][(gpb[1:] - 2.5) * (gpb[:-1] - 2.5) < 0]
    start = crossings[1] - 20e-9
    keep = (time > start) & (time < start + 60e-9)
    figure, axis = plt.subplots(figsize=(7, 3))
    for name, label in (("gpa", "gp, leg A (low turns on)"), ("gna", "gn, leg A"),
                        ("gpb", "gp, leg B (low turns on)"), ("gnb", "gn, leg B")):
        axis.plot((time[keep] - start) * 1e9, cols[name][keep], label=label, lw=0.9)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("output-device gates at a mid-burst phase change, 300 kHz, tt, every block extracted", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "gates_tt.png", dpi=90)


def model_plot():
    import numpy as np

    folder = RUNS / "model/tt"
    model = np.loadtxt(folder / "model.txt", skiprows=1)
    whole = load(folder / "whole.txt", ["req_a", "outp", "outn"])

    def second_rise(time, request, level):
        rises = time[1:][(request[1:] >= level) & (request[:-1] < level)]
        return rises[1]

    figure, axis = plt.subplots(figsize=(7, 3))
    start = second_rise(whole["time"], whole["req_a"], 0.9)
    keep = (whole["time"] > start - 10e-9) & (whole["time"] < start + 140e-9)
    for name in ("outp", "outn"):
        axis.plot((whole["time"][keep] - start) * 1e9, whole[name][keep], lw=1.6, alpha=0.6,
                  label=f"{name}, transistors")
    start = second_rise(model[:, 0], model[:, 1], 0.5)
    keep = (model[:, 0] > start - 10e-9) & (model[:, 0] < start + 140e-9)
    for column, name in ((3, "outp"), (4, "outn")):
        axis.plot((model[keep, 0] - start) * 1e9, model[keep, column], "--", lw=1.0,
                  label=f"{name}, model")
    axis.set_xlabel("time from req_a rising (ns)")
    axis.set_ylabel("V")
    axis.set_title("model against transistors, second-cycle edge, 300 kHz load, tt", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_edge_tt.png", dpi=90)


def damp_plot():
    names = ["outp", "outn", "gpa", "gna", "gpb", "gnb", "vdd", "damped"]
    cols = load(RUNS / "damp/tt_fburst_40000.0/damp.txt", names)
    time = cols["time"]
    split = crossings(time, cols["damped"], cols["damped"].max() / 2, "rise")[0]
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for axis, case, start, stop in ((axes[0], "braked, count of 32", time[0], split),
                                    (axes[1], "damped, count of 4", split, time[-1])):
        last_edge, release, settle, _ = blind_time(cols, start, stop)
        keep = (time > last_edge) & (time < stop)
        shifted = (time[keep] - last_edge) * 1e6
        axis.plot(shifted, cols["outp"][keep], label="outp", lw=0.8)
        for level in (-0.1, 0.1):
            axis.axhline(level, color="grey", lw=0.5)
        axis.axvline((release - last_edge) * 1e6, color="grey", lw=0.6, ls="--")
        axis.set_ylim(-0.25, 0.25)
        axis.set_ylabel("V")
        axis.set_title(f"{case}: leg A released {(release - last_edge) * 1e6:.0f} us after the last "
                       f"drive edge, blind {(settle - last_edge) * 1e6:.0f} us", fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time from the last drive edge (us), 40 kHz load, tt, every block extracted")
    figure.tight_layout()
    figure.savefig(IMAGES / "damp_tt.png", dpi=90)


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    burst_plot()
    edge_plot()
    skew_plot()
    gate_plot()
    model_plot()
    damp_plot()
