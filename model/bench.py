# ============================================================================
# model/bench.py               model agreement with the transistors
# ============================================================================

import math
import os
import re
import subprocess
import sys

from meas.waves import MeasureError

from . import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
SOURCES = [os.path.join(ROOT, "model", "shadrv_model.sv"),
           os.path.join(ROOT, "model", "shadrv_model_tb.sv")]

DECK_SECONDS = 1800
MODEL_SECONDS = 3600

FREQUENCY = 300e3
START_NS = 2000
CYCLES = 2

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Wire loads of the top level
# ----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"cannot read the SPICE value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_loads(path=os.path.join(ROOT, "spice", "shadrv.spice")):
    """The top level's estimated wire capacitors, by the net that they load."""
    loads = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0].lower().startswith("c") and fields[2] == "vss":
                loads[fields[1]] = spice_number(fields[3])
    wanted = {"cw_phase": "phase_a", "cw_gate": "gpa", "cw_control": "en_p", "cw_out": "outp"}
    missing = [net for net in wanted.values() if net not in loads]
    if missing:
        raise BenchError(f"{path}: no wire load on {', '.join(missing)}")
    return {name: loads[net] for name, net in wanted.items()}


# ----------------------------------------------------------------------------
# ngspice and Icarus runs
# ----------------------------------------------------------------------------

FAILURE = re.compile(r"^\s*(?:error\b|.*timestep too small|.*simulation\(s\) aborted).*$",
                     re.IGNORECASE | re.MULTILINE)


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                     "set numdgt=10\nset ngbehavior=hsa\n")


def run_deck(name, folder, header, netlist, params):
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    text = (text.replace("$HEADER", header).replace("$NETLIST", netlist)
            .replace("$ROOT", ROOT))
    lines = text.split("\n")
    settings = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    if settings:
        lines.insert(1, f".param {settings}")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))

    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=DECK_SECONDS)
        except subprocess.TimeoutExpired as expired:
            raise BenchError(f"ngspice {name}: no result in {DECK_SECONDS} s") from expired
    with open(log) as handle:
        found = FAILURE.search(handle.read())
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {result.returncode}"
        raise BenchError(f"ngspice {name}: {reason} (see {log})")


def run_model(folder, params_path, record, load, frequency, start_ns, cycles, sample_ns=0.0):
    folder, params_path, record = (os.path.abspath(path) for path in (folder, params_path, record))
    image = os.path.join(folder, "shadrv_model_tb.vvp")
    if not os.path.exists(image):
        result = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog: {result.stderr.strip()}")
    arguments = ["vvp", "-n", image, f"+model_params={params_path}", f"+model_load={load}",
                 f"+fburst={frequency:.9g}", f"+start_ns={start_ns:.9g}", f"+cycles={cycles}",
                 f"+record={record}", f"+sample_ns={sample_ns:.9g}"]
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True,
                                timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired as expired:
        raise BenchError(f"vvp: no result in {MODEL_SECONDS} s") from expired
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stderr.lower():
        raise BenchError(f"vvp: {(result.stdout + result.stderr).strip()}")


# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

CONSTANTS = [
    ("# transducer bench model and tester load", None),
    ("bvd_c0_nf", 1.0),
    ("bvd_cm_nf", 0.1),
    ("bvd_rm_kohm", 2.0),
    ("bvd_lm_40k_mh", 158.0),
    ("bvd_lm_300k_mh", 2.81),
    ("tester_pf", 50.0),
    ("# mismatch on top of the characterised legs, none here", None),
    ("mismatch_channel_rise_ns", 0.0),
    ("mismatch_channel_fall_ns", 0.0),
    ("mismatch_up_a_scale", 1.0),
    ("mismatch_down_a_scale", 1.0),
    # A 0.1 ns first step growing by 10 % a step moves the 300 kHz leg delays
    # by under 0.01 ns against a 0.01 ns step growing by 1 %, up to 1 ns.
    ("# integration: first step after each corner, growth, longest step", None),
    ("step_fine_ns", 0.1),
    ("step_growth", 1.1),
    ("step_coarse_ns", 5.0),
]


