import os
import subprocess
import sys
from pathlib import Path

import pytest

from haydrive import benchtime

ROOT = Path(__file__).resolve().parent.parent


def run_folder(folder, start, seconds, log="run.log"):
    folder.mkdir(parents=True)
    command, end = folder / f"{log}.cmd", folder / log
    command.write_text("ngspice -b run.sp\n")
    end.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(end, (start + seconds, start + seconds))


def test_runs_are_summed_by_configuration_and_bench_faults_apart(tmp_path):
    run_folder(tmp_path / "haydrive" / "spec" / "sweep" / "typ_range_hi_1", 1000, 200)
    run_folder(tmp_path / "haydrive" / "spec" / "sweep" / "typ_range_hi_0", 1000, 150)
    run_folder(tmp_path / "haydrive" / "spec" / "model" / "typ_range_hi_1", 1000, 30, log="command.log")
    run_folder(tmp_path / "haydrive" / "faults" / "no_startup" / "run" / "spec" / "startup" / "typ", 1000, 7)
    assert sorted(seconds for _, seconds in benchtime.runs(tmp_path)) == [7, 30, 150, 200]
    done = subprocess.run([sys.executable, "-m", "haydrive.benchtime", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "haydrive: 387 core-s (sweep 350, model 30, fault no_startup 7)" in done.stdout
    assert done.stdout.strip().endswith("bench_core_s = 387")


def test_a_run_that_never_wrote_its_log_fails(tmp_path):
    folder = tmp_path / "haydrive" / "spec" / "idle" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(benchtime.BenchTimeError, match="no run.log"):
        benchtime.runs(tmp_path)


def test_a_folder_with_no_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "haydrive.benchtime", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no bench run" in done.stderr
