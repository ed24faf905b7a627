"""gibsize.budget on hand-made run folders whose log times are set by hand (os.utime)."""
import os

import pytest

from gibsize import budget


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_seconds_per_bench_by_hand(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec / "tune" / "tt_temp_27", 1000.0, 1060.0)   # 60 s
    make_run(spec / "tune" / "ss_temp_27", 1000.0, 1090.0)   # 90 s, the longest
    make_run(spec / "startup" / "tt_temp_27", 2000.0, 2030.0)
    table = budget.bench_seconds(spec)
    assert table["tune"] == (2, pytest.approx(150.0), pytest.approx(90.0))
    assert table["startup"] == (1, pytest.approx(30.0), pytest.approx(30.0))


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no such folder"):
        budget.bench_seconds(tmp_path / "spec")
    run = tmp_path / "spec" / "tune" / "tt"
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("x\n")
    with pytest.raises(budget.BudgetError, match="run.log.cmd or run.log missing"):
        budget.bench_seconds(tmp_path / "spec")


def test_no_runs_fails_and_cli_exits_1(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert budget.main([str(tmp_path)]) == 1
    assert "no bench run folders" in capsys.readouterr().err
