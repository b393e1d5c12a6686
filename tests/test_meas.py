# ============================================================================
# tests/test_meas.py           bench figures on signals with known answers
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from meas.figures import burst, deadtime, drive, pdcurrent, ramp, skew
from meas.waves import MeasureError, crossings, load

VDD = 5.0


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
    """Each leg: P turns off at 100 ns, N on after gap_down; N off at 600 ns, P on after gap_up.

    A gap is from the off-going gate at 90 % toward off to the on-coming one at 10 % toward on.
    """
    time = grid(1.2e-6, 0.05e-9)
    record = {"time": time, "vdd": np.full_like(time, VDD), "vddl": np.full_like(time, 1.8),
              "phase_a": trapezoid(time, [300e-9], 0, 1.8, 1e-9),
              "phase_b": trapezoid(time, [100e-9], 1.8, 0, 1e-9)}
    for leg, down, up in (("a", gap_a_down, gap_a_up), ("b", gap_b_down, gap_b_up)):
        p_off, n_off = 100e-9, 600e-9
        # gp rising reaches 90 % at start + 0.9 edge; gn rising reaches 10 % at start + 0.1 edge
        n_on = p_off + 0.9 * edge + down - 0.1 * edge
        p_on = n_off + 0.9 * edge + up - 0.1 * edge
        record[f"gp{leg}"] = trapezoid(time, [p_off, p_on], 0, VDD, edge)
        record[f"gn{leg}"] = trapezoid(time, [n_on, n_off], 0, VDD, edge)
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
    idiode = np.where((time > 3e-6) & (time < 3.1e-6), 2.5e-3, 1e-9)
    record = {"time": time, "outp": outp, "outn": outn, "vdd": np.full_like(time, VDD),
              "idiode": idiode}
    figures = burst(record)
    assert figures["diode_peak_ua"] == pytest.approx(2500.0)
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


def pdpeak_record(path, low_leg, high_leg, columns=("outp", "outn", "vdd", "idiode")):
    time = grid(4e-6, 2e-9)
    legs = {"outp": np.full_like(time, 2.5), "outn": np.full_like(time, 2.5)}
    legs[low_leg] = np.where((time > 1e-6) & (time < 1.2e-6), -0.18, legs[low_leg])
    legs[high_leg] = np.where((time > 2e-6) & (time < 2.1e-6), VDD + 0.07, legs[high_leg])
    record = {"time": time, **legs, "vdd": np.full_like(time, VDD),
              "idiode": np.full_like(time, 1e-9)}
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


def test_pdpeak_command_fails_without_junction_current(tmp_path):
    path = pdpeak_record(tmp_path / "pdpeak.txt", "outp", "outn", ("outp", "outn", "vdd"))
    result = subprocess.run([sys.executable, "-m", "meas", "pdpeak", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
