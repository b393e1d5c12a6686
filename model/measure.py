# ============================================================================
# model/measure.py             block figures and leg delays from records
# ============================================================================

import numpy as np

from meas.waves import MeasureError, crossings, load

NS = 1e9


def level(cols, name):
    return float(np.median(cols[name]))


def nth_crossing(cols, name, threshold, edge, count):
    times = crossings(cols["time"], cols[name], threshold, edge)
    if len(times) < count:
        raise MeasureError(f"{name} {edge}: {len(times)} crossings, {count} needed")
    return float(times[count - 1])


def response(cols, name, threshold, edge, after, within):
    """First crossing of name after the time after, no later than within seconds."""
    times = crossings(cols["time"], cols[name], threshold, edge)
    later = times[(times > after) & (times <= after + within)]
    if len(later) == 0:
        raise MeasureError(f"{name} {edge}: no crossing within {within * NS:g} ns "
                           f"of {after * NS:g} ns")
    return float(later[0])


def mean_over(cols, name, start, stop):
    inside = (cols["time"] >= start) & (cols["time"] <= stop)
    if not np.any(inside):
        raise MeasureError(f"{name}: no samples between {start * NS:g} and {stop * NS:g} ns")
    return float(np.mean(cols[name][inside]))


# ----------------------------------------------------------------------------
# Core: request and release into each NOR, delay line, shifter
# ----------------------------------------------------------------------------

def core(cols):
    """Each channel rises alone first and by handover second, with the other falling."""
    vdd, vddl = level(cols, "vdd"), level(cols, "vddl")
    window = 200e-9
    figures = {}
    for this, other in (("a", "b"), ("b", "a")):
        req, phase18 = f"req_{this}", f"phase18_{this}"
        delayed, phase = f"delayed_{this}", f"phase_{this}"

        alone = nth_crossing(cols, req, vddl / 2, "rise", 1)
        alone_on = response(cols, phase18, vddl / 2, "rise", alone, window)
        handover = nth_crossing(cols, req, vddl / 2, "rise", 2)
        released = response(cols, f"delayed_{other}", vddl / 2, "fall", handover, window)
        handover_on = response(cols, phase18, vddl / 2, "rise", released, window)
        request_off = response(cols, req, vddl / 2, "fall", handover, 2 * window)
        handover_off = response(cols, phase18, vddl / 2, "fall", request_off, window)

        figures[f"core_request_on_{this}_ns"] = (alone_on - alone) * NS
        figures[f"core_release_{this}_ns"] = (handover_on - released) * NS
        figures[f"core_request_off_{this}_ns"] = (handover_off - request_off) * NS
        figures[f"core_line_rise_{this}_ns"] = (
            response(cols, delayed, vddl / 2, "rise", handover_on, window) - handover_on) * NS
        figures[f"core_line_fall_{this}_ns"] = (
            response(cols, delayed, vddl / 2, "fall", handover_off, window) - handover_off) * NS
        figures[f"core_shift_rise_{this}_ns"] = (
            response(cols, phase, vdd / 2, "rise", handover_on, window) - handover_on) * NS
        figures[f"core_shift_fall_{this}_ns"] = (
            response(cols, phase, vdd / 2, "fall", handover_off, window) - handover_off) * NS
    return figures


# ----------------------------------------------------------------------------
# Leg: predriver delays and the half-bridge's conduction edges
# ----------------------------------------------------------------------------

def conduction(cols, name, gate_time, on, full, window):
    """Delay from a gate crossing to half conduction, and the 10-90 % time."""
    fraction = cols["iout"] / full
    edge = "rise" if on else "fall"
    marks = {}
    for share in (0.1, 0.5, 0.9):
        found = crossings(cols["time"], fraction, share, edge)
        near = found[np.abs(found - gate_time) <= window]
        if len(near) == 0:
            raise MeasureError(f"{name}: no {share:.0%} conduction within {window * NS:g} ns "
                               f"of the gate at {gate_time * NS:g} ns")
        marks[share] = float(near[np.argmin(np.abs(near - gate_time))])
    return (marks[0.5] - gate_time) * NS, abs(marks[0.9] - marks[0.1]) * NS


