# ============================================================================
# model/longburst.py           long burst records through the model
# ============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from meas.waves import MeasureError

from . import measure
from .bench import MODEL_SECONDS, ROOT, BenchError, run_model

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FREQUENCIES = [40e3, 300e3]
SKEW_REPORT = os.path.join("build", "signoff", "shadrv", "spec", "values.csv")
CHANNEL_REPORT = os.path.join("build", "signoff", "core", "spec", "values.csv")
SETTLED_CYCLES = 100
PROBE = 0.01

DAMP_RUNS = os.path.join("build", "signoff", "shadrv", "spec", "damp")
DAMP_DECK = os.path.join(ROOT, "benches", "damp.sp")
LISTEN_SOURCES = [os.path.join(ROOT, "rtl", "shadrv_ctrl.sv"),
                  os.path.join(ROOT, "model", "shadrv_model.sv"),
                  os.path.join(ROOT, "model", "shadrv_listen_tb.sv")]
BURST_CYCLES = 8
HOLD_CLOCKS = {"brake": 32, "damped": 4}
LISTEN_CLOCKS = 32
SAMPLES_PER_PERIOD = 200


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


def damping_pair(text):
    frequency, length = text.split("=")
    return float(frequency), (float(length) * 1e-6, 0.0)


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


# ----------------------------------------------------------------------------
# Blind time in listen, braked and damped
# ----------------------------------------------------------------------------

def damping_length(frequency, values, cycles=BURST_CYCLES):
    """Inverted drive that brings the motional ring of a burst to zero, in s.

    A burst of cycles builds 1 - exp(-cycles / (f tau)) of the steady amplitude,
    with tau = 2 Lm / Rm, and anti-phase drive takes it through zero after
    tau ln(1 + built). The stop edge must end a low half of the inverted clock,
    so a length that ends in a high half is cut back to the end of the low
    half before it.
    """
    lm = values["bvd_lm_40k_mh" if frequency < 100e3 else "bvd_lm_300k_mh"] * 1e-3
    rm = values["bvd_rm_kohm"] * 1e3
    tau = 2 * lm / rm
    built = 1 - math.exp(-cycles / (frequency * tau))
    length = tau * math.log(1 + built)
    period = 1 / frequency
    whole = math.floor(length / period)
    remainder = length - whole * period
    if remainder <= 0:
        whole, remainder = whole - 1, period / 2
    remainder = min(remainder, period / 2)
    if whole < 0:
        raise BenchError(f"no damping length at {frequency:g} Hz")
    return whole * period + remainder


