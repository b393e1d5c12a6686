# ============================================================================
# tests/test_model.py          model characterisation and agreement figures
# ============================================================================

import math
import os

import numpy as np
import pytest

from meas.waves import MeasureError
from model import measure
from model.bench import BenchError, run_model, spice_number, wire_loads, write_params
from model.longburst import (channel_nominal, damping_length, read_params, run_listen,
                             transistor_blind, worst_bounds, bench_drive)

VDD, VDDL = 5.0, 1.8
NS = 1e-9
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS_TT = os.path.join(ROOT, "tests", "cases", "model_params_tt.txt")


def levels(time, edges, low, high, ramp, start_high=False):
    """A level toggling at each edge time, each toggle a linear ramp starting there."""
    value = np.full_like(time, high if start_high else low)
    state = high if start_high else low
    for edge in sorted(edges):
        target = low if state == high else high
        fraction = np.clip((time - edge) / ramp, 0, 1)
        value = np.where(time >= edge, state + (target - state) * fraction, value)
        state = target
    return value


def centred(edges, ramp):
    """Edge start times that put each ramp's midpoint on the given time."""
    return [edge - ramp / 2 for edge in edges]


def write_columns(path, columns, scale="time"):
    names = [scale] + [name for name in columns if name != scale]
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "time outp\n0 1\n",
    "time outp\n0 1\n1 x\n",
    "time outp\n0 1\n1 2 3\n",
    "time outp\n1 1\n0 2\n",
    "time outp\n0 1\n1 inf\n",
    "v-sweep outp\n0 1\n1 2\n",
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.load(path, ["outp"])


def test_missing_column_and_file_fail(tmp_path):
    path = write_columns(tmp_path / "r.txt", {"time": np.array([0.0, 1.0]),
                                              "outp": np.array([0.0, 1.0])})
    assert measure.load(path, ["outp"])["outp"][1] == 1.0
    with pytest.raises(MeasureError):
        measure.load(path, ["outn"])
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "absent.txt", ["outp"])


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

CORE = {
    "a": {"on": 0.20, "release": 0.25, "off": 0.21, "line_rise": 26.0, "line_fall": 16.0,
          "shift_rise": 0.70, "shift_fall": 0.50},
    "b": {"on": 0.30, "release": 0.35, "off": 0.31, "line_rise": 27.0, "line_fall": 17.0,
          "shift_rise": 0.80, "shift_fall": 0.60},
}