def leg(cols):
    """Phases, then brake and enables, each from its pin to the gate it moves."""
    vdd, vddl = level(cols, "vdd"), level(cols, "vddl")
    window = 100e-9
    figures = {}

    def gate_delay(name, cause, cause_edge, gate, gate_edge):
        threshold = vdd / 2 if cause in ("up", "dn") else vddl / 2
        start = nth_crossing(cols, cause, threshold, cause_edge, 1)
        end = response(cols, gate, vdd / 2, gate_edge, start, window)
        figures[name] = (end - start) * NS
        return end

    up_on = gate_delay("pre_up_on_ns", "up", "rise", "gp", "fall")
    up_off = gate_delay("pre_up_off_ns", "up", "fall", "gp", "rise")
    down_on = gate_delay("pre_down_on_ns", "dn", "rise", "gn", "rise")
    down_off = gate_delay("pre_down_off_ns", "dn", "fall", "gn", "fall")
    gate_delay("control_brake_on_ns", "brake", "rise", "gn", "rise")
    gate_delay("control_brake_off_ns", "brake", "fall", "gn", "fall")
    gate_delay("control_enable_n_on_ns", "enable_n", "rise", "gn", "rise")
    gate_delay("control_enable_n_off_ns", "enable_n", "fall", "gn", "fall")
    gate_delay("control_enable_p_on_ns", "enable_p", "rise", "gp", "fall")
    gate_delay("control_enable_p_off_ns", "enable_p", "fall", "gp", "rise")

    # full conduction just before each device is released
    up_full = mean_over(cols, "iout", up_off - 20e-9, up_off - 5e-9)
    down_full = mean_over(cols, "iout", down_off - 20e-9, down_off - 5e-9)
    if not (up_full > 0 and down_full < 0):
        raise MeasureError(f"branch currents {up_full:g} and {down_full:g} A have the wrong sign")

    for name, gate_time, on, full in (("up_on", up_on, True, up_full),
                                      ("up_off", up_off, False, up_full),
                                      ("down_on", down_on, True, down_full),
                                      ("down_off", down_off, False, down_full)):
        delay, width = conduction(cols, name, gate_time, on, full, 10e-9)
        figures[f"bridge_{name}_ns"] = delay
        figures[f"bridge_{name}_edge_ns"] = width
    return figures


# ----------------------------------------------------------------------------
# Half-bridge: branch resistance, off-state capacitance, bleed
# ----------------------------------------------------------------------------

def resistance_line(drop, current, vdd):
    """Least-squares R = r_mid + slope (drop - vdd/2) over drops from 0.1 vdd to vdd."""
    use = (drop >= 0.1 * vdd) & (drop <= vdd)
    if np.count_nonzero(use) < 5:
        raise MeasureError("too few points on the branch sweep")
    if np.any(current[use] <= 0):
        raise MeasureError("branch current does not follow its drop")
    slope, r_mid = np.polyfit(drop[use] - vdd / 2, drop[use] / current[use], 1)
    return float(r_mid), float(slope)


