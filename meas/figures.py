# ============================================================================
# meas/figures.py              figures of each whole-circuit bench
# ============================================================================

import numpy as np

from .waves import MeasureError, at, crossings, extreme_between, mean_between, nearest

NS = 1e9
PS = 1e12
UA = 1e6


def supply_level(cols):
    return float(np.median(cols["vdd"]))


def nth(times, count, what):
    if len(times) < count:
        raise MeasureError(f"{what}: {len(times)} found, {count} needed")
    return times[count - 1]


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise MeasureError(f"{what}: none after {start:g} s")
    return later[0]


# ----------------------------------------------------------------------------
# Burst count and output range
# ----------------------------------------------------------------------------

def burst(cols):
    time, outp, outn = cols["time"], cols["outp"], cols["outn"]
    vdd = supply_level(cols)
    cycles = crossings(time, outp - outn, 0.8 * vdd, "rise")
    return {
        "cycles": len(cycles),
        "out_low_v": float(min(outp.min(), outn.min())),
        "out_above_v": max(0.0, float(max(outp.max(), outn.max()) - vdd)),
    }


# ----------------------------------------------------------------------------
# Leg-to-leg skew and common mode at the zero crossing
# ----------------------------------------------------------------------------

def skew(cols, cycle=2):
    time, outp, outn = cols["time"], cols["outp"], cols["outn"]
    half = supply_level(cols) / 2
    diff, common = outp - outn, (outp + outn) / 2

    p_rise = nth(crossings(time, outp, half, "rise"), cycle, "outp rising edges")
    p_fall = first_after(crossings(time, outp, half, "fall"), p_rise, "outp falling edge")
    n_fall = nearest(crossings(time, outn, half, "fall"), p_rise)
    n_rise = nearest(crossings(time, outn, half, "rise"), p_fall)
    zero_rise = nearest(crossings(time, diff, 0.0, "rise"), p_rise)
    zero_fall = nearest(crossings(time, diff, 0.0, "fall"), p_fall)

    return {
        "skew_rise_ns": (p_rise - n_fall) * NS,
        "skew_fall_ns": (p_fall - n_rise) * NS,
        "cm_rise_v": at(time, common, zero_rise),
        "cm_fall_v": at(time, common, zero_fall),
    }


# ----------------------------------------------------------------------------
# Dead time at the output-device gates
# ----------------------------------------------------------------------------

def gate_gaps(time, coming, coming_level, coming_edge, going, going_level, going_off_edge):
    """Gap from the other gate reaching off to each turn-on; negative where they overlap.

    A turn-on while the other gate has been off since the record began has no gap.
    """
    gaps = []
    entered_off = crossings(time, going, going_level, going_off_edge)
    for t_on in crossings(time, coming, coming_level, coming_edge):
        level = at(time, going, t_on)
        other_off = level > going_level if going_off_edge == "rise" else level < going_level
        if other_off:
            before = entered_off[entered_off <= t_on]
            if len(before):
                gaps.append(t_on - before[-1])
        else:
            after = entered_off[entered_off > t_on]
            gaps.append(-((after[0] if len(after) else time[-1]) - t_on))
    return gaps


def leg_gaps(cols, leg, vdd):
    time, gp, gn = cols["time"], cols[f"gp{leg}"], cols[f"gn{leg}"]
    down = gate_gaps(time, gn, 0.1 * vdd, "rise", gp, 0.9 * vdd, "rise")
    up = gate_gaps(time, gp, 0.9 * vdd, "fall", gn, 0.1 * vdd, "fall")
    return up, down


def nonoverlap(cols):
    """Least time from one phase falling through half vddl to the other rising."""
    time, level = cols["time"], float(np.median(cols["vddl"])) / 2
    gaps = []
    for rising, other in (("phase_a", "phase_b"), ("phase_b", "phase_a")):
        falls = crossings(time, cols[other], level, "fall")
        for t_rise in crossings(time, cols[rising], level, "rise"):
            before = falls[falls <= t_rise]
            if len(before):
                gaps.append(t_rise - before[-1])
    if not gaps:
        raise MeasureError("no phase handover in the record")
    return min(gaps)


def diagonal_leads(p_on, n_on, window):
    """NMOS less PMOS turn-on time at each PMOS turn-on with an NMOS turn-on
    within window of it; positive where the PMOS turns on first."""
    leads = []
    for t_p in p_on:
        if len(n_on):
            t_n = nearest(n_on, t_p)
            if abs(t_n - t_p) <= window:
                leads.append(t_n - t_p)
    return leads


