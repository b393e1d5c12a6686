# ============================================================================
# model/longburst.py           long burst records through the model
# ============================================================================

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from meas.waves import MeasureError

from . import measure
from .bench import BenchError, run_model

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FREQUENCIES = [40e3, 300e3]
SKEW_REPORT = os.path.join("build", "signoff", "shadrv", "spec", "values.csv")
CHANNEL_REPORT = os.path.join("build", "signoff", "core", "spec", "values.csv")
SETTLED_CYCLES = 100
PROBE = 0.01


# ----------------------------------------------------------------------------
# Mismatch figures: sign-off reports or arguments
# ----------------------------------------------------------------------------

def worst_bounds(path, rows):
    """Per corner and row, the 3-sigma bound of largest size over every frequency."""
    found = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] not in rows:
                continue
            corner = entry["where"].split()[0].rstrip(",")
            value = float(entry["value"])
            key = (corner, entry["row"])
            if key not in found or abs(value) > abs(found[key][0]):
                found[key] = (value, entry.get("netlist", ""))
    return found


def pair(text):
    corner, values = text.split("=")
    rise, fall = (float(value) for value in values.split(","))
    return corner, (rise, fall)


def mismatch_figures(corners, given, report, rows, what):
    """(rise, fall) in ns and a note on where they came from, for each corner."""
    figures = {}
    bounds = worst_bounds(report, rows) if os.path.exists(report) else {}
    for corner in corners:
        if corner in given:
            figures[corner] = (given[corner], "given")
            continue
        values = [bounds.get((corner, row)) for row in rows]
        if all(values):
            netlist = values[0][1]
            figures[corner] = ((values[0][0], values[1][0]), f"{report} ({netlist})")
            continue
        # a corner that the report does not hold takes the largest of those it does
        others = [bounds.get((other, row)) for other in CORNERS for row in rows]
        if not any(others):
            raise BenchError(f"no {what} for {corner}: give it as {corner}=RISE,FALL "
                             f"or run the sign-off that writes {report}")
        worst = {row: max((bounds[(other, row)][0] for other in CORNERS
                           if (other, row) in bounds), key=abs) for row in rows}
        figures[corner] = ((worst[rows[0]], worst[rows[1]]),
                           f"{report}, largest of its corners (none at {corner})")
    return figures


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def read_params(path):
    values, lines = {}, []
    with open(path) as handle:
        for line in handle:
            lines.append(line.rstrip("\n"))
            fields = line.split()
            if len(fields) >= 2 and not fields[0].startswith("#"):
                values[fields[0]] = float(fields[1])
    return values, lines


def write_with(path, lines, changes):
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] in changes:
            line = f"{fields[0]:<30} {changes[fields[0]]:.9g}"
        out.append(line)
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def channel_nominal(values):
    """Channel A less channel B, request to 5 V phase, on a handover."""
    def rise(this, other):
        return (values[f"core_request_off_{other}_ns"] + values[f"core_line_fall_{other}_ns"]
                + values[f"core_release_{this}_ns"] + values[f"core_shift_rise_{this}_ns"])

    def fall(this):
        return values[f"core_request_off_{this}_ns"] + values[f"core_shift_fall_{this}_ns"]

    return rise("a", "b") - rise("b", "a"), fall("a") - fall("b")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def model_skew(folder, params, lines, changes, tag):
    path = os.path.join(folder, f"params_{tag}.txt")
    write_with(path, lines, changes)
    record = os.path.join(folder, f"edges_{tag}.txt")
    run_model(folder, path, record, "bvd300", 300e3, 2000, 2)
    delays = measure.leg_delays(measure.load(record, ["req_a", "req_b", "outp", "outn",
                                                      "vdd", "vddl"]), 2)
    return (delays["leg_a_rise_ns"] - delays["leg_b_fall_ns"],
            delays["leg_a_fall_ns"] - delays["leg_b_rise_ns"])


