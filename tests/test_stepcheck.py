# ============================================================================
# test_stepcheck.py            damp bench at two maximum steps
# ============================================================================

import subprocess
import sys

import pytest

from meas.stepcheck import StepError, change, pairs, split_case


def write_run(folder, name, ring, extra="blind_ratio = 0.2\n"):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"{extra}ring_damped_ua = {ring}\n")


def run_check(folder):
    return subprocess.run([sys.executable, "-m", "meas.stepcheck", str(folder)],
                          capture_output=True, text=True)


def test_case_names_drop_the_refinement():
    assert split_case("tt_fburst_40000.0_refine_1.0") == (1.0, "tt_fburst_40000.0")
    assert split_case("ff_cold_refine_2.0_fburst_300000.0") == (2.0, "ff_cold_fburst_300000.0")
    with pytest.raises(StepError):
        split_case("tt_fburst_40000.0")


@pytest.mark.parametrize("coarse, fine", [(100.0, 105.0), (105.0, 100.0)])
def test_pairs_coarse_with_fine_in_either_order(tmp_path, coarse, fine):
    write_run(tmp_path, "tt_refine_1.0_fburst_40000.0", coarse)
    write_run(tmp_path, "tt_refine_2.0_fburst_40000.0", fine)
    assert pairs(tmp_path) == {"tt_fburst_40000.0": (1.0, coarse, 2.0, fine)}
    assert change(coarse, fine) == pytest.approx(abs(coarse - fine) / fine)


def test_halving_that_moves_the_ring_by_a_tenth_fails(tmp_path):
    write_run(tmp_path, "tt_refine_1.0_fburst_40000.0", 100.0)
    write_run(tmp_path, "tt_refine_2.0_fburst_40000.0", 104.0)
    write_run(tmp_path, "ss_cold_refine_1.0_fburst_40000.0", 10.0)
    write_run(tmp_path, "ss_cold_refine_2.0_fburst_40000.0", 9.5)
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 of 2 cases" in result.stdout
    (tmp_path / "ss_cold_refine_2.0_fburst_40000.0" / "post.log").write_text("ring_damped_ua = 5\n")
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert "1 of 2 cases" in result.stdout


def test_missing_or_garbled_runs_fail(tmp_path):
    write_run(tmp_path, "tt_refine_1.0_fburst_40000.0", 100.0)
    assert run_check(tmp_path).returncode == 1
    write_run(tmp_path, "tt_refine_3.0_fburst_40000.0", 100.0)
    assert run_check(tmp_path).returncode == 1
    (tmp_path / "tt_refine_3.0_fburst_40000.0").rename(tmp_path / "tt_refine_2.0_fburst_40000.0")
    assert run_check(tmp_path).returncode == 0
    (tmp_path / "tt_refine_2.0_fburst_40000.0" / "post.log").write_text("ring_damped_ua: 100\n")
    assert run_check(tmp_path).returncode == 1
    (tmp_path / "tt_refine_2.0_fburst_40000.0" / "post.log").write_text("blind_ratio = 0.2\n")
    assert run_check(tmp_path).returncode == 1
    (tmp_path / "tt_refine_2.0_fburst_40000.0" / "post.log").unlink()
    assert run_check(tmp_path).returncode == 1
    assert run_check(tmp_path / "absent").returncode == 1