def diagonals(cols, vdd, threshold=1.0, window=50e-9):
    """Mean lead of each diagonal's PMOS over its NMOS, and the larger of the two.

    A device turns on where its gate is threshold from its off rail. The window
    is far longer than any lead and far shorter than half a clock, so the first
    edge of a burst, whose NMOS is already on, and the brake's NMOS turn-ons
    find no partner.
    """
    time, figures, means = cols["time"], {}, []
    for p_leg, n_leg in (("a", "b"), ("b", "a")):
        p_on = crossings(time, cols[f"gp{p_leg}"], vdd - threshold, "fall")
        n_on = crossings(time, cols[f"gn{n_leg}"], threshold, "rise")
        leads = diagonal_leads(p_on, n_on, window)
        if not leads:
            raise MeasureError(f"gp{p_leg} and gn{n_leg} never turned on together")
        means.append(float(np.mean(leads)))
        figures[f"diag_{p_leg}_lead_ps"] = means[-1] * PS
        figures[f"diag_{p_leg}_edges"] = len(leads)
    figures["diag_lead_ps"] = max(means, key=abs) * PS
    return figures


def deadtime(cols):
    vdd = supply_level(cols)
    figures, every = {"nonoverlap_ns": nonoverlap(cols) * NS}, []
    for leg in "ab":
        up, down = leg_gaps(cols, leg, vdd)
        if not up or not down:
            raise MeasureError(f"leg {leg}: a gate never turned on")
        figures[f"dead_{leg}_up_ns"] = min(up) * NS
        figures[f"dead_{leg}_down_ns"] = min(down) * NS
        every += up + down
    figures["dead_min_ns"] = min(every) * NS
    figures["gaps"] = len(every)
    figures.update(diagonals(cols, vdd))
    return figures


# ----------------------------------------------------------------------------
# Continuous drive: swing, edge, supply current, rail excursions
# ----------------------------------------------------------------------------

def drive(cols, cycle=10, first_supply_cycle=6):
    time, outp, outn = cols["time"], cols["outp"], cols["outn"]
    current = cols["ivdd"]
    vdd = supply_level(cols)
    diff = outp - outn

    starts = crossings(time, outp, vdd / 2, "rise")
    start, stop = nth(starts, cycle, "cycles"), nth(starts, cycle + 1, "cycles")
    turn = first_after(crossings(time, outp, vdd / 2, "fall"), start, "outp falling edge")
    high_span, low_span = turn - start, stop - turn

    high_mid = extreme_between(time, diff, start + high_span / 4, turn - high_span / 4, np.min)
    low_mid = extreme_between(time, diff, turn + low_span / 4, stop - low_span / 4, np.max)
    high = extreme_between(time, diff, start, turn, np.max)
    low = extreme_between(time, diff, turn, stop, np.min)

    ten, ninety = low + 0.1 * (high - low), low + 0.9 * (high - low)
    rise = (nearest(crossings(time, diff, ninety, "rise"), start)
            - nearest(crossings(time, diff, ten, "rise"), start))
    fall = (nearest(crossings(time, diff, ten, "fall"), turn)
            - nearest(crossings(time, diff, ninety, "fall"), turn))

    # the first edge starts from the bench's initial state, so excursions count from
    # the middle of the first cycle on
    settled = time > (starts[0] + starts[1]) / 2
    return {
        "swing_vpp": high_mid - low_mid,
        "edge_ns": max(rise, fall) * NS,
        "edge_rise_ns": rise * NS,
        "edge_fall_ns": fall * NS,
        "ivdd_ma": mean_between(time, current, starts[first_supply_cycle - 1], stop) * 1e3,
        "over_v": max(0.0, float(max(outp[settled].max() - vdd, outn[settled].max() - vdd,
                                     -outp[settled].min(), -outn[settled].min()))),
        "ivdd_reverse_ma": float(max(0.0, -current[settled].min()) * 1e3),
    }


# ----------------------------------------------------------------------------
# Power-down current
# ----------------------------------------------------------------------------

def pdcurrent(cols, start=15e-6, stop=20e-6):
    current = cols["ivdd"]
    return {"ivdd_ua": mean_between(cols["time"], current, start, stop) * UA}


def pdtotal(cols, start=15e-6, stop=20e-6):
    ivdd = mean_between(cols["time"], cols["ivdd"], start, stop)
    ivddl = mean_between(cols["time"], cols["ivddl"], start, stop)
    return {"itotal_ua": (ivdd + ivddl) * UA, "ivdd_ua": ivdd * UA, "ivddl_ua": ivddl * UA}


# ----------------------------------------------------------------------------
# Junction current at the out pin of one leg
# ----------------------------------------------------------------------------

