# ============================================================================
# tests/test_meas.py           bench figures on signals with known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.figures import (burst, damp, deadtime, diagonals, drive, echo_loss, junction, pdcurrent,
                          pdtotal, pin_current, ramp, release_step, skew)
from meas.waves import MeasureError, crossings, load

VDD = 5.0
CASES = Path(__file__).parent / "cases"


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def trapezoid(time, edges, low, high, ramp_s):
    """Level that starts low and toggles at each edge time with a linear ramp."""
    value = np.full_like(time, low)
    state = low
    for edge in edges:
        target = high if state == low else low
        fraction = np.clip((time - edge) / ramp_s, 0, 1)
        value = np.where(time >= edge, state + (target - state) * fraction, value)
        state = target
    return value


def grid(stop, step=0.5e-9):
    return np.arange(0, stop, step)


def run_meas(bench, path):
    result = subprocess.run([sys.executable, "-m", "meas", bench, str(path)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Crossings and loading
# ----------------------------------------------------------------------------

def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.75])


@pytest.mark.parametrize("text", [
    "",
    "time outp\n0 1\n",
    "time outp\n0 1\n1 x\n",
    "time outp\n0 1\n1 2 3\n",
    "time outp\n1 1\n0 2\n",
    "outp time\n0 1\n1 2\n",
])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load(path, ["outp"])


def test_missing_column_and_file_fail(tmp_path):
    path = write_record(tmp_path / "r.txt", {"time": [0, 1], "outp": [0, 1]})
    with pytest.raises(MeasureError):
        load(path, ["outn"])
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.txt", ["outp"])