def bridge(dc, capacitance, tran, vdd):
    """Sweeps of one half-bridge in each state, its off capacitance and a bleed step."""
    vout = dc["vout"]
    if np.any(np.diff(vout) <= 0) or vout[0] > -0.2 or vout[-1] < vdd:
        raise MeasureError(f"the sweep does not run up from -0.2 V to {vdd:g} V")
    figures = {}

    # i(V) reads the current into the half-bridge's output
    r_mid, slope = resistance_line(vdd - vout, -dc["iup"], vdd)
    figures["bridge_up_ohm"], figures["bridge_up_slope_ohm_per_v"] = r_mid, slope
    r_mid, slope = resistance_line(vout, dc["idown"], vdd)
    figures["bridge_down_ohm"], figures["bridge_down_slope_ohm_per_v"] = r_mid, slope

    if not 1e-12 < capacitance < 1e-9:
        raise MeasureError(f"off-state capacitance {capacitance:g} F is out of range")
    figures["bridge_off_pf"] = capacitance * 1e12

    # bleed: the replica's saturation line from half supply to full, the fully
    # driven hold near ground, reverse at -0.2 V. Between the two the DC sweep
    # rises well above the saturation line before the foot switch closes. A
    # drain passes there with the gate still at the replica's level, because
    # the gate takes about 0.4 us to rise through its resistor, so the model
    # joins the two lines with a knee of saturation over hold instead.
    def sink(v):
        return float(np.interp(v, vout, dc["ibleed"]))

    slope = (sink(vdd) - sink(vdd / 2)) / (vdd / 2)
    saturation = sink(vdd / 2) - slope * vdd / 2
    hold = sink(0.1) / 0.1
    reverse = sink(-0.2) / -0.2
    if not (saturation > 0 and hold * 0.1 > saturation and reverse > 0):
        raise MeasureError("the bleed sweep is not a held leg with a saturating sink")
    figures["bleed_sat_ma"] = saturation * 1e3
    figures["bleed_slope_ms"] = slope * 1e3
    figures["bleed_hold_ms"] = hold * 1e3
    figures["bleed_knee_v"] = saturation / hold
    figures["bleed_reverse_ms"] = reverse * 1e3

    # bleed step at half supply
    vddl = level(tran, "vddl")
    on = nth_crossing(tran, "bleed", vddl / 2, "rise", 1)
    off = nth_crossing(tran, "bleed", vddl / 2, "fall", 1)
    full = mean_over(tran, "isink", off - 0.3 * (off - on), off - 0.05 * (off - on))
    if not full > 0:
        raise MeasureError(f"bleed current {full:g} A while on")
    step = dict(tran, iout=tran["isink"])
    for name, start, is_on in (("bleed_on", on, True), ("bleed_off", off, False)):
        delay, width = conduction(step, name, start, is_on, full, 0.5 * (off - on))
        if delay < 0:
            raise MeasureError(f"{name}: current moves before the bleed line")
        figures[f"{name}_ns"] = delay
        figures[f"{name}_edge_ns"] = width
    return figures


# ----------------------------------------------------------------------------
# Sense: thresholds at the output and the divider
# ----------------------------------------------------------------------------

def sense(cols):
    vdd, vddl = level(cols, "vdd"), level(cols, "vddl")
    rise = nth_crossing(cols, "sense", vddl / 2, "rise", 1)
    fall = response(cols, "sense", vddl / 2, "fall", rise, cols["time"][-1] - rise)
    top = cols["out"] > 0.95 * vdd
    if not np.any(top) or np.any(cols["ileg"][top] <= 0):
        raise MeasureError("the leg ramp never holds the divider near vdd")
    figures = {
        "sense_rise_v": float(np.interp(rise, cols["time"], cols["out"])),
        "sense_fall_v": float(np.interp(fall, cols["time"], cols["out"])),
        "sense_divider_mohm": float(np.median(cols["out"][top] / cols["ileg"][top])) * 1e-6,
    }
    if not 0 < figures["sense_fall_v"] < figures["sense_rise_v"] < vdd:
        raise MeasureError("sense thresholds are not ordered within the supply")
    return figures


# ----------------------------------------------------------------------------
# Leg propagation delays, request to the leg's 50 % crossing
# ----------------------------------------------------------------------------

LEGS = ("leg_a_rise_ns", "leg_a_fall_ns", "leg_b_rise_ns", "leg_b_fall_ns")


def following(cols, name, threshold, edge, after):
    """First crossing after the time after, or the end of the record."""
    times = crossings(cols["time"], cols[name], threshold, edge)
    later = times[times > after]
    return float(later[0]) if len(later) else float(cols["time"][-1])


def leg_delays(cols, cycle=2):
    """Leg A from req_a's edges and leg B from req_b's, on the given cycle.

    A leg's crossing must come before its request's next edge.
    """
    vdd, vddl = level(cols, "vdd"), level(cols, "vddl")
    figures = {}
    for leg_name, req, out, first in (("a", "req_a", "outp", "rise"),
                                      ("b", "req_b", "outn", "fall")):
        second = "fall" if first == "rise" else "rise"
        start = nth_crossing(cols, req, vddl / 2, first, cycle)
        turn = following(cols, req, vddl / 2, second, start)
        after = following(cols, req, vddl / 2, first, turn)
        for edge, begin, end in ((first, start, turn), (second, turn, after)):
            reached = response(cols, out, vdd / 2, edge, begin, end - begin)
            figures[f"leg_{leg_name}_{edge}_ns"] = (reached - begin) * NS
    return figures