def core_record(figures=CORE):
    """Each channel rises alone, then two handovers each way, as the core deck drives it."""
    time = np.arange(0, 1400, 0.01) * NS
    a, b = figures["a"], figures["b"]
    req = {"a": ([200, 800], [400, 1000]), "b": ([600, 1000], [800, 1200])}
    phase18 = {"a": {"rise": [200 + a["on"]], "fall": [400 + a["off"], 1000 + a["off"]]},
               "b": {"rise": [600 + b["on"]], "fall": [800 + b["off"], 1200 + b["off"]]}}
    phase18["a"]["rise"].append(800 + b["off"] + b["line_fall"] + a["release"])
    phase18["b"]["rise"].append(1000 + a["off"] + a["line_fall"] + b["release"])

    ramp = 0.05 * NS
    cols = {"time": time, "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, VDDL)}
    for this, delays in figures.items():
        rises, falls = req[this]
        cols[f"req_{this}"] = levels(time, centred([t * NS for t in rises + falls], ramp),
                                     0, VDDL, ramp)
        up, down = phase18[this]["rise"], phase18[this]["fall"]
        cols[f"phase18_{this}"] = levels(time, centred([t * NS for t in up + down], ramp),
                                         0, VDDL, ramp)
        cols[f"delayed_{this}"] = levels(time, centred(
            [(t + delays["line_rise"]) * NS for t in up]
            + [(t + delays["line_fall"]) * NS for t in down], ramp), 0, VDDL, ramp)
        cols[f"phase_{this}"] = levels(time, centred(
            [(t + delays["shift_rise"]) * NS for t in up]
            + [(t + delays["shift_fall"]) * NS for t in down], ramp), 0, VDD, ramp)
    return cols


def test_core_delays_of_each_channel():
    figures = measure.core(core_record())
    for this, delays in CORE.items():
        assert figures[f"core_request_on_{this}_ns"] == pytest.approx(delays["on"], abs=1e-3)
        assert figures[f"core_release_{this}_ns"] == pytest.approx(delays["release"], abs=1e-3)
        assert figures[f"core_request_off_{this}_ns"] == pytest.approx(delays["off"], abs=1e-3)
        for name in ("line_rise", "line_fall", "shift_rise", "shift_fall"):
            assert figures[f"core_{name}_{this}_ns"] == pytest.approx(delays[name], abs=1e-3)


def test_core_needs_both_handovers():
    cols = core_record()
    cut = cols["time"] < 900 * NS
    with pytest.raises(MeasureError):
        measure.core({name: column[cut] for name, column in cols.items()})


# ----------------------------------------------------------------------------
# Leg
# ----------------------------------------------------------------------------

LEG = {"pre_up_on": 0.50, "pre_up_off": 0.42, "pre_down_on": 0.53, "pre_down_off": 0.41,
       "brake_on": 5.7, "brake_off": 2.6, "enable_n_on": 2.9, "enable_n_off": 2.7,
       "enable_p_on": 3.1, "enable_p_off": 2.95,
       "bridge_up_on": -0.04, "bridge_up_off": 0.05, "bridge_down_on": -0.06,
       "bridge_down_off": 0.04, "width_up_on": 0.30, "width_up_off": 0.16,
       "width_down_on": 0.26, "width_down_off": 0.13}


def leg_record(d=LEG, up_amps=0.15, down_amps=0.16):
    time = np.arange(0, 1700, 0.005) * NS
    ramp = 0.02 * NS
    cols = {"time": time, "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, VDDL)}

    def pins(edges, high, start_high=False):
        return levels(time, centred([t * NS for t in edges], ramp), 0, high, ramp, start_high)

    cols["up"] = pins([120, 300, 1220, 1600], VDD)
    cols["dn"] = pins([100, 320, 500, 900, 1200], VDD, start_high=True)
    cols["brake"] = pins([600, 800], VDDL)
    cols["enable_n"] = pins([1000, 1100], VDDL, start_high=True)
    cols["enable_p"] = pins([1300, 1400], VDDL, start_high=True)

    gp_on = [120 + d["pre_up_on"], 1220 + d["pre_up_on"], 1400 + d["enable_p_on"]]
    gp_off = [300 + d["pre_up_off"], 1300 + d["enable_p_off"], 1600 + d["pre_up_off"]]
    gn_on = [320 + d["pre_down_on"], 600 + d["brake_on"], 900 + d["pre_down_on"],
             1100 + d["enable_n_on"]]
    gn_off = [100 + d["pre_down_off"], 500 + d["pre_down_off"], 800 + d["brake_off"],
              1000 + d["enable_n_off"], 1200 + d["pre_down_off"]]
    cols["gp"] = pins(gp_on + gp_off, VDD, start_high=True)
    cols["gn"] = pins(gn_on + gn_off, VDD, start_high=True)

    def branch(on, off, delay_on, delay_off, width_on, width_off, start_on):
        value = np.full_like(time, 1.0 if start_on else 0.0)
        for edge, delay, width, target in sorted(
                [(t, delay_on, width_on, 1.0) for t in on]
                + [(t, delay_off, width_off, 0.0) for t in off]):
            full = width / 0.8 * NS
            begin = (edge + delay) * NS - full / 2
            fraction = np.clip((time - begin) / full, 0, 1)
            value = np.where(time >= begin, (1 - target) + (2 * target - 1) * fraction, value)
        return value

    up = branch(gp_on, gp_off, d["bridge_up_on"], d["bridge_up_off"],
                d["width_up_on"], d["width_up_off"], False)
    down = branch(gn_on, gn_off, d["bridge_down_on"], d["bridge_down_off"],
                  d["width_down_on"], d["width_down_off"], True)
    cols["iout"] = up_amps * up - down_amps * down
    return cols


def test_leg_delays_edges_and_controls():
    figures = measure.leg(leg_record())
    for name in ("pre_up_on", "pre_up_off", "pre_down_on", "pre_down_off"):
        assert figures[f"{name}_ns"] == pytest.approx(LEG[name], abs=2e-3)
    for name in ("brake", "enable_n", "enable_p"):
        for edge in ("on", "off"):
            assert figures[f"control_{name}_{edge}_ns"] == pytest.approx(LEG[f"{name}_{edge}"],
                                                                         abs=2e-3)
    for device in ("up", "down"):
        for edge in ("on", "off"):
            assert figures[f"bridge_{device}_{edge}_ns"] == pytest.approx(
                LEG[f"bridge_{device}_{edge}"], abs=2e-3)
            assert figures[f"bridge_{device}_{edge}_edge_ns"] == pytest.approx(
                LEG[f"width_{device}_{edge}"], abs=4e-3)


def test_leg_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        measure.leg(leg_record(up_amps=-0.15, down_amps=-0.16))


# ----------------------------------------------------------------------------
# Half-bridge sweeps
# ----------------------------------------------------------------------------

def bridge_inputs(r_up=16.6, k_up=0.12, r_down=16.5, k_down=0.2, saturation=6.8e-3,
                  slope=0.47e-3, hold=0.11, release=0.8, release_width=0.05, reverse=0.135,
                  delay_on=190.0, width_on=150.0, delay_off=17.0, width_off=46.0):
    vout = np.arange(-0.5, 6.0001, 0.05)
    drop_up, drop_down = VDD - vout, vout
    share = 1 / (1 + np.exp(-(vout - release) / release_width))
    dc = {"v-sweep": vout, "vout": vout,
          "iup": -drop_up / (r_up + k_up * (drop_up - VDD / 2)),
          "idown": drop_down / (r_down + k_down * (drop_down - VDD / 2)),
          "ibleed": np.where(vout < 0, reverse * vout,
                             (1 - share) * hold * vout + share * (saturation + slope * vout))}
    time = np.arange(0, 21e-6, 1e-9)
    bleed = levels(time, [1e-6, 11e-6], 0, VDDL, 1e-9)
    sink = np.zeros_like(time)
    full = saturation + slope * VDD / 2
    for start, delay, width, on in ((1e-6, delay_on, width_on, True),
                                    (11e-6, delay_off, width_off, False)):
        span = width / 0.8 * NS
        begin = start + 0.5e-9 + delay * NS - span / 2
        fraction = np.clip((time - begin) / span, 0, 1)
        sink = np.where(time >= begin, full * (fraction if on else 1 - fraction), sink)
    tran = {"time": time, "bleed": bleed, "isink": sink, "vddl": np.full_like(time, VDDL)}
    return dc, tran


def test_bridge_branches_bleed_and_capacitance():
    dc, tran = bridge_inputs()
    figures = measure.bridge(dc, 51.5e-12, tran, VDD)
    assert figures["bridge_up_ohm"] == pytest.approx(16.6, abs=1e-6)
    assert figures["bridge_up_slope_ohm_per_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures["bridge_down_ohm"] == pytest.approx(16.5, abs=1e-6)
    assert figures["bridge_down_slope_ohm_per_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["bridge_off_pf"] == pytest.approx(51.5)
    assert figures["bleed_sat_ma"] == pytest.approx(6.8, rel=1e-4)
    assert figures["bleed_slope_ms"] == pytest.approx(0.47, rel=1e-3)
    assert figures["bleed_hold_ms"] == pytest.approx(110.0, rel=1e-4)
    assert figures["bleed_knee_v"] == pytest.approx(6.8e-3 / 0.11, rel=1e-3)
    assert figures["bleed_reverse_ms"] == pytest.approx(135.0, rel=1e-6)
    assert figures["bleed_on_ns"] == pytest.approx(190.0, abs=1.0)
    assert figures["bleed_on_edge_ns"] == pytest.approx(150.0, abs=1.0)
    assert figures["bleed_off_ns"] == pytest.approx(17.0, abs=1.0)
    assert figures["bleed_off_edge_ns"] == pytest.approx(46.0, abs=1.0)


def test_bleed_knee_follows_its_hold():
    weak, tran = bridge_inputs(hold=0.08)
    strong, _ = bridge_inputs(hold=0.22)
    assert measure.bridge(weak, 51.5e-12, tran, VDD)["bleed_knee_v"] == pytest.approx(6.8e-3 / 0.08, rel=1e-3)
    assert measure.bridge(strong, 51.5e-12, tran, VDD)["bleed_knee_v"] == pytest.approx(6.8e-3 / 0.22, rel=1e-3)


def test_bleed_without_a_hold_fails():
    dc, tran = bridge_inputs(hold=0.05)
    with pytest.raises(MeasureError):
        measure.bridge(dc, 51.5e-12, tran, VDD)


def test_bridge_swapped_branches_and_bad_inputs_fail():
    dc, tran = bridge_inputs()
    with pytest.raises(MeasureError):
        measure.bridge(dict(dc, iup=-dc["idown"], idown=-dc["iup"]), 51.5e-12, tran, VDD)
    with pytest.raises(MeasureError):
        measure.bridge(dc, 0.0, tran, VDD)
    with pytest.raises(MeasureError):
        short = {name: column[:60] for name, column in dc.items()}
        measure.bridge(short, 51.5e-12, tran, VDD)


# ----------------------------------------------------------------------------
# Sense
# ----------------------------------------------------------------------------

def sense_record(rise=2.76, fall=2.26, divider=1.29e6):
    time = np.arange(0, 230e-6, 0.05e-6)
    out = np.interp(time, [0, 10e-6, 110e-6, 120e-6, 220e-6, 230e-6], [0, 0, VDD, VDD, 0, 0])
    t_rise = np.interp(rise, out[:2400], time[:2400])
    t_fall = 120e-6 + (VDD - fall) / VDD * 100e-6
    sense = levels(time, [t_rise, t_fall], 0, VDDL, 0.05e-6)
    return {"time": time, "out": out, "sense": sense, "ileg": out / divider,
            "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, VDDL)}


def test_sense_thresholds_and_divider():
    figures = measure.sense(sense_record())
    assert figures["sense_rise_v"] == pytest.approx(2.76, abs=5e-3)
    assert figures["sense_fall_v"] == pytest.approx(2.26, abs=5e-3)
    assert figures["sense_divider_mohm"] == pytest.approx(1.29, rel=1e-6)


def test_sense_inverted_output_fails():
    cols = sense_record()
    with pytest.raises(MeasureError):
        measure.sense(dict(cols, sense=VDDL - cols["sense"]))


# ----------------------------------------------------------------------------
# Leg propagation delays and their error
# ----------------------------------------------------------------------------

def drive_record(a_rise, a_fall, b_rise, b_fall, period=3.333e-6, start=2e-6, cycles=3):
    time = np.arange(0, start + (cycles + 0.3) * period, 0.05e-9)
    ramp = 0.5e-9
    halves = [start + k * period / 2 for k in range(2 * cycles + 1)]
    req_a = levels(time, centred(halves, ramp), 0, VDDL, ramp)
    req_b = levels(time, centred(halves, ramp), 0, VDDL, ramp, start_high=True)
    outp_edges = [t + (a_rise if k % 2 == 0 else a_fall) for k, t in enumerate(halves)]
    outn_edges = [t + (b_fall if k % 2 == 0 else b_rise) for k, t in enumerate(halves)]
    edge = 30e-9
    return {"time": time, "req_a": req_a, "req_b": req_b,
            "outp": levels(time, centred(outp_edges, edge), 0, VDD, edge),
            "outn": levels(time, centred(outn_edges, edge), 0, VDD, edge, start_high=True),
            "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, VDDL)}


def test_leg_delays_known_answer():
    figures = measure.leg_delays(drive_record(41e-9, 42e-9, 43e-9, 44e-9))
    assert figures["leg_a_rise_ns"] == pytest.approx(41.0, abs=0.01)
    assert figures["leg_a_fall_ns"] == pytest.approx(42.0, abs=0.01)
    assert figures["leg_b_rise_ns"] == pytest.approx(43.0, abs=0.01)
    assert figures["leg_b_fall_ns"] == pytest.approx(44.0, abs=0.01)


def test_leg_delays_missing_edge_fails():
    cols = drive_record(41e-9, 42e-9, 43e-9, 44e-9)
    stuck = dict(cols, outp=np.where(cols["time"] > 5.4e-6, 0.0, cols["outp"]))
    with pytest.raises(MeasureError):
        measure.leg_delays(stuck)
    with pytest.raises(MeasureError):
        measure.leg_delays(cols, cycle=5)


@pytest.mark.parametrize("worse", ["leg_a_rise_ns", "leg_b_fall_ns"])
def test_delay_error_takes_the_worst_leg_either_way(worse):
    spice = {name: 40.0 for name in measure.LEGS}
    model = {name: 40.4 for name in measure.LEGS}
    model[worse] = 36.0
    assert measure.delay_error_pct(model, spice) == pytest.approx(10.0)
    assert measure.delay_error_pct(spice, model) == pytest.approx(4.0 / 36.0 * 100)


def test_delay_error_missing_or_zero_fails():
    spice = {name: 40.0 for name in measure.LEGS}
    with pytest.raises(MeasureError):
        measure.delay_error_pct({"leg_a_rise_ns": 40.0}, spice)
    with pytest.raises(MeasureError):
        measure.delay_error_pct(spice, dict(spice, leg_b_rise_ns=0.0))


# ----------------------------------------------------------------------------
# Harmonic content
# ----------------------------------------------------------------------------

def test_harmonics_known_amplitudes():
    frequency = 40e3
    time = np.linspace(0, 12 / frequency, 200001)
    phase = 2 * np.pi * frequency * time
    value = (0.003 + 6.0 * np.sin(phase) + 0.06 * np.cos(2 * phase + 0.3)
             + 0.0006 * np.sin(4 * phase))
    amplitudes = measure.harmonics(time, value, frequency, 1 / frequency, 10)
    assert amplitudes[1] == pytest.approx(6.0, rel=1e-6)
    content = measure.content_db(amplitudes)
    assert content[0] == pytest.approx(20 * math.log10(0.003 / 6.0), abs=0.01)
    assert content[2] == pytest.approx(-40.0, abs=0.01)
    assert content[4] == pytest.approx(-80.0, abs=0.01)


def test_harmonics_duty_error_gives_dc():
    frequency = 300e3
    period = 1 / frequency
    time = np.arange(0, 10 * period, period / 20000)
    short = 10e-9
    value = np.where((time % period) < period / 2 - short, 5.0, -5.0)
    amplitudes = measure.harmonics(time, value, frequency, 0.0, 10)
    assert amplitudes[0] == pytest.approx(2 * 5.0 * short / period, rel=0.02)
    assert amplitudes[1] == pytest.approx(4 / math.pi * 5.0, rel=1e-3)


def test_harmonics_outside_record_or_no_fundamental_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        measure.harmonics(time, np.sin(2 * np.pi * 40e3 * time), 40e3, 0.0, 100)
    with pytest.raises(MeasureError):
        measure.content_db(measure.harmonics(time, np.zeros_like(time), 40e3, 0.0, 10))


# ----------------------------------------------------------------------------
# Blind time in listen
# ----------------------------------------------------------------------------

US = 1e-6


def listen_record(drive_a=(10, 30), drive_b=(20, 40), release=60, ring=(), stop=400):
    """Pull-ups turning on at the given times (us), leg A released at release,
    and outp pulses given as (start, end, level) in us and V."""
    time = np.arange(0, stop, 0.01) * US
    ramp = 0.05 * US

    def pulses(starts):
        value = np.zeros_like(time)
        for start in starts:
            value += levels(time, centred([start * US, (start + 5) * US], ramp), 0, 1, ramp)
        return value

    outp = np.zeros_like(time)
    for start, end, level in ring:
        outp += levels(time, centred([start * US, end * US], 1e-3 * US), 0, level, 1e-3 * US)
    return {"time": time, "outp": outp, "outn": np.zeros_like(time),
            "up_a": pulses(drive_a), "up_b": pulses(drive_b),
            "down_a": levels(time, centred([release * US], ramp), 1, 0, ramp)}


def test_blind_time_runs_from_the_last_drive_edge_to_the_settled_leg():
    figures = measure.blind_time(listen_record(ring=[(80, 200, 0.3)]))
    assert figures["last_edge"] == pytest.approx(40 * US, abs=0.002 * US)
    assert figures["release"] == pytest.approx(60 * US, abs=0.002 * US)
    assert figures["settle"] == pytest.approx(200 * US, abs=0.01 * US)
    assert figures["blind"] == pytest.approx(160 * US, abs=0.01 * US)
    assert figures["peak"] == pytest.approx(0.3)


@pytest.mark.parametrize("drive_a, drive_b, last", [((10, 45), (20, 40), 45),
                                                    ((10, 30), (20, 48), 48)])
def test_blind_time_takes_the_later_leg_either_way(drive_a, drive_b, last):
    figures = measure.blind_time(listen_record(drive_a, drive_b, ring=[(80, 200, 0.3)]))
    assert figures["last_edge"] == pytest.approx(last * US, abs=0.002 * US)
    assert figures["blind"] == pytest.approx((200 - last) * US, abs=0.01 * US)


@pytest.mark.parametrize("ring, settle", [([(80, 200, 0.3), (210, 250, 0.15)], 250),
                                          ([(80, 200, 0.15), (210, 250, 0.3)], 250),
                                          ([(80, 200, -0.3), (210, 250, 0.08)], 200),
                                          ([(20, 50, 0.5)], 60)])
def test_blind_time_takes_the_last_excursion_of_either_sign_in_listen(ring, settle):
    figures = measure.blind_time(listen_record(ring=ring))
    assert figures["settle"] == pytest.approx(settle * US, abs=0.01 * US)


def test_blind_time_interpolates_the_band_crossing():
    record = listen_record()
    record["outp"] = np.where(record["time"] > 60 * US,
                              0.4 * np.exp(-(record["time"] - 60 * US) / (50 * US)), 0.0)
    figures = measure.blind_time(record)
    assert figures["settle"] == pytest.approx((60 + 50 * math.log(4)) * US, abs=0.02 * US)


@pytest.mark.parametrize("change", ["no release", "driven again", "no drive", "edge after",
                                    "not settled", "late settle", "missing"])
def test_blind_time_garbled_records_fail(tmp_path, change):
    record = listen_record(ring=[(80, 200, 0.3)])
    if change == "no release":
        record["down_a"] = np.ones_like(record["time"])
    elif change == "driven again":
        record["down_a"] = np.where(record["time"] > 300 * US, 1.0, record["down_a"])
    elif change == "no drive":
        record["up_a"] = record["up_b"] = np.zeros_like(record["time"])
    elif change == "edge after":
        record = listen_record(drive_b=(20, 70), ring=[(80, 200, 0.3)])
    elif change == "not settled":
        record = listen_record(ring=[(80, 400, 0.3)])
    elif change == "late settle":
        record = listen_record(ring=[(80, 350, 0.3)])
    else:
        path = write_columns(tmp_path / "r.txt", {name: value for name, value in record.items()
                                                 if name != "down_a"})
        record = measure.load(path, ["outp"])
    with pytest.raises(MeasureError):
        measure.blind_time(record)


def test_damping_length_follows_the_load():
    values, _ = read_params(PARAMS_TT)
    # tau ln(2 - exp(-8 / (f tau))): 158 us ln 1.718 at 40 kHz, and at 300 kHz
    # 2.81 us ln 2 = 1.95 us ends in a high half, so the low half before it
    assert damping_length(40e3, values) == pytest.approx(85.50 * US, abs=0.01 * US)
    assert damping_length(300e3, values) == pytest.approx(1e-6 / 0.6, rel=1e-9)
    values["bvd_rm_kohm"] = 4.0
    assert damping_length(40e3, values) == pytest.approx(
        79e-6 * math.log(2 - math.exp(-8 / (40e3 * 79e-6))), abs=0.01 * US)


def test_transistor_blind_reads_the_damp_runs(tmp_path):
    for frequency, brake, damped in ((40e3, 850.5, 300.25), (300e3, 111.6, 17.0)):
        run = tmp_path / f"tt_fburst_{frequency:.1f}"
        run.mkdir()
        (run / "post.log").write_text(f"blind_brake_us = {brake}\nrelease_brake_us = {brake}\n"
                                      f"blind_damped_us = {damped}\nblind_ratio = 0.3\n")
    (tmp_path / "ss_hot_fburst_40000.0").mkdir()
    (tmp_path / "ss_hot_fburst_40000.0" / "post.log").write_text("blind_brake_us = 1\n")
    found, source = transistor_blind(str(tmp_path))
    assert found == {(40e3, "brake"): 850.5, (40e3, "damped"): 300.25,
                     (300e3, "brake"): 111.6, (300e3, "damped"): 17.0}
    assert str(tmp_path) in source

    (tmp_path / "tt_fburst_300000.0" / "post.log").write_text("blind_brake_us = 111.6\n")
    with pytest.raises(BenchError):
        transistor_blind(str(tmp_path))
    (tmp_path / "tt_fburst_300000.0" / "post.log").write_text("blind_brake_us: 111.6\n")
    with pytest.raises(BenchError):
        transistor_blind(str(tmp_path))
    assert transistor_blind(str(tmp_path / "absent"))[0] == {}


def test_bench_drive_reads_the_damp_deck(tmp_path):
    drive = bench_drive()
    assert drive[40e3][0] > 3 / 40e3 and drive[40e3][0] < 4 / 40e3
    assert drive[300e3][0] < 2 / 300e3
    assert 0 <= drive[40e3][1] < 0.5 / 40e3

    deck = tmp_path / "damp.sp"
    deck.write_text(".param jump    = {fburst < 100e3 ? 0.5u : 0}\n"
                    ".param damping = {fburst < 100e3 ? 83.1u : 3.7u}\n")
    assert bench_drive(str(deck)) == {40e3: (pytest.approx(83.1e-6), pytest.approx(0.5e-6)),
                                      300e3: (pytest.approx(3.7e-6), 0.0)}
    deck.write_text(".param damping = {fburst < 100e3 ? 83.1u : 3.7u}\n")
    with pytest.raises(BenchError):
        bench_drive(str(deck))
    deck.write_text(".param jump = {fburst < 100e3 ? 0.5n : 0}\n"
                    ".param damping = {fburst < 100e3 ? 83.1u : 3.7u}\n")
    with pytest.raises(BenchError):
        bench_drive(str(deck))


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

def test_spice_numbers():
    assert spice_number("150f") == pytest.approx(150e-15)
    assert spice_number("2.5MEG") == pytest.approx(2.5e6)
    assert spice_number("40") == 40.0
    with pytest.raises(BenchError):
        spice_number("4o")


def test_wire_loads_need_every_net(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("Cw_pha phase_a vss 30f\nCw_gpa gpa vss 20f\nCw_enp en_p vss 40f\n"
                   "Cw_outp outp vss 150f\n")
    assert wire_loads(str(top)) == pytest.approx(
        {"cw_phase": 30e-15, "cw_gate": 20e-15, "cw_control": 40e-15, "cw_out": 150e-15})
    top.write_text("Cw_pha phase_a vss 30f\n")
    with pytest.raises(BenchError):
        wire_loads(str(top))


def test_params_with_an_unknown_figure_fail(tmp_path):
    with pytest.raises(BenchError):
        write_params(str(tmp_path / "p.txt"), {"vdd": 5.0, "stray_ns": 1.0}, "test")


def test_worst_bound_keeps_its_sign(tmp_path):
    report = tmp_path / "values.csv"
    report.write_text("row,where,value,unit,netlist\n"
                      'skew_rise,"tt fburst=40000.0, 3sigma of 30 samples",-0.3,ns,layout\n'
                      'skew_rise,"tt fburst=40000.0, 3sigma of 30 samples",0.2,ns,layout\n'
                      'skew_rise,"tt fburst=300000.0, 3sigma of 30 samples",0.25,ns,layout\n'
                      'skew_fall,"ss_cold fburst=40000.0, 3sigma of 30 samples",0.4,ns,layout\n')
    bounds = worst_bounds(str(report), ["skew_rise", "skew_fall"])
    assert bounds[("tt", "skew_rise")][0] == -0.3
    assert bounds[("ss_cold", "skew_fall")][0] == 0.4


def test_channel_nominal_is_a_less_b():
    values = {f"core_{name}_{this}_ns": delays[name_key]
              for this, delays in CORE.items()
              for name, name_key in (("request_off", "off"), ("line_fall", "line_fall"),
                                     ("release", "release"), ("shift_rise", "shift_rise"),
                                     ("shift_fall", "shift_fall"))}
    rise, fall = channel_nominal(values)
    a, b = CORE["a"], CORE["b"]
    assert rise == pytest.approx((b["off"] + b["line_fall"] + a["release"] + a["shift_rise"])
                                 - (a["off"] + a["line_fall"] + b["release"] + b["shift_rise"]))
    assert fall == pytest.approx(a["off"] + a["shift_fall"] - b["off"] - b["shift_fall"])


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

def test_model_runs_from_the_committed_parameters(tmp_path):
    record = tmp_path / "model.txt"
    run_model(str(tmp_path), PARAMS_TT, str(record), "bvd300", 300e3, 2000, 2)
    delays = measure.leg_delays(measure.load(record, ["req_a", "req_b", "outp", "outn",
                                                      "vdd", "vddl"]))
    for name in measure.LEGS:
        assert 35.0 < delays[name] < 50.0


def test_model_without_a_parameter_fails(tmp_path):
    params = tmp_path / "params.txt"
    with open(PARAMS_TT) as handle:
        params.write_text("".join(line for line in handle if not line.startswith("bridge_up_ohm")))
    with pytest.raises(BenchError):
        run_model(str(tmp_path), str(params), str(tmp_path / "m.txt"), "bvd300", 300e3, 2000, 2)
    with pytest.raises(BenchError):
        run_model(str(tmp_path), str(tmp_path / "absent.txt"), str(tmp_path / "m.txt"),
                  "bvd300", 300e3, 2000, 2)


# ----------------------------------------------------------------------------
# Listen through the logic and the model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, damping, release_clocks", [("brake", 0.0, 33.5),
                                                            ("damped", 0.0, 5.5),
                                                            ("damped", 4.0e-6, 5.2)])
def test_model_releases_leg_a_after_the_count(tmp_path, case, damping, release_clocks):
    """The last pull-up turns on half a clock before the stop edge, or damped
    for 4 us at the start of the low half cut to 0.667 us (0.2 clock), and leg A
    is released at the count's last rising edge after the edge that ends the drain."""
    period = 1 / 300e3
    figures = run_listen(str(tmp_path), PARAMS_TT, str(tmp_path / "listen.txt"), "bvd300",
                         300e3, damping, case)
    assert figures["release"] - figures["last_edge"] == pytest.approx(
        release_clocks * period, abs=0.05e-6)
    record = measure.load(tmp_path / "listen.txt", ["outp", "outn", "up_b", "down_a"])
    listening = record["time"] > figures["release"] + 0.1e-6
    assert 0 < np.max(np.abs(record["outp"][listening])) < 0.05
    assert np.max(np.abs(record["outn"][listening])) < 0.1 * np.max(np.abs(record["outp"][listening]))


def test_model_refuses_a_stop_edge_in_a_high_half(tmp_path):
    with pytest.raises(BenchError):
        run_listen(str(tmp_path), PARAMS_TT, str(tmp_path / "listen.txt"), "bvd300",
                   300e3, 2.5e-6, "damped")