def test_command_fails_on_bad_record(tmp_path):
    path = tmp_path / "skew.txt"
    path.write_text("time outp\n0 nan\n1 2\n")
    result = subprocess.run([sys.executable, "-m", "meas", "skew", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Skew and common mode
# ----------------------------------------------------------------------------

def skew_record(lead_rise, lead_fall, period=2e-6):
    """outn's edges lead outp's by lead_rise (outp rising) and lead_fall (outp falling)."""
    time = grid(2.6 * period)
    p_edges = [k * period / 2 + 100e-9 for k in range(5)]
    n_edges = [edge - (lead_rise if k % 2 == 0 else lead_fall) for k, edge in enumerate(p_edges)]
    outp = trapezoid(time, p_edges, 0, VDD, 40e-9)
    outn = trapezoid(time, n_edges, VDD, 0, 40e-9)
    return {"time": time, "outp": outp, "outn": outn, "vdd": np.full_like(time, VDD)}


@pytest.mark.parametrize("lead_rise, lead_fall", [(3e-9, -2e-9), (-2e-9, 3e-9)])
def test_skew_signs_and_sizes(lead_rise, lead_fall):
    figures = skew(skew_record(lead_rise, lead_fall))
    assert figures["skew_rise_ns"] == pytest.approx(lead_rise * 1e9, abs=0.01)
    assert figures["skew_fall_ns"] == pytest.approx(lead_fall * 1e9, abs=0.01)


def test_skew_swapped_legs_flip_sign():
    record = skew_record(3e-9, 3e-9)
    swapped = dict(record, **{"outp": VDD - record["outn"], "outn": VDD - record["outp"]})
    assert skew(record)["skew_rise_ns"] == pytest.approx(3.0, abs=0.01)
    assert skew(swapped)["skew_rise_ns"] == pytest.approx(-3.0, abs=0.01)


def test_common_mode_at_zero_crossing():
    time = grid(5e-6)
    swing = trapezoid(time, [0.1e-6, 1.1e-6, 2.1e-6, 3.1e-6], -VDD / 2, VDD / 2, 60e-9)
    for offset in (0.3, -0.2):
        record = {"time": time, "outp": VDD / 2 + offset + swing / 2,
                  "outn": VDD / 2 + offset - swing / 2, "vdd": np.full_like(time, VDD)}
        figures = skew(record)
        assert figures["cm_rise_v"] == pytest.approx(VDD / 2 + offset, abs=1e-3)
        assert figures["cm_fall_v"] == pytest.approx(VDD / 2 + offset, abs=1e-3)


def test_skew_needs_a_second_cycle():
    record = skew_record(1e-9, 1e-9, period=2e-6)
    cut = record["time"] < 1.2e-6
    with pytest.raises(MeasureError):
        skew({name: column[cut] for name, column in record.items()})


# ----------------------------------------------------------------------------
# Dead time
# ----------------------------------------------------------------------------

def gate_record(gap_a_down, gap_a_up, gap_b_down, gap_b_up, edge=1e-9):
    """Leg A: P turns off at 100 ns, N on after gap_down; N off at 600 ns, P on after gap_up.
    Leg B the other way round: N off at 100 ns, P on after gap_up; P off at 600 ns, N on
    after gap_down, so gpa and gnb turn on together, and gpb and gna.

    A gap is from the off-going gate at 90 % toward off to the on-coming one at 10 % toward on.
    """
    time = grid(1.2e-6, 0.05e-9)
    record = {"time": time, "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, 1.8),
              "phase_a": trapezoid(time, [300e-9], 0, 1.8, 1e-9),
              "phase_b": trapezoid(time, [100e-9], 1.8, 0, 1e-9)}
    # an off-going gate is 90 % toward off at start + 0.9 edge, an on-coming one
    # 10 % toward on at start + 0.1 edge
    lag = 0.9 * edge - 0.1 * edge
    n_on_a = 100e-9 + lag + gap_a_down
    p_on_a = 600e-9 + lag + gap_a_up
    p_on_b = 100e-9 + lag + gap_b_up
    n_on_b = 600e-9 + lag + gap_b_down
    record["gpa"] = trapezoid(time, [100e-9, p_on_a], 0, VDD, edge)
    record["gna"] = trapezoid(time, [n_on_a, 600e-9], 0, VDD, edge)
    record["gpb"] = trapezoid(time, [p_on_b, 600e-9], VDD, 0, edge)
    record["gnb"] = trapezoid(time, [100e-9, n_on_b], VDD, 0, edge)
    return record


def test_dead_time_picks_least_in_both_orders():
    first = deadtime(gate_record(4e-9, 6e-9, 8e-9, 3e-9))
    second = deadtime(gate_record(3e-9, 8e-9, 6e-9, 4e-9))
    assert first["dead_min_ns"] == pytest.approx(3.0, abs=0.02)
    assert second["dead_min_ns"] == pytest.approx(3.0, abs=0.02)
    assert first["dead_a_down_ns"] == pytest.approx(4.0, abs=0.02)
    assert first["dead_b_up_ns"] == pytest.approx(3.0, abs=0.02)


def test_dead_time_ignores_turn_on_from_a_gate_off_since_the_start():
    record = gate_record(4e-9, 6e-9, 5e-9, 5e-9)
    record["gpa"] = np.where(record["time"] < 50e-9, VDD, record["gpa"])
    record["gna"] = np.where(record["time"] < 5e-9, 0.0, np.where(record["time"] < 40e-9, VDD,
                                                                    record["gna"]))
    assert deadtime(record)["dead_min_ns"] == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("first_gap, second_gap", [(20e-9, 7e-9), (7e-9, 20e-9)])
def test_nonoverlap_picks_least_handover(first_gap, second_gap):
    record = gate_record(4e-9, 6e-9, 5e-9, 5e-9)
    time = record["time"]
    # a high 100 to 500 ns, b high after first_gap until 900 ns, a again after second_gap
    record["phase_a"] = trapezoid(time, [100e-9, 500e-9, 900e-9 + second_gap], 0, 1.8, 0.2e-9)
    record["phase_b"] = trapezoid(time, [500e-9 + first_gap, 900e-9], 0, 1.8, 0.2e-9)
    assert deadtime(record)["nonoverlap_ns"] == pytest.approx(7.0, abs=0.02)


def test_dead_time_overlap_is_negative():
    figures = deadtime(gate_record(-2e-9, 5e-9, 5e-9, 5e-9))
    assert figures["dead_min_ns"] == pytest.approx(-2.0, abs=0.02)


# ----------------------------------------------------------------------------
# Diagonal turn-on match
# ----------------------------------------------------------------------------

P_RAMP, N_RAMP = 2e-9, 6e-9


def bridge_record(leads_a, leads_b, vdd=VDD):
    """A burst from the brake: the first edge turns gpa on with gnb already on, then
    diagonal B, A, B turn on at 0.61, 1.11 and 1.61 us with the given leads (NMOS less
    PMOS time, each gate 1 V from its off rail), and the brake turns gnb on at 2.6 us.

    The PMOS gates ramp over 2 ns and the NMOS gates over 6 ns, so a device that turns
    on at half its swing would lead by 1.2 ns more.
    """
    time = grid(3e-6, 0.05e-9)
    # a gate ramp covers its first volt in ramp / vdd
    p_cross, n_cross = P_RAMP / vdd, N_RAMP / vdd
    turn_b = [0.61e-6, 1.61e-6]
    turn_a = [1.11e-6]
    gp_on = {"a": [0.11e-6] + turn_a, "b": turn_b}
    gn_on = {"a": [t + p_cross - n_cross + lead for t, lead in zip(turn_b, leads_b)],
             "b": [t + p_cross - n_cross + lead for t, lead in zip(turn_a, leads_a)] + [2.6e-6]}
    gp_off = {"a": [0.6e-6, 1.6e-6], "b": [1.1e-6, 2.1e-6]}
    gn_off = {"a": [0.1e-6, 1.1e-6], "b": [0.6e-6, 1.6e-6]}
    record = {"time": time, "vdd": np.full_like(time, vdd)}
    for leg in "ab":
        # gates start off for the PMOS and on for the NMOS (the brake)
        gp_edges = sorted(gp_on[leg] + gp_off[leg])
        gn_edges = sorted(gn_off[leg] + gn_on[leg])
        record[f"gp{leg}"] = vdd - trapezoid(time, gp_edges, 0, vdd, P_RAMP)
        record[f"gn{leg}"] = vdd - trapezoid(time, gn_edges, 0, vdd, N_RAMP)
    return record


@pytest.mark.parametrize("leads_a, leads_b, larger", [
    ([25e-12], [-2e-12, -22e-12], 25.0),
    ([-12e-12], [30e-12, 20e-12], 25.0),
    ([12e-12], [-30e-12, -20e-12], -25.0),
])
def test_diagonal_lead_takes_the_larger_mean_with_its_sign(leads_a, leads_b, larger):
    figures = diagonals(bridge_record(leads_a, leads_b), VDD)
    assert figures["diag_a_lead_ps"] == pytest.approx(np.mean(leads_a) * 1e12, abs=0.5)
    assert figures["diag_b_lead_ps"] == pytest.approx(np.mean(leads_b) * 1e12, abs=0.5)
    assert figures["diag_lead_ps"] == pytest.approx(larger, abs=0.5)
    # the first edge and the brake turn on one device alone
    assert figures["diag_a_edges"] == 1
    assert figures["diag_b_edges"] == 2


def test_diagonal_lead_follows_the_supply():
    figures = diagonals(bridge_record([40e-12], [-10e-12, -10e-12], vdd=4.0), 4.0)
    assert figures["diag_lead_ps"] == pytest.approx(40.0, abs=0.5)


def test_diagonal_without_a_partner_fails():
    record = bridge_record([20e-12], [20e-12, 20e-12])
    with pytest.raises(MeasureError):
        diagonals(dict(record, gna=np.zeros_like(record["time"])), VDD)
    with pytest.raises(MeasureError):
        diagonals(dict(record, gpa=np.full_like(record["time"], VDD)), VDD)


@pytest.mark.parametrize("gaps, lead_ps", [((4e-9, 6e-9, 8e-9, 3e-9), 2000.0),
                                           ((3e-9, 8e-9, 6e-9, 4e-9), -2000.0)])
def test_dead_time_prints_the_diagonal_lead(gaps, lead_ps):
    figures = deadtime(gate_record(*gaps))
    assert figures["diag_lead_ps"] == pytest.approx(lead_ps, abs=2)


# ----------------------------------------------------------------------------
# Continuous drive
# ----------------------------------------------------------------------------

def drive_record(rise_ramp, fall_ramp, current_a, period=1e-6, cycles=12):
    time = grid(cycles * period + 0.3e-6, 1e-9)
    diff = np.full_like(time, -VDD)
    state = -VDD
    for cycle in range(cycles):
        for edge, ramp_s, target in ((cycle * period + 0.1e-6, rise_ramp, VDD),
                                     (cycle * period + 0.6e-6, fall_ramp, -VDD)):
            fraction = np.clip((time - edge) / ramp_s, 0, 1)
            diff = np.where(time >= edge, state + (target - state) * fraction, diff)
            state = target
    return {"time": time, "outp": VDD / 2 + diff / 2, "outn": VDD / 2 - diff / 2,
            "vdd": np.full_like(time, VDD), "ivdd": np.full_like(time, current_a)}


@pytest.mark.parametrize("rise_ramp, fall_ramp", [(50e-9, 80e-9), (80e-9, 50e-9)])
def test_drive_edge_swing_current(rise_ramp, fall_ramp):
    figures = drive(drive_record(rise_ramp, fall_ramp, 6e-3))
    assert figures["edge_ns"] == pytest.approx(64.0, rel=0.02)
    assert figures["edge_rise_ns"] == pytest.approx(0.8 * rise_ramp * 1e9, rel=0.02)
    assert figures["swing_vpp"] == pytest.approx(2 * VDD, rel=1e-3)
    assert figures["ivdd_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["over_v"] == pytest.approx(0.0, abs=1e-6)


def test_drive_sees_rail_excursion():
    record = drive_record(50e-9, 50e-9, 6e-3)
    record["outn"] = record["outn"] - 0.4
    assert drive(record)["over_v"] == pytest.approx(0.4, abs=1e-6)


def test_drive_sees_excursion_just_before_a_crossing():
    record = drive_record(50e-9, 50e-9, 6e-3)
    time = record["time"]
    # a dip on outp just as its second rising edge starts, before the 50 % crossing
    dip = (time > 1.1e-6 - 3e-9) & (time < 1.1e-6 + 2e-9)
    record["outp"] = np.where(dip, -0.35, record["outp"])
    assert drive(record)["over_v"] == pytest.approx(0.35, abs=1e-6)


def test_drive_needs_eleven_cycles():
    with pytest.raises(MeasureError):
        drive(drive_record(50e-9, 50e-9, 6e-3, cycles=9))


# ----------------------------------------------------------------------------
# Burst count, power-down current, supply ramps
# ----------------------------------------------------------------------------

def test_burst_counts_cycles_over_threshold():
    time = grid(12e-6, 2e-9)
    edges = [k * 1e-6 + 0.2e-6 for k in range(10)]
    outp = trapezoid(time, edges, 0, VDD, 50e-9)
    outn = VDD - outp
    outp[-10:] = -0.25
    outn[-20:-10] = VDD + 0.2
    record = {"time": time, "outp": outp, "outn": outn, "vdd": np.full_like(time, VDD)}
    figures = burst(record)
    assert set(figures) == {"cycles", "out_low_v", "out_above_v"}
    assert figures["cycles"] == 5
    assert figures["out_low_v"] == pytest.approx(-0.25)
    assert figures["out_above_v"] == pytest.approx(0.2)
    assert burst(dict(record, outn=np.minimum(outn, VDD)))["out_above_v"] == 0.0


def test_power_down_window():
    time = grid(20e-6, 10e-9)
    current = np.where(time < 15e-6, 5e-6, 0.4e-6)
    figures = pdcurrent({"time": time, "ivdd": current})
    assert figures["ivdd_ua"] == pytest.approx(0.4, rel=0.01)
    with pytest.raises(MeasureError):
        pdcurrent({"time": time[time < 18e-6], "ivdd": current[time < 18e-6]})


def pdtotal_columns():
    time = grid(20e-6, 10e-9)
    return {"time": time,
            "ivdd": np.where(time < 15e-6, 40e-6, 0.3e-6),
            "ivddl": np.where(time < 15e-6, 90e-6, np.where(time < 17.5e-6, 13e-6, 15e-6))}


def test_power_down_total_sums_both_supplies():
    figures = pdtotal(pdtotal_columns())
    assert figures["ivdd_ua"] == pytest.approx(0.3, rel=0.01)
    assert figures["ivddl_ua"] == pytest.approx(14.0, rel=0.01)
    assert figures["itotal_ua"] == pytest.approx(14.3, rel=0.01)


def test_power_down_total_command_needs_both_supplies(tmp_path):
    columns = pdtotal_columns()
    path = write_record(tmp_path / "pdtotal.txt", columns)
    result, figures = run_meas("pdtotal", path)
    assert result.returncode == 0, result.stderr
    assert figures["itotal_ua"] == pytest.approx(14.3, rel=0.01)
    del columns["ivddl"]
    result, figures = run_meas("pdtotal", write_record(tmp_path / "pdtotal.txt", columns))
    assert result.returncode != 0
    assert figures == {}
    short = {name: column[:1500] for name, column in pdtotal_columns().items()}
    with pytest.raises(MeasureError):
        pdtotal(short)


# ----------------------------------------------------------------------------
# Junction current at the out pin
# ----------------------------------------------------------------------------

def junction_columns(vdd=VDD, stop=None):
    vout = np.arange(-0.4, (vdd + 0.4 if stop is None else stop) + 0.5e-3, 1e-3)
    # a straight line reads exactly between points: 2 uA/V less 1 uA
    return {"v-sweep": vout + 1e-4, "vout": vout, "iout": 2e-6 * vout - 1e-6,
            "vdd": np.full_like(vout, vdd)}


@pytest.mark.parametrize("vdd, high_ua", [(5.0, 9.6), (4.5, 8.6)])
def test_junction_reads_each_level(vdd, high_ua):
    figures = junction(junction_columns(vdd))
    assert figures["ijunc_low_ua"] == pytest.approx(-1.6, abs=1e-6)
    assert figures["ijunc_low_200mv_ua"] == pytest.approx(-1.4, abs=1e-6)
    assert figures["ijunc_200mv_ua"] == pytest.approx(-0.6, abs=1e-6)
    assert figures["ijunc_high_ua"] == pytest.approx(high_ua, abs=1e-6)


def test_junction_fails_short_or_folded_sweep():
    with pytest.raises(MeasureError):
        junction(junction_columns(stop=VDD + 0.2))
    folded = junction_columns()
    folded["vout"] = folded["vout"].copy()
    folded["vout"][2000] = folded["vout"][1998]
    with pytest.raises(MeasureError):
        junction(folded)


def test_junction_command_reads_a_sweep_record(tmp_path):
    result, figures = run_meas("junction", write_record(tmp_path / "junction.txt", junction_columns()))
    assert result.returncode == 0, result.stderr
    assert figures["ijunc_high_ua"] == pytest.approx(9.6, abs=1e-5)
    columns = junction_columns()
    columns = {"time": columns.pop("v-sweep"), **columns}
    result, figures = run_meas("junction", write_record(tmp_path / "junction.txt", columns))
    assert result.returncode != 0
    assert figures == {}


def test_junction_command_reads_ngspice_record():
    # rows of the tt run of the junction bench near each level, every 20th elsewhere
    result, figures = run_meas("junction", CASES / "junction_tt.txt")
    assert result.returncode == 0, result.stderr
    assert figures["ijunc_low_ua"] == pytest.approx(-0.6245, rel=1e-3)
    assert figures["ijunc_low_200mv_ua"] == pytest.approx(-0.04531, rel=1e-3)
    assert figures["ijunc_200mv_ua"] == pytest.approx(-0.0007994, rel=1e-3)
    assert figures["ijunc_high_ua"] == pytest.approx(0.01028, rel=1e-3)


def test_ramp_overlap_and_peak():
    time = grid(1e-6, 0.1e-9)
    record = gate_record(5e-9, 5e-9, -3e-9, 5e-9)
    record = {name: np.interp(time, record["time"], column) for name, column in record.items()}
    record["time"] = time
    record["ivdd"] = np.where((time > 0.3e-6) & (time < 0.31e-6), 0.12, 1e-3)
    figures = ramp(record)
    # both gates past their 10 % levels for the 3 ns of negative gap, to a 0.1 ns step
    assert figures["overlap_ns"] == pytest.approx(3.0, abs=0.15)
    assert figures["ipeak_ma"] == pytest.approx(120.0)


def pdpeak_record(path, low_leg, high_leg, columns=("outp", "outn", "vdd")):
    time = grid(4e-6, 2e-9)
    legs = {"outp": np.full_like(time, 2.5), "outn": np.full_like(time, 2.5)}
    legs[low_leg] = np.where((time > 1e-6) & (time < 1.2e-6), -0.18, legs[low_leg])
    legs[high_leg] = np.where((time > 2e-6) & (time < 2.1e-6), VDD + 0.07, legs[high_leg])
    record = {"time": time, **legs, "vdd": np.full_like(time, VDD)}
    return write_record(path, {name: record[name] for name in ("time", *columns)})


@pytest.mark.parametrize("low_leg, high_leg", [("outp", "outn"), ("outn", "outp")])
def test_pdpeak_command_reads_its_record(tmp_path, low_leg, high_leg):
    path = pdpeak_record(tmp_path / "pdpeak.txt", low_leg, high_leg)
    result = subprocess.run([sys.executable, "-m", "meas", "pdpeak", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["out_low_v"]) == pytest.approx(-0.18)
    assert float(figures["out_above_v"]) == pytest.approx(0.07)
    assert float(figures["cycles"]) == 0


def test_pdpeak_command_fails_without_a_leg(tmp_path):
    path = pdpeak_record(tmp_path / "pdpeak.txt", "outp", "outn", ("outp", "vdd"))
    result = subprocess.run([sys.executable, "-m", "meas", "pdpeak", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# ----------------------------------------------------------------------------
# Listen: release step, echo loss, pin current
# ----------------------------------------------------------------------------

def listen_step_columns(falls=(2e-6,), spike=-6e-3, step=-4e-3):
    time = grid(12e-6, 5e-9)
    gna = trapezoid(time, [0.0] + list(falls), 0, VDD, 2e-9)
    outp = np.where(time > falls[0] + 10e-9, step, 1e-3)
    outp = np.where((time > falls[0] + 15e-9) & (time < falls[0] + 40e-9), spike, outp)
    return {"time": time, "outp": outp, "gna": gna, "vdd": np.full_like(time, VDD)}


@pytest.mark.parametrize("spike, step, largest", [(-9e-3, -4e-3, 10.0), (-2e-3, 7e-3, 6.0)])
def test_release_step_takes_the_largest_move(spike, step, largest):
    figures = release_step(listen_step_columns(spike=spike, step=step))
    assert figures["release_step_mv"] == pytest.approx(largest, abs=1e-6)


def test_release_step_needs_one_release():
    with pytest.raises(MeasureError):
        release_step(listen_step_columns(falls=(2e-6, 4e-6, 6e-6)))
    record = listen_step_columns()
    with pytest.raises(MeasureError):
        release_step(dict(record, gna=np.full_like(record["time"], VDD)))


@pytest.mark.parametrize("loaded", [[0.9, 0.99], [0.99, 0.9]])
def test_echo_loss_takes_the_worst_frequency(loaded):
    figures = echo_loss({"frequency": np.array([39e3, 41e3]), "loaded": np.array(loaded),
                         "alone": np.array([1.0, 1.0])})
    assert figures["echo_loss_db"] == pytest.approx(0.9151, abs=1e-4)


def test_echo_loss_fails_without_a_level():
    with pytest.raises(MeasureError):
        echo_loss({"frequency": np.array([40e3, 41e3]), "loaded": np.array([0.0, 0.9]),
                   "alone": np.array([1.0, 1.0])})


def pin_columns(low_ua, high_ua, stop=0.2):
    # current into outp at -0.2, -0.1, 0, 0.1 and 0.2 V, straight between
    vout = np.arange(-0.2, stop + 1e-9, 0.1)
    current = np.where(vout < 0, low_ua * vout / 0.2, high_ua * vout / 0.2) * 1e-6
    return {"v-sweep": vout, "vout": vout, "iin": current}


@pytest.mark.parametrize("low_ua, high_ua", [(3.0, 0.2), (0.2, 0.5)])
def test_pin_current_reads_both_ends(low_ua, high_ua):
    figures = pin_current(pin_columns(low_ua, high_ua))
    assert figures["ipin_low_ua"] == pytest.approx(-low_ua, abs=1e-6)
    assert figures["ipin_high_ua"] == pytest.approx(high_ua, abs=1e-6)
    assert figures["ipin_ua"] == pytest.approx(max(low_ua, high_ua), abs=1e-6)


def test_pin_current_fails_on_a_short_or_folded_sweep():
    with pytest.raises(MeasureError):
        pin_current(pin_columns(1.0, 1.0, stop=0.1))
    folded = pin_columns(1.0, 1.0)
    folded["vout"] = folded["vout"].copy()
    folded["vout"][3] = folded["vout"][1]
    with pytest.raises(MeasureError):
        pin_current(folded)


def write_listen_records(folder):
    write_record(folder / "listen_step.txt", listen_step_columns())
    write_record(folder / "listen_echo.txt", {"frequency": [39e3, 40e3, 41e3], "loaded": [0.95, 0.9, 0.95],
                                              "alone": [1.0, 1.0, 1.0]})
    write_record(folder / "listen_pin.txt", pin_columns(2.0, 0.5))


def test_listen_command_reads_its_three_records(tmp_path):
    write_listen_records(tmp_path)
    result, figures = run_meas("listen", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["release_step_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["echo_loss_db"] == pytest.approx(0.9151, abs=1e-4)
    assert figures["ipin_ua"] == pytest.approx(2.0, abs=1e-6)
    (tmp_path / "listen_echo.txt").unlink()
    result, figures = run_meas("listen", tmp_path)
    assert result.returncode != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# Damping: blind time, ratio, damped burst's range and gate gaps
# ----------------------------------------------------------------------------

GATE_RAMP = 1e-9


def leg_gates(time, changes, start):
    """Gate levels of one leg through a list of (time, state, gap); a state is P (pull-up
    on), N (pull-down on) or O (both off). The off-going gate moves first, and the
    on-coming one reaches 10 % toward on gap after the other reached 90 % toward off."""
    levels = {"P": (0.0, 0.0), "N": (VDD, VDD), "O": (VDD, 0.0)}
    gp_edges, gn_edges = [], []
    state = start
    for when, target, gap in changes:
        (gp0, gn0), (gp1, gn1) = levels[state], levels[target]
        late = when + 0.8 * GATE_RAMP + gap
        if gp0 != gp1:
            gp_edges.append(when if gp1 == VDD else late)
        if gn0 != gn1:
            gn_edges.append(when if gn1 == 0 else late)
        state = target
    gp = trapezoid(time, sorted(gp_edges), 0, VDD, GATE_RAMP)
    gn = trapezoid(time, sorted(gn_edges), 0, VDD, GATE_RAMP)
    gp0, gn0 = levels[start]
    return (gp if gp0 == 0 else VDD - gp), (gn if gn0 == 0 else VDD - gn)


RING_HZ = 500e3


def ring(time, start, stop, amplitude):
    """A sine of RING_HZ from start to stop that starts rising through zero at start."""
    inside = (time >= start) & (time < stop)
    return np.where(inside, amplitude * np.sin(2 * np.pi * RING_HZ * (time - start)), 0.0)


def damp_record(tau_brake, tau_damped, ring_brake=2e-3, ring_damped=50e-6, us=1e-6):
    """A braked burst whose last drive edge (gpb at half swing) is at 15 us and whose
    release is at 40 us, then the damped pin at 60 us and a damped burst whose last
    edge is at 75 us and release at 85 us. outp decays from 0.25 V with tau_brake and
    from 0.2 V with tau_damped after each release. The motional current im rings at
    ring_brake from leg B's brake at 20 us and at ring_damped from its brake at 77 us,
    and at 5 mA between each last edge and its brake."""
    time = np.concatenate([grid(110e-6, 20e-9), [14.9e-6 + k * 0.05e-9 for k in range(4000)],
                           [69.9e-6 + k * 0.05e-9 for k in range(4000)],
                           [74.9e-6 + k * 0.05e-9 for k in range(4000)],
                           [76.9e-6 + k * 0.05e-9 for k in range(4000)]])
    time = np.unique(time)
    half = 0.5 * GATE_RAMP
    a_changes = [(10 * us, "P", 4e-9), (15 * us, "N", 1e-9), (40 * us, "O", 0),
                 (65 * us, "N", 0), (70 * us, "P", 6e-9), (75 * us, "N", 8e-9), (85 * us, "O", 0)]
    b_changes = [(15 * us - 0.8 * GATE_RAMP - 5e-9 - half, "P", 5e-9), (20 * us, "N", 5e-9),
                 (75 * us - 0.8 * GATE_RAMP - 7e-9 - half, "P", 7e-9), (77 * us, "N", 3e-9)]
    gpa, gna = leg_gates(time, a_changes, "N")
    gpb, gnb = leg_gates(time, b_changes, "N")
    outp = np.where(time > 40 * us, 0.25 * np.exp(-(time - 40 * us) / tau_brake), 0.0)
    outp = np.where(time > 85 * us, 0.2 * np.exp(-(time - 85 * us) / tau_damped), outp)
    outn = np.where((time > 30 * us) & (time < 31 * us), -0.5, 0.0)
    outn = np.where((time > 80 * us) & (time < 81 * us), -0.2, outn)
    outn = np.where((time > 78 * us) & (time < 79 * us), VDD + 0.15, outn)
    damped = trapezoid(time, [60 * us], 0, 1.8, 2e-9)
    brakes = [20 * us + 0.8 * GATE_RAMP + 5e-9 + half, 77 * us + 0.8 * GATE_RAMP + 3e-9 + half]
    im = (ring(time, 15 * us, brakes[0], 5e-3) + ring(time, brakes[0], 50 * us, ring_brake)
          + ring(time, 75 * us, brakes[1], 5e-3) + ring(time, brakes[1], 110 * us, ring_damped))
    return {"time": time, "outp": outp, "outn": outn, "gpa": gpa, "gna": gna, "gpb": gpb,
            "gnb": gnb, "vdd": np.full_like(time, VDD), "damped": damped, "im": im}


@pytest.mark.parametrize("tau_brake, tau_damped", [(4e-6, 2e-6), (2e-6, 8e-6)])
def test_damp_blind_times_in_both_orders(tau_brake, tau_damped):
    figures = damp(damp_record(tau_brake, tau_damped))
    brake = 40 + tau_brake * 1e6 * np.log(2.5) - 15
    damped = 85 + tau_damped * 1e6 * np.log(2.0) - 75
    assert figures["release_brake_us"] == pytest.approx(25.0, abs=0.01)
    assert figures["release_damped_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["blind_brake_us"] == pytest.approx(brake, abs=0.03)
    assert figures["blind_damped_us"] == pytest.approx(damped, abs=0.03)
    assert figures["blind_ratio"] == pytest.approx(damped / brake, rel=2e-3)
    assert figures["listen_peak_brake_mv"] == pytest.approx(250.0, rel=0.01)
    assert figures["listen_peak_damped_mv"] == pytest.approx(200.0, rel=0.01)


@pytest.mark.parametrize("ring_brake, ring_damped", [(2e-3, 50e-6), (30e-6, 0.9e-3)])
def test_damp_ring_is_the_first_period_of_each_brake(ring_brake, ring_damped):
    figures = damp(damp_record(4e-6, 2e-6, ring_brake, ring_damped))
    assert figures["ring_brake_ua"] == pytest.approx(ring_brake * 1e6, rel=1e-3)
    assert figures["ring_damped_ua"] == pytest.approx(ring_damped * 1e6, rel=1e-3)


def test_damp_ring_fails_without_a_whole_period_before_the_release():
    record = damp_record(4e-6, 2e-6)
    time = record["time"]
    slow = np.where(time > 77.1e-6, 1e-4 * np.sin(2 * np.pi * 50e3 * (time - 77.1e-6)), 0.0)
    with pytest.raises(MeasureError):
        damp(dict(record, im=np.where(time > 75e-6, slow, record["im"])))


def test_damp_range_and_gaps_are_the_damped_burst_alone():
    figures = damp(damp_record(4e-6, 2e-6))
    assert figures["damped_low_v"] == pytest.approx(-0.2)
    assert figures["damped_above_v"] == pytest.approx(0.15)
    assert figures["damped_dead_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["damped_gaps"] == 4


def test_damp_braked_burst_is_judged_alone():
    record = damp_record(4e-6, 2e-6)
    time = record["time"]
    pulses = np.zeros_like(time)
    for start in (2e-6, 5e-6, 8e-6, 62e-6):
        pulses = np.where((time > start) & (time < start + 1e-6), VDD, pulses)
    pulses = np.where((time > 5.2e-6) & (time < 5.4e-6), VDD + 0.1, pulses)
    record["outp"] = record["outp"] + pulses
    figures = damp(record)
    assert figures["braked_cycles"] == 3
    assert figures["braked_low_v"] == pytest.approx(-0.5)
    assert figures["braked_above_v"] == pytest.approx(0.1)
    assert figures["damped_low_v"] == pytest.approx(-0.2)
    assert figures["damped_above_v"] == pytest.approx(0.15)


def test_damp_blind_time_within_band_is_the_release():
    record = damp_record(4e-6, 2e-6)
    record["outp"] = np.where(record["time"] > 85e-6, 0.05, record["outp"])
    assert damp(record)["blind_damped_us"] == pytest.approx(10.0, abs=0.01)


def test_damp_fails_unsettled_or_without_its_cases():
    with pytest.raises(MeasureError):
        damp(damp_record(4e-6, 30e-6))
    record = damp_record(4e-6, 2e-6)
    with pytest.raises(MeasureError):
        damp(dict(record, damped=np.zeros_like(record["time"])))
    with pytest.raises(MeasureError):
        damp(dict(record, gna=np.full_like(record["time"], VDD)))


def test_damp_command_fails_without_the_damped_pin_or_the_ring(tmp_path):
    record = damp_record(4e-6, 2e-6)
    result, figures = run_meas("damp", write_record(tmp_path / "damp.txt", record))
    assert result.returncode == 0, result.stderr
    assert figures["blind_ratio"] == pytest.approx(damp(record)["blind_ratio"], rel=1e-5)
    for column in ("damped", "im"):
        result, figures = run_meas("damp", write_record(tmp_path / "damp.txt",
                                                        {name: value for name, value in record.items()
                                                         if name != column}))
        assert result.returncode != 0
        assert figures == {}