def run_listen(folder, params_path, record, load, frequency, damping, case, jump=0.0):
    """One 8-cycle burst with listen held high, into the count and listen."""
    folder, params_path, record = (os.path.abspath(path) for path in (folder, params_path, record))
    image = os.path.join(folder, "shadrv_listen_tb.vvp")
    if not os.path.exists(image):
        result = subprocess.run(["iverilog", "-g2012", "-o", image] + LISTEN_SOURCES,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog: {result.stderr.strip()}")
    period_ns = 1e9 / frequency
    listen_ns = (HOLD_CLOCKS[case] + 1 + LISTEN_CLOCKS) * period_ns
    arguments = ["vvp", "-n", image, f"+model_params={params_path}", f"+model_load={load}",
                 f"+fburst={frequency:.9g}", f"+cycles={BURST_CYCLES}",
                 f"+damping_ns={damping * 1e9:.6f}", f"+jump_ns={jump * 1e9:.6f}",
                 f"+listen_ns={listen_ns:.6f}",
                 f"+sample_ns={period_ns / SAMPLES_PER_PERIOD:.6f}",
                 f"+damped={int(case == 'damped')}", f"+record={record}"]
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                                timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired as expired:
        raise BenchError(f"vvp: no result in {MODEL_SECONDS} s") from expired
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        raise BenchError(f"vvp: {(result.stdout + result.stderr).strip()}")
    return measure.blind_time(measure.load(record, ["outp", "outn", "up_a", "up_b", "down_a"]))


def blind_run(corner, source, out, damping):
    folder = os.path.join(out, corner, "listen")
    os.makedirs(folder, exist_ok=True)
    values, _ = read_params(source)
    results = []
    for frequency in FREQUENCIES:
        tag = f"{frequency / 1e3:g}k"
        load = "bvd40" if frequency < 100e3 else "bvd300"
        length, jump = damping[frequency]
        cases = {}
        for case, inverted in (("brake", 0.0), ("damped", length)):
            # A ring that never settles in the record is a result of the run, so
            # it is kept and printed, and the run then ends with an error.
            try:
                cases[case] = run_listen(folder, source, os.path.join(folder, f"{case}_{tag}.txt"),
                                         load, frequency, inverted, case, jump)
            except MeasureError as problem:
                cases[case] = {"error": str(problem)}
        results.append((frequency, length, jump, damping_length(frequency, values), cases))
    return corner, results


def transistor_blind(folder=DAMP_RUNS):
    """Blind times at tt printed by the damp bench in the last sign-off run, by
    frequency and case, and a sentence on where they came from or why there are none."""
    if not os.path.isdir(folder):
        return {}, f"no damp runs under {folder}"
    found = {}
    for frequency in FREQUENCIES:
        path = os.path.join(folder, f"tt_fburst_{frequency:.1f}", "post.log")
        if not os.path.exists(path):
            continue
        figures = {}
        with open(path) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if not match:
                    raise BenchError(f"{path}: unreadable line '{line.strip()}'")
                figures[match.group(1)] = float(match.group(2))
        for case in ("brake", "damped"):
            name = f"blind_{case}_us"
            if name not in figures:
                raise BenchError(f"{path}: no {name}")
            found[(frequency, case)] = figures[name]
    if not found:
        return {}, f"no tt run of the damp bench under {folder}"
    return found, f"the damp bench's tt runs under {folder}"


def bench_drive(deck=DAMP_DECK):
    """Inverted drive of the damp bench's deck, by frequency: the length from
    the skipped edge to the stop edge and the lengthening of the long half
    period at the phase jump, in s."""
    with open(deck) as handle:
        text = handle.read()
    drive = {}
    for name in ("damping", "jump"):
        match = re.search(rf"^\.param {name}\s*=\s*{{fburst < 100e3 \? (\S+) : (\S+)}}$",
                          text, re.M)
        if not match:
            raise BenchError(f"{deck}: no .param {name} in the expected form")
        drive[name] = [spice_seconds(value) for value in match.groups()]
    return {40e3: (drive["damping"][0], drive["jump"][0]),
            300e3: (drive["damping"][1], drive["jump"][1])}


def spice_seconds(text):
    match = re.fullmatch(r"([0-9.]+)(u?)", text)
    if not match:
        raise BenchError(f"'{text}' is not a time in us")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def print_blind(outcomes, transistors, source):
    print(f"\nblind time in listen, last drive edge to outp within +-{measure.LISTEN_BAND:g} V "
          f"(model; brake count {HOLD_CLOCKS['brake']}, damped count {HOLD_CLOCKS['damped']}; "
          f"damping and jump as the damp bench, estimate from the load's time constant)")
    print(f"{'corner':<8} {'kHz':>4} {'damping us':>10} {'jump us':>7} {'estimate us':>11} "
          f"{'brake us':>9} {'damped us':>9} {'peak damped mV':>14}")
    problems = []
    for corner, results in outcomes:
        for frequency, length, jump, estimate, cases in results:
            cells = []
            for case in ("brake", "damped"):
                if "error" in cases[case]:
                    cells.append(f"{'failed':>9}")
                    problems.append(f"{corner} {frequency / 1e3:g} kHz {case}: {cases[case]['error']}")
                else:
                    cells.append(f"{cases[case]['blind'] * 1e6:9.1f}")
            peak = cases["damped"].get("peak")
            print(f"{corner:<8} {frequency / 1e3:4.0f} {length * 1e6:10.3f} {jump * 1e6:7.3f} "
                  f"{estimate * 1e6:11.3f} {cells[0]} {cells[1]} "
                  + (f"{peak * 1e3:14.1f}" if peak is not None else f"{'':>14}"))
    for problem in problems:
        print(f"  {problem}")
    if not transistors:
        print(f"transistors at tt: none ({source})")
        return problems
    for frequency in FREQUENCIES:
        cells = []
        for case in ("brake", "damped"):
            value = transistors.get((frequency, case))
            cells.append(f"{value:9.1f}" if value is not None else f"{'absent':>9}")
        print(f"{'tt spice':<8} {frequency / 1e3:4.0f} {'':>10} {'':>7} {'':>11} "
              f"{cells[0]} {cells[1]}")
    print(f"transistors from {source}")
    return problems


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
    parser.add_argument("--damping", action="append", default=[], type=damping_pair,
                        help="HZ=US, inverted drive before the stop edge, with no jump "
                             "(default: the damp bench's)")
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

    damping = bench_drive() | dict(args.damping)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        blind = list(pool.map(lambda corner: blind_run(
            corner, os.path.join(args.params, corner, "model_params.txt"), args.out, damping),
            corners))
    transistors, source = transistor_blind()
    if print_blind(blind, transistors, source):
        raise BenchError("a blind time could not be measured, see the table")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError, ValueError) as problem:
        print(f"longburst: {problem}", file=sys.stderr)
        sys.exit(1)