def characterise(folder, header, netlist, vdd, vddl):
    wires = wire_loads()
    run_deck("core", folder, header, netlist, {"cw_phase": wires["cw_phase"]})
    run_deck("leg", folder, header, netlist, {key: wires[key] for key in
                                              ("cw_phase", "cw_gate", "cw_control")})
    run_deck("bridge", folder, header, netlist, {})
    run_deck("sense", folder, header, netlist, {})

    def path(name):
        return os.path.join(folder, name)

    figures = {"vdd": vdd}
    figures.update(measure.core(measure.load(path("core.txt"), [
        "req_a", "req_b", "phase18_a", "phase18_b", "delayed_a", "delayed_b",
        "phase_a", "phase_b", "vdd", "vddl"])))
    figures.update(measure.leg(measure.load(path("leg.txt"), [
        "up", "dn", "brake", "enable_n", "enable_p", "gp", "gn", "iout", "vdd", "vddl"])))
    with open(path("bridge_ac.txt")) as handle:
        match = re.search(r"coff\s*=\s*(\S+)", handle.read())
    if not match:
        raise MeasureError("bridge_ac.txt: no coff")
    figures.update(measure.bridge(
        measure.load(path("bridge_dc.txt"), ["vout", "iup", "idown", "ibleed"], scale="v-sweep"),
        float(match.group(1)),
        measure.load(path("bridge_tran.txt"), ["bleed", "isink", "vddl"]), vdd))
    figures.update(measure.sense(measure.load(path("sense.txt"), [
        "out", "sense", "ileg", "vdd", "vddl"])))
    figures["wire_out_pf"] = wires["cw_out"] * 1e12

    # the outputs hold their operating point until every path has settled twice over
    longest = max(value for name, value in figures.items() if name.endswith("_ns"))
    figures["settle_ns"] = max(200.0, 100.0 * math.ceil(2 * longest / 100.0))
    return figures


GROUPS = [
    ("supply", ["vdd"]),
    ("core, request to phase", ["core_"]),
    ("predriver, phase and control pins to the gates", ["pre_", "control_"]),
    ("half-bridge, gate to conduction, branches and bleed", ["bridge_", "bleed_", "wire_"]),
    ("sense", ["sense_"]),
    ("outputs held at their operating point until", ["settle_ns"]),
]


def write_params(path, figures, title):
    lines = [f"# {title}"]
    taken = set()
    for heading, prefixes in GROUPS:
        lines.append(f"# {heading}")
        for name in sorted(figures):
            if name not in taken and any(name.startswith(prefix) for prefix in prefixes):
                lines.append(f"{name:<30} {figures[name]:.6g}")
                taken.add(name)
    left = sorted(set(figures) - taken)
    if left:
        raise BenchError(f"figures with no group: {', '.join(left)}")
    for name, value in CONSTANTS:
        lines.append(name if value is None else f"{name:<30} {value:g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd, vddl = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDL"])
    write_spiceinit(folder)

    figures = characterise(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddl)
    params_path = os.path.join(folder, "model_params.txt")
    write_params(params_path, figures,
                 f"shadrv model parameters, corner {env['SIGNOFF_CORNER']}, "
                 "characterised by model/bench.py")

    record = os.path.join(folder, "model.txt")
    run_model(folder, params_path, record, "bvd300", FREQUENCY, START_NS, CYCLES)
    run_deck("whole", folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
             {"fburst": FREQUENCY, "start": START_NS * 1e-9, "cycles": CYCLES, "step": 0.5e-9})

    needed = ["req_a", "req_b", "outp", "outn", "vdd", "vddl"]
    model = measure.leg_delays(measure.load(record, needed), CYCLES)
    transistors = measure.leg_delays(measure.load(os.path.join(folder, "whole.txt"), needed),
                                     CYCLES)
    error = measure.delay_error_pct(model, transistors)

    for name in measure.LEGS:
        stem = name[:-3]
        print(f"{stem}_model_ns = {model[name]:.6g}")
        print(f"{stem}_spice_ns = {transistors[name]:.6g}")
    print(f"delay_error_pct = {error:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
