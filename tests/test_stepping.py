# ----------------------------------------------------------------------------
# test_stepping.py  fine step limit where the macro works
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

import stepping

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9


# times
def test_times_with_their_suffixes():
    assert stepping.seconds("0.25n") == pytest.approx(0.25 * NS)
    assert stepping.seconds("4n") == pytest.approx(4 * NS)
    assert stepping.seconds("20ns") == pytest.approx(20 * NS)
    assert stepping.seconds("3u") == pytest.approx(3e-6)


@pytest.mark.parametrize("text", ["", "fast", "-1n", "0n", "1x"])
def test_unreadable_or_empty_times_fail(text):
    with pytest.raises(stepping.StepError):
        stepping.seconds(text)


# window
def window():
    return stepping.StepWindow(fine=0.25 * NS, guard=4 * NS, vdd=1.5)


def test_idle_steps_keep_their_length():
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[0.0, 0.0])
    assert steps.limit(10 * NS, 2 * NS) == pytest.approx(2 * NS)
    assert steps.fine_steps == 0 and steps.steps == 1


@pytest.mark.parametrize("levels", [[1.5, 0.0], [0.0, 1.5]])
def test_either_watched_net_holds_the_fine_limit_until_the_guard_ends(levels):
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[0.0, 0.0])
    steps.accepted(20 * NS, clock=0.0, watched=levels)
    assert steps.limit(20 * NS, 2 * NS) == pytest.approx(0.25 * NS)
    steps.accepted(30 * NS, clock=0.0, watched=[0.0, 0.0])
    assert steps.limit(23.9 * NS, 2 * NS) == pytest.approx(0.25 * NS)
    assert steps.limit(24.1 * NS, 2 * NS) == pytest.approx(2 * NS)
    assert steps.fine_steps == 2


def test_a_net_below_a_tenth_of_vdd_holds_nothing():
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[0.14])
    assert steps.limit(10 * NS, 2 * NS) == pytest.approx(2 * NS)
    steps.accepted(11 * NS, clock=0.0, watched=[0.16])
    assert steps.limit(11 * NS, 2 * NS) == pytest.approx(0.25 * NS)


def test_a_rising_clock_starts_a_guard_and_a_falling_one_does_not():
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[0.0])
    assert steps.limit(10 * NS, 2 * NS) == pytest.approx(2 * NS)
    steps.accepted(50 * NS, clock=1.5, watched=[0.0])
    assert steps.limit(53 * NS, 2 * NS) == pytest.approx(0.25 * NS)
    assert steps.limit(54.5 * NS, 2 * NS) == pytest.approx(2 * NS)
    steps.accepted(75 * NS, clock=0.0, watched=[0.0])
    assert steps.limit(75.5 * NS, 2 * NS) == pytest.approx(2 * NS)


def test_a_step_already_fine_is_never_lengthened():
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[1.5])
    assert steps.limit(10 * NS, 0.01 * NS) == pytest.approx(0.01 * NS)


def test_repeated_calls_for_one_step_count_once():
    steps = window()
    steps.accepted(10 * NS, clock=0.0, watched=[1.5])
    steps.limit(10 * NS, 2 * NS, new_step=True)
    steps.limit(10 * NS, 2 * NS, new_step=False)
    assert steps.steps == 1 and steps.fine_steps == 1


# final step
def test_a_step_past_the_end_lands_exactly_on_it():
    final = 300 * NS
    time = 299.9 * NS
    delta = stepping.landing(time, 2 * NS, final)
    assert time + delta == final


def test_a_step_short_of_the_end_is_kept():
    assert stepping.landing(100 * NS, 2 * NS, 300 * NS) == pytest.approx(2 * NS)


# stop time
def test_stop_time_literal_and_from_an_included_parameter(tmp_path):
    assert stepping.final_time("t\n.tran 1n 300n 0 2n uic\n") == pytest.approx(300 * NS)
    stimulus = tmp_path / "stim.spice"
    stimulus.write_text(".param t_end=1250.0000n t_period=50.0n\n")
    deck = f"t\n.include {stimulus}\n.tran 1n {{t_end}} 0 2n uic\n"
    assert stepping.final_time(deck) == pytest.approx(1250 * NS)


@pytest.mark.parametrize("deck", ["t\n.end\n", "t\n.tran 1n {t_end} 0 2n\n", "t\n.tran 1n 2n\n.tran 1n 3n\n"])
def test_missing_or_doubled_stop_time_fails(deck):
    with pytest.raises(stepping.StepError):
        stepping.final_time(deck)


# printed figures
def test_figures_read_and_a_failed_measure_is_none():
    log = ["t_access_ns         =  4.94204e+00", "vvss_peak = 3.3e-02 at= 1.0e-07",
           "t_wl_fall = failed", "Measurements for Transient Analysis"]
    values = stepping.figures(log)
    assert values["t_access_ns"] == pytest.approx(4.94204)
    assert values["vvss_peak"] == pytest.approx(0.033)
    assert values["t_wl_fall"] is None


def test_an_ngspice_error_raises():
    with pytest.raises(stepping.StepError):
        stepping.figures(["doAnalyses: TRAN:  Timestep too small; time = 3e-07"])


# environment
def test_missing_environment_fails(tmp_path):
    args = type("Args", (), {"deck": "x.sp", "watch": "busy", "clock": "clk", "fine": "0.25n", "guard": "4n"})
    with pytest.raises(stepping.StepError):
        stepping.run(args, {"SIGNOFF_HEADER": "h", "SIGNOFF_DIR": str(tmp_path)})


def test_start_up_file_without_one_thread_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n")
    args = type("Args", (), {"deck": "x.sp", "watch": "busy", "clock": "clk", "fine": "0.25n", "guard": "4n"})
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                   "SPICE_USERINIT_DIR": str(tmp_path), "SIGNOFF_VDD": "1.5"}
    with pytest.raises(stepping.StepError):
        stepping.run(args, environment)


# one ngspice run
PULSE = """fine step test
vclk clk 0 pulse(0 1.5 10n 0.1n 0.1n 20n 100n)
rload clk busy 1k
cload busy 0 1p
.tran 1n 400n 0 10n
.meas tran v_end find v(busy) at=395n
.end
"""


def run_pulse(tmp_path, watch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text("* netlist\n")
    deck = tmp_path / "pulse.sp"
    deck.write_text(PULSE)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"), SIGNOFF_DIR=str(tmp_path),
                       SPICE_USERINIT_DIR=str(tmp_path), SIGNOFF_VDD="1.5")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stepping.py"), str(deck),
                           "--clock", "clk", "--watch", watch, "--guard", "2n"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in output.splitlines() if " = " in line}


def test_fine_steps_cover_the_pulses(tmp_path):
    result = run_pulse(tmp_path, "busy")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    # four pulses of about 21 ns each and a 2 ns guard, at 0.25 ns
    fine = float(values["fine_steps"])
    assert 4 * 22 / 0.25 <= fine <= 4 * 28 / 0.25
    assert float(values["steps"]) < fine + 4 * 80 / 2
    assert abs(float(values["v_end"])) < 1e-3


def test_a_watched_net_that_is_not_saved_fails(tmp_path):
    result = run_pulse(tmp_path, "nowhere")
    assert result.returncode != 0
    assert "nowhere" in result.stderr
