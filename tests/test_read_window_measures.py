# ----------------------------------------------------------------------------
# test_read_window_measures.py  read-window measures on signals of known answer
# ----------------------------------------------------------------------------
import subprocess

import pytest

import extracted_loads
import read_window_bench

VDD = 1.5
FIRST, PERIOD = read_window_bench.FIRST_NS, 20.0


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def trip_points(rise_at, fall_at):
    """The inverter's output on the trip ramp of BL0 (0 to VDD from 0.5 to
    4.5 ns, and back by 8.5 ns): it falls through BL0 where BL0 is at
    rise_at volts and rises through it where BL0 is at fall_at volts, with a
    slope of 15 V/ns."""
    start, ramp = read_window_bench.TRIP_START_NS, read_window_bench.TRIP_RAMP_NS
    up = start + ramp * rise_at / VDD
    down = start + 2 * ramp - ramp * fall_at / VDD
    return [(0, VDD), (up - (VDD - rise_at) / 15, VDD), (up + rise_at / 15, 0),
            (down - fall_at / 15, 0), (down + (VDD - fall_at) / 15, VDD)]


def deck(rise_at=0.75, fall_at=0.65, ends=(5.0, 28.0), ramp=True):
    """Signals with known figures: trip 700 mV, setup 1.32 ns, BL0 at
    1427.33 mV at the second close, DOUT captured 0 and then 1; the reads
    end at the times ends after the first edge."""
    start, length = read_window_bench.TRIP_START_NS, read_window_bench.TRIP_RAMP_NS
    second = FIRST + PERIOD
    bl0 = [(0, 0), (start, 0), (start + length, VDD if ramp else 0), (start + 2 * length, 0),
           (FIRST + 0.2, 0), (FIRST + 0.5, VDD), (FIRST + 1.0, VDD), (FIRST + 2.0, 0),
           (second + 0.2, 0), (second + 0.5, VDD), (second + 1.0, VDD), (second + 4.0, VDD - 0.1),
           (second + 4.5, 0)]
    sense0 = trip_points(rise_at, fall_at)
    sense0 += [(FIRST + 0.3, VDD), (FIRST + 0.4, 0), (FIRST + 1.4, 0), (FIRST + 1.6, VDD)]
    if not ramp:
        sense0 = [(0, VDD)] + sense0[-4:]
    latch = [(0, 0), (FIRST + 1.0, 0), (FIRST + 2.0, VDD), (second + 1.0, VDD), (second + 1.5, 0)]
    sae_local = [(0, 0), (FIRST + 0.8, 0), (FIRST + 1.0, VDD), (FIRST + 3.0, VDD), (FIRST + 3.2, 0),
                 (second + 0.8, 0), (second + 1.0, VDD), (second + 3.0, VDD), (second + 3.2, 0)]
    sae = [(0, 0), (FIRST + 0.8, 0), (FIRST + 1.0, VDD), (FIRST + 2.9, VDD), (FIRST + 3.1, 0)]
    wpd0 = [(0, VDD), (FIRST + 0.1, VDD), (FIRST + 0.2, 0)]
    for end in (FIRST + end for end in ends):
        wpd0 += [(end - 0.1, 0), (end + 0.1, VDD), (end + 5, VDD), (end + 5.1, 0)]
    cap_q0 = [(0, VDD), (second + 0.5, VDD), (second + 0.7, 0), (second + PERIOD + 0.5, 0),
              (second + PERIOD + 0.7, VDD)]
    stop = FIRST + 2 * PERIOD + 3
    return "\n".join([
        "read-window measures on known signals",
        f".param vdd={VDD} switch_high=0.7 first={FIRST}n period={PERIOD}n",
        ".subckt probe ground",
        f"vsense sense0 ground {pwl(sense0)}",
        f"vlatch latch ground {pwl(latch)}",
        f"venable sae_local ground {pwl(sae_local)}",
        ".ends probe",
        "xsense0 0 probe",
        f"vbl bl0 0 {pwl(bl0)}",
        f"vsae sae 0 {pwl(sae)}",
        f"vwpd wpd0 0 {pwl(wpd0)}",
        f"vcap cap_q0 0 {pwl(cap_q0)}",
        f".tran 0.01n {stop}n 0 0.01n",
        read_window_bench.measures(),
    ]) + "\n"


def run(tmp_path, text):
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return extracted_loads.figures(result.stdout + result.stderr)


def test_known_signals(tmp_path):
    values = run(tmp_path, deck())
    assert values["trip_mv"] == pytest.approx(700, abs=1)
    assert values["trip_lag_mv"] == pytest.approx(50, abs=1)
    # latch through 1.05 V at 11.7 ns, its enable through 1.35 V at 13.02 ns
    assert values["setup_ns"] == pytest.approx(1.32, abs=0.01)
    assert values["sense_margin_ns"] == pytest.approx(1.5, abs=0.01)
    # enable through 0.15 V at 33.18 ns, where BL0 is 1.5 - 0.1 * 2.18 / 3
    assert values["bl_close"] == pytest.approx(1.42733, abs=0.001)
    assert values["one_margin_mv"] == pytest.approx(727.33, abs=1)
    assert values["bits_right"] == 2 and values["bit_errors"] == 0


def test_trip_is_the_mean_of_both_crossings_in_either_order(tmp_path):
    values = run(tmp_path, deck(rise_at=0.65, fall_at=0.75))
    assert values["trip_mv"] == pytest.approx(700, abs=1)
    assert values["trip_lag_mv"] == pytest.approx(-50, abs=1)


def test_whole_takes_the_shorter_gap_in_either_order(tmp_path):
    # reads end 15 and 18 ns before the next edge
    assert run(tmp_path, deck(ends=(5.0, 22.0)))["whole_ns"] == pytest.approx(15, abs=0.01)
    # 15 and 12 ns
    assert run(tmp_path, deck(ends=(5.0, 28.0)))["whole_ns"] == pytest.approx(12, abs=0.01)
    # 8 and 15 ns
    assert run(tmp_path, deck(ends=(12.0, 25.0)))["whole_ns"] == pytest.approx(8, abs=0.01)


def test_a_missing_trip_ramp_fails(tmp_path):
    values = run(tmp_path, deck(ramp=False))
    assert values.get("trip_rise") is None
    assert values.get("one_margin_mv") is None


def test_a_read_that_never_ends_fails(tmp_path):
    values = run(tmp_path, deck(ends=(5.0,)))
    assert values.get("whole_ns") is None