def junction(cols):
    """Current into the pin at two levels below ground, one above, and one above vdd."""
    vout, current = cols["vout"], cols["iout"]
    vdd = supply_level(cols)
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("the pin voltage does not rise along the sweep")
    levels = {
        "ijunc_low_ua":       -0.3,
        "ijunc_low_200mv_ua": -0.2,
        "ijunc_200mv_ua":     0.2,
        "ijunc_high_ua":      vdd + 0.3,
    }
    figures = {}
    for name, level in levels.items():
        if not vout[0] <= level <= vout[-1]:
            raise MeasureError(f"{level:g} V lies outside the sweep, {vout[0]:g} to {vout[-1]:g} V")
        figures[name] = float(np.interp(level, vout, current)) * UA
    return figures


# ----------------------------------------------------------------------------
# Supply ramps: peak current and gate overlap
# ----------------------------------------------------------------------------

def overlap_time(time, gp, gn, vdd):
    both_on = (gp < 0.9 * vdd) & (gn > 0.1 * vdd) & (vdd > 1.0)
    steps = np.diff(time)
    return float(np.sum(steps[both_on[:-1] & both_on[1:]]))


def ramp(cols):
    time, vdd = cols["time"], cols["vdd"]
    current = cols["ivdd"]
    overlaps = [overlap_time(time, cols[f"gp{leg}"], cols[f"gn{leg}"], vdd) for leg in "ab"]
    return {
        "ipeak_ma": float(current.max() * 1e3),
        "overlap_ns": max(overlaps) * NS,
    }


# ----------------------------------------------------------------------------
# Listen: echo loss, release step, pin current
# ----------------------------------------------------------------------------

ECHO_LEVEL = 0.2


def release_step(cols):
    """Largest move of outp from its level at leg A's release, to the record's end."""
    time, outp, gna = cols["time"], cols["outp"], cols["gna"]
    falls = crossings(time, gna, supply_level(cols) / 2, "fall")
    if len(falls) != 1:
        raise MeasureError(f"{len(falls)} releases of leg A in the record, one expected")
    before = at(time, outp, falls[0])
    after = extreme_between(time, np.abs(outp - before), falls[0], time[-1], np.max)
    return {"release_step_mv": after * 1e3}


def echo_loss(cols):
    """Worst loss of the echo at outp against the transducer alone, over the record."""
    loaded, alone = cols["loaded"], cols["alone"]
    if np.any(loaded <= 0) or np.any(alone <= 0):
        raise MeasureError("an echo level is not positive")
    return {"echo_loss_db": float(np.max(20 * np.log10(alone / loaded)))}


def pin_current(cols, level=ECHO_LEVEL):
    """Current into outp at level below and above ground, from a sweep of the pin."""
    vout, current = cols["vout"], cols["iin"]
    if np.any(np.diff(vout) <= 0):
        raise MeasureError("outp does not rise along the sweep")
    if vout[0] > -0.999 * level or vout[-1] < 0.999 * level:
        raise MeasureError(f"the sweep, {vout[0]:g} to {vout[-1]:g} V, does not reach +-{level:g} V")
    low = float(np.interp(-level, vout, current))
    high = float(np.interp(level, vout, current))
    return {"ipin_low_ua": low * UA, "ipin_high_ua": high * UA,
            "ipin_ua": max(abs(low), abs(high)) * UA}


LISTEN_RECORDS = {
    "listen_step": (release_step, ["outp", "gna", "vdd"], "time"),
    "listen_echo": (echo_loss, ["loaded", "alone"], "frequency"),
    "listen_pin": (pin_current, ["vout", "iin"], "v-sweep"),
}


# ----------------------------------------------------------------------------
# Damping: blind time in listen, braked and damped bursts
# ----------------------------------------------------------------------------

LISTEN_BAND = 0.1


def blind_time(cols, start, stop, band=LISTEN_BAND):
    """Last drive edge, release of leg A and the time from that edge until outp
    stays within band, for the burst between start and stop.

    A drive edge is a pull-up gate falling through vdd/2. outp must stay within
    band over the last quarter of the time in listen, or it has not settled.
    """
    time, outp = cols["time"], cols["outp"]
    half = supply_level(cols) / 2
    inside = lambda times: times[(times >= start) & (times < stop)]

    releases = inside(crossings(time, cols["gna"], half, "fall"))
    if len(releases) == 0:
        raise MeasureError(f"leg A is never released between {start:g} and {stop:g} s")
    release = releases[-1]
    edges = np.concatenate([inside(crossings(time, cols[gate], half, "fall")) for gate in ("gpa", "gpb")])
    edges = edges[edges < release]
    if len(edges) == 0:
        raise MeasureError(f"no drive edge before the release at {release:g} s")
    last_edge = edges.max()

    after = (time > release) & (time < stop)
    outside = after & (np.abs(outp) > band)
    settle = release
    if np.any(outside):
        index = np.nonzero(outside)[0][-1]
        settle = float(time[min(index + 1, len(time) - 1)])
    if settle > release + 0.75 * (stop - release):
        raise MeasureError(f"outp is still outside +-{band:g} V at {settle:g} s, near the end of listen at {stop:g} s")
    peak = extreme_between(time, np.abs(outp), release, stop, np.max)
    return last_edge, release, settle, peak


