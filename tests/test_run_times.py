# ----------------------------------------------------------------------------
# test_run_times.py  CPU time table of a run folder
# ----------------------------------------------------------------------------
import pytest

import run_times


def run_folder(root, bench, point, command=None, log=None):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && true\n")
    if command is not None:
        (folder / "command.log").write_text(command)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_runner_figures_are_summed_per_bench(tmp_path):
    run_folder(tmp_path, "pattern", "tt", "steps = 1000\nsetup_cpu_s = 20\ncpu_s = 600\npeak_mb = 3400\n")
    run_folder(tmp_path, "pattern", "ss", "steps = 3000\nsetup_cpu_s = 24\ncpu_s = 1800\npeak_mb = 3500\n")
    row = run_times.summary(run_times.runs(tmp_path)["spec/pattern"])
    assert row["cpu_min"] == pytest.approx(40.0)
    assert row["run_s"] == (600, 1800)
    assert row["steps"] == pytest.approx(2000)
    assert row["setup_s"] == pytest.approx(22)
    assert row["peak_mb"] == 3500 and not row["elapsed"]


def test_a_plain_deck_gives_its_elapsed_time_and_says_so(tmp_path):
    run_folder(tmp_path, "rsnm", "tt_sample_1", log="Total analysis time (seconds) = 1.5\n"
                                                     "Total elapsed time (seconds) = 2.25 \n")
    row = run_times.summary(run_times.runs(tmp_path)["spec/rsnm"])
    assert row["cpu_min"] == pytest.approx(2.25 / 60) and row["elapsed"]


def test_a_run_with_no_time_is_counted_but_not_timed(tmp_path):
    run_folder(tmp_path, "hold", "ff", command="leak_na_per_bit = 0.03\n")
    run_folder(tmp_path, "hold", "ff_2", command="cpu_s = 60\n")
    row = run_times.summary(run_times.runs(tmp_path)["spec/hold"])
    assert row["runs"] == 2 and row["timed"] == 1 and row["cpu_min"] == pytest.approx(1.0)


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.runs(tmp_path / "none")
    with pytest.raises(run_times.TimesError):
        run_times.runs(tmp_path)


def test_wall_time_runs_from_the_command_to_the_last_file(tmp_path):
    import os
    folder = run_folder(tmp_path, "drv", "tt", log="no time here\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "run.log", (1090, 1090))
    row = run_times.summary(run_times.runs(tmp_path)["spec/drv"])
    assert row["timed"] == 0 and row["cpu_min"] is None
    assert row["wall_min"] == pytest.approx(1.5)