def corner_run(corner, source, skew, channel, out, cycles):
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    values, lines = read_params(source)
    changes = {"mismatch_channel_rise_ns": 0.0, "mismatch_channel_fall_ns": 0.0,
               "mismatch_up_a_scale": 1.0, "mismatch_down_a_scale": 1.0}

    # channel difference on top of the characterised one
    if channel is not None:
        nominal_rise, nominal_fall = channel_nominal(values)
        changes["mismatch_channel_rise_ns"] = channel[0] - nominal_rise
        changes["mismatch_channel_fall_ns"] = channel[1] - nominal_fall

    # Skew comes from leg A's branch resistances: a stronger pull-up moves the
    # rising crossing of outp earlier against outn's falling one. Each scale is
    # found by secant steps on the model's own skew.
    reached = model_skew(folder, values, lines, changes, "base")
    if skew is not None:
        probe = model_skew(folder, values, lines,
                           dict(changes, mismatch_up_a_scale=1 + PROBE,
                                mismatch_down_a_scale=1 + PROBE), "probe")
        slopes = [(probe[index] - reached[index]) / PROBE for index in (0, 1)]
        if min(abs(slope) for slope in slopes) < 1e-3:
            raise BenchError(f"{corner}: skew does not follow leg A's resistances")
        for attempt in range(2):
            for index, name in ((0, "mismatch_up_a_scale"), (1, "mismatch_down_a_scale")):
                changes[name] += (skew[index] - reached[index]) / slopes[index]
            reached = model_skew(folder, values, lines, changes, f"applied{attempt}")

    results = []
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e3:g}k"
        path = os.path.join(folder, f"params_{tag}.txt")
        write_with(path, lines, changes)
        record = os.path.join(folder, f"burst_{tag}.txt")
        period_ns = 1e9 / frequency
        run_model(folder, path, record, "bvd40" if frequency < 100e3 else "bvd300",
                  frequency, 2000, cycles)
        cols = measure.load(record, ["outp", "outn"])
        amplitudes = measure.harmonics(cols["time"], cols["outp"] - cols["outn"], frequency,
                                       2e-6 + SETTLED_CYCLES / frequency,
                                       cycles - SETTLED_CYCLES)
        results.append((frequency, measure.content_db(amplitudes), amplitudes[1]))
    return corner, changes, reached, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.longburst")
    parser.add_argument("--params", required=True,
                        help="folder with CORNER/model_params.txt from the model bench")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--skew", action="append", default=[], type=pair,
                        help="CORNER=RISE,FALL in ns, outp less outn")
    parser.add_argument("--channel", action="append", default=[], type=pair,
                        help="CORNER=RISE,FALL in ns, core channel A less B")
    parser.add_argument("--nominal", action="store_true",
                        help="no mismatch, the characterised legs alone")
    args = parser.parse_args(argv)
    corners = args.corner.split(",")
    if args.cycles <= SETTLED_CYCLES:
        raise BenchError(f"at least {SETTLED_CYCLES + 1} cycles are needed")

    if args.nominal:
        skews = channels = {corner: (None, "none") for corner in corners}
        print("no mismatch applied")
    else:
        skews = mismatch_figures(corners, dict(args.skew), SKEW_REPORT,
                                 ["skew_rise", "skew_fall"], "skew")
        channels = mismatch_figures(corners, dict(args.channel), CHANNEL_REPORT,
                                    ["channel_delay_rise", "channel_delay_fall"],
                                    "channel difference")
        for corner in corners:
            print(f"{corner}: skew rise {skews[corner][0][0]:+.3f} fall {skews[corner][0][1]:+.3f}"
                  f" ns from {skews[corner][1]}; channel rise {channels[corner][0][0]:+.3f} "
                  f"fall {channels[corner][0][1]:+.3f} ns from {channels[corner][1]}")

    def job(corner):
        source = os.path.join(args.params, corner, "model_params.txt")
        return corner_run(corner, source, skews[corner][0], channels[corner][0],
                          args.out, args.cycles)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(job, corners))

    print(f"\n{'corner':<8} {'kHz':>4} {'skew rise':>10} {'skew fall':>10} {'fund V':>7} "
          f"{'DC dB':>7} {'H2 dB':>7} {'H4 dB':>7}")
    for corner, changes, reached, results in outcomes:
        for frequency, content, fundamental in results:
            print(f"{corner:<8} {frequency / 1e3:4.0f} {reached[0]:+10.3f} {reached[1]:+10.3f} "
                  f"{fundamental:7.3f} {content[0]:7.1f} {content[2]:7.1f} {content[4]:7.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"longburst: {problem}", file=sys.stderr)
        sys.exit(1)