def ring_after_brake(cols, last_edge, release):
    """Largest motional current over the first whole ring period of the brake that
    follows the last drive edge, read between two rising zero crossings of im.

    The brake starts where leg B's pull-down gate rises through vdd/2 after the
    edge; the period must end before leg A's release."""
    time, current = cols["time"], cols["im"]
    half = supply_level(cols) / 2
    brakes = crossings(time, cols["gnb"], half, "rise")
    brakes = brakes[(brakes > last_edge) & (brakes < release)]
    if len(brakes) == 0:
        raise MeasureError(f"no brake between the last drive edge at {last_edge:g} s and the release")
    zeros = crossings(time, current, 0.0, "rise")
    zeros = zeros[(zeros > brakes[0]) & (zeros < release)]
    if len(zeros) < 2:
        raise MeasureError(f"no whole ring period between the brake at {brakes[0]:g} s and the release")
    return extreme_between(time, np.abs(current), zeros[0], zeros[1], np.max)


def damp(cols):
    """The first burst is braked alone, with listen high, and is judged as the
    burst bench judges its record; the damped pin rises with the second."""
    time, outp, outn = cols["time"], cols["outp"], cols["outn"]
    vdd = supply_level(cols)
    damped = cols["damped"]
    rises = crossings(time, damped, damped.max() / 2, "rise")
    if damped.max() < 0.5 or len(rises) != 1:
        raise MeasureError("the damped pin does not rise exactly once")
    split = rises[0]

    braked = {name: column[time < split] for name, column in cols.items()}
    judged = burst(braked)
    figures = {"braked_cycles": judged["cycles"], "braked_low_v": judged["out_low_v"],
               "braked_above_v": judged["out_above_v"]}
    blind = {}
    for case, start, stop in (("brake", time[0], split), ("damped", split, time[-1])):
        last_edge, release, settle, peak = blind_time(cols, start, stop)
        blind[case] = settle - last_edge
        figures[f"blind_{case}_us"] = blind[case] * UA
        figures[f"release_{case}_us"] = (release - last_edge) * UA
        figures[f"listen_peak_{case}_mv"] = peak * 1e3
        figures[f"ring_{case}_ua"] = ring_after_brake(cols, last_edge, release) * UA

    figures["blind_ratio"] = blind["damped"] / blind["brake"]

    window = time >= split
    figures["damped_low_v"] = float(min(outp[window].min(), outn[window].min()))
    figures["damped_above_v"] = max(0.0, float(max(outp[window].max(), outn[window].max()) - vdd))

    damped_burst = {name: column[window] for name, column in cols.items()}
    gaps = []
    for leg in "ab":
        up, down = leg_gaps(damped_burst, leg, vdd)
        if not up or not down:
            raise MeasureError(f"leg {leg}: a gate never turned on in the damped burst")
        gaps += up + down
    figures["damped_dead_ns"] = min(gaps) * NS
    figures["damped_gaps"] = len(gaps)
    return figures


BENCHES = {
    "burst": (burst, ["outp", "outn", "vdd"]),
    "pdpeak": (burst, ["outp", "outn", "vdd"]),
    "skew": (skew, ["outp", "outn", "vdd"]),
    "deadtime": (deadtime, ["gpa", "gna", "gpb", "gnb", "phase_a", "phase_b", "vdd", "vddl"]),
    "drive": (drive, ["outp", "outn", "vdd", "ivdd"]),
    "pdcurrent": (pdcurrent, ["ivdd"]),
    "pdtotal": (pdtotal, ["ivdd", "ivddl"]),
    "ramp": (ramp, ["vdd", "ivdd", "gpa", "gna", "gpb", "gnb"]),
    "junction": (junction, ["vout", "iout", "vdd"]),
    "damp": (damp, ["outp", "outn", "gpa", "gna", "gpb", "gnb", "vdd", "damped", "im"]),
}

# first column of each record that is not a transient
SCALES = {"junction": "v-sweep"}
