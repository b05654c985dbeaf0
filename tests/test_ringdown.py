"""Known answers for the ring-down record's table (sweeps/ringdown.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "sweeps" / "ringdown.py"
FIGS = {"loop_gain1": 0.86, "loop_gain1_mhz": 15.0, "loop_gain1_6m": 0.84, "ring_ratio1": 1e-7,
        "ring_late1_uv": 0.01, "loop_gain2": 0.84, "loop_gain2_mhz": 30.0, "loop_gain2_6m": 0.82,
        "ring_ratio2": 2e-7, "ring_late2_uv": 0.01, "ring_driven2_uv": 0.02, "loop_gain": 0.86}


def write_run(root, case, name, **over):
    folder = root / case / "spec" / "stage" / name
    folder.mkdir(parents=True)
    figs = {**FIGS, **over}
    (folder / "run.log").write_text("noise line\n" + "".join(f"{k} = {v}\n" for k, v in figs.items()))


def run(root, *cases, corners="tt"):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), corners, *cases],
                          capture_output=True, text=True)


def test_wide_copy_caught_only_when_both_readings_say_so(tmp_path):
    write_run(tmp_path, "nominal", "tt")
    write_run(tmp_path, "nauta1_inv5_35", "tt", loop_gain1=1.005, ring_ratio1=1.7, loop_gain=1.005)
    write_run(tmp_path, "nauta1_inv5_30", "tt", loop_gain1=1.015, ring_ratio1=0.61, loop_gain=1.015)
    done = run(tmp_path, "nominal", "nauta1_inv5_35", "nauta1_inv5_30")
    assert done.returncode == 0, done.stderr
    assert "| nauta1_inv5_35 | tt | nominal yes |" in done.stdout
    assert "| nauta1_inv5_30 | tt | nominal no |" in done.stdout   # reads 1 but decays


def test_worst_sample_and_sigma(tmp_path):
    for k, lg in ((1, 0.80), (2, 0.90), (3, 0.85)):       # worst in the middle
        write_run(tmp_path, "nominal", f"ss_cold_sample_{k}", loop_gain=lg)
    done = run(tmp_path, "nominal", corners="ss_cold")
    assert done.returncode == 0, done.stderr
    assert "worst of 3 samples: sample 2" in done.stdout
    assert "| nominal | ss_cold | loop_gain | 3 | 0.85 | 0.05 | 0.9 | 1.05 |" in done.stdout


def test_missing_figure_or_run_fails(tmp_path):
    write_run(tmp_path, "nominal", "tt")
    (tmp_path / "nominal" / "spec" / "stage" / "tt" / "run.log").write_text("loop_gain = 0.8\n")
    assert run(tmp_path, "nominal").returncode == 1
    assert run(tmp_path, "absent").returncode == 1