def delay_error_pct(model, transistors):
    """Largest error of the model's leg delays, in percent of the transistors' figure."""
    errors = []
    for name in LEGS:
        if name not in model or name not in transistors:
            raise MeasureError(f"{name} is missing")
        reference = transistors[name]
        if not reference > 0:
            raise MeasureError(f"{name}: transistor delay {reference:g} ns is not positive")
        errors.append(abs(model[name] - reference) / reference * 100)
    return max(errors)


# ----------------------------------------------------------------------------
# Harmonic content of the differential drive
# ----------------------------------------------------------------------------

def harmonics(time, value, frequency, start, cycles, orders=(0, 1, 2, 4)):
    """Amplitude of each harmonic over whole cycles from start, by trapezoidal integration."""
    stop = start + cycles / frequency
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"{cycles} cycles from {start:g} s do not lie within the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    span = stop - start
    amplitudes = {}
    for order in orders:
        if order == 0:
            amplitudes[order] = abs(float(np.trapezoid(samples, grid))) / span
        else:
            phasor = np.exp(-2j * np.pi * order * frequency * grid)
            amplitudes[order] = 2 * abs(complex(np.trapezoid(samples * phasor, grid))) / span
    return amplitudes


def content_db(amplitudes):
    """Each harmonic other than the fundamental against the fundamental, in dB."""
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise MeasureError("no fundamental")
    return {order: 20 * np.log10(max(amplitude, 1e-300) / fundamental)
            for order, amplitude in amplitudes.items() if order != 1}


# ----------------------------------------------------------------------------
# Blind time in listen
# ----------------------------------------------------------------------------

LISTEN_BAND = 0.1


def blind_time(cols, band=LISTEN_BAND):
    """Last drive edge, release of leg A into listen, and the time from that
    edge until outp stays within band, from the model's branch conductions.

    A drive edge is a pull-up reaching half conduction, as a pull-up gate
    crossing vdd/2 on transistors. The release is leg A's pull-down falling
    through half conduction, after which leg A must stay undriven, and outp
    must then stay within band over at least the last quarter of the record.
    """
    missing = [name for name in ("time", "outp", "up_a", "up_b", "down_a") if name not in cols]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the record")
    time, outp = cols["time"], cols["outp"]
    releases = crossings(time, cols["down_a"], 0.5, "fall")
    if len(releases) == 0:
        raise MeasureError("leg A is never released")
    release = float(releases[-1])

    edges = np.concatenate([crossings(time, cols[name], 0.5, "rise") for name in ("up_a", "up_b")])
    if len(edges) == 0 or edges.min() >= release:
        raise MeasureError(f"no drive edge before the release at {release * NS:g} ns")
    if edges.max() > release:
        raise MeasureError(f"a pull-up turns on at {edges.max() * NS:g} ns, after the release")
    last_edge = float(edges.max())

    after = time > release
    if np.any(cols["down_a"][after] >= 0.5) or np.any(cols["up_a"][after] > 0):
        raise MeasureError("leg A is driven again after its release")

    outside = np.nonzero(after & (np.abs(outp) > band))[0]
    settle = release
    if len(outside):
        last = outside[-1]
        if last == len(time) - 1:
            raise MeasureError(f"outp is outside +-{band:g} V at the end of the record")
        v0, v1 = abs(outp[last]), abs(outp[last + 1])
        settle = float(time[last] + (v0 - band) * (time[last + 1] - time[last]) / (v0 - v1))
    stop = float(time[-1])
    if settle > release + 0.75 * (stop - release):
        raise MeasureError(f"outp settles at {settle * NS:g} ns, within the last quarter "
                           f"of listen ({release * NS:g} to {stop * NS:g} ns)")

    listening = time >= release
    return {"last_edge": last_edge, "release": release, "settle": settle,
            "blind": settle - last_edge, "peak": float(np.max(np.abs(outp[listening])))}
