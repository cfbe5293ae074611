# ----------------------------------------------------------------------------
# test_model.py  arithmetic of the read access and failure model
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

import model as bench
import ottram_model as model


# read access
def test_bitline_time_is_charge_over_current():
    # 20 fF through 0.6 V at 30 uA
    assert model.bitline_time(20e-15, 1.35, 0.75, 30e-6) == pytest.approx(0.4e-9)


def test_bitline_time_refuses_a_swing_upwards():
    with pytest.raises(model.ModelError):
        model.bitline_time(20e-15, 0.75, 1.35, 30e-6)


def test_access_time_adds_its_four_parts():
    assert model.access_time(8e-9, 0.5e-9, 0.8e-9, 0.3e-9) == pytest.approx(9.6e-9)


def test_access_time_refuses_a_negative_part():
    with pytest.raises(model.ModelError):
        model.access_time(8e-9, -0.5e-9, 0.8e-9, 0.3e-9)


def test_read_current_of_a_constant_source():
    v = np.linspace(0.0, 1.5, 16)
    assert model.read_current(v, np.full(16, 40e-6), 0.7, 1.5) == pytest.approx(40e-6)


def test_read_current_of_a_resistor_is_its_harmonic_mean():
    # I = V / 10 kohm from 0.5 to 1.5 V: (1.5 - 0.5) / (10k * ln 3)
    v = np.linspace(0.1, 1.6, 301)
    expected = 1.0 / (1e4 * math.log(3.0))
    assert model.read_current(v, v / 1e4, 0.5, 1.5) == pytest.approx(expected, rel=1e-3)


def test_read_current_needs_the_whole_swing():
    v = np.linspace(0.8, 1.5, 8)
    with pytest.raises(model.ModelError):
        model.read_current(v, np.full(8, 40e-6), 0.7, 1.5)


def test_read_current_refuses_a_garbled_sweep():
    v = np.linspace(0.0, 1.5, 8)
    current = np.full(8, 40e-6)
    current[3] = np.nan
    with pytest.raises(model.ModelError):
        model.read_current(v, current, 0.7, 1.5)


def test_trip_point_of_a_falling_line():
    # out = 1.5 - 3 (in - 0.5) crosses 0.75 V at in = 0.75
    v_in = np.linspace(0.0, 1.5, 151)
    v_out = np.clip(1.5 - 3.0 * (v_in - 0.5), 0.0, 1.5)
    assert model.trip_point(v_in, v_out, 0.75) == pytest.approx(0.75, abs=1e-6)


def test_trip_point_of_a_curve_that_never_falls():
    v_in = np.linspace(0.0, 1.5, 16)
    with pytest.raises(model.ModelError):
        model.trip_point(v_in, np.full(16, 1.5), 0.75)


def test_error_is_taken_against_the_transistors():
    assert model.error_pct(11e-9, 10e-9) == pytest.approx(10.0)
    assert model.error_pct(9e-9, 10e-9) == pytest.approx(10.0)
    assert model.error_pct(10e-9, 11e-9) == pytest.approx(100.0 / 11.0)


def test_error_needs_a_transistor_figure():
    with pytest.raises(model.ModelError):
        model.error_pct(10e-9, 0.0)


def test_measured_share_of_the_access():
    # 8 of 10 ns clock to WL, 0.5 ns of bitline
    share_wl, share_bl = model.measured_share_pct(8e-9, 0.5e-9, 1.2e-9, 0.3e-9)
    assert share_wl == pytest.approx(80.0)
    assert share_bl == pytest.approx(5.0)
    share_wl, share_bl = model.measured_share_pct(0.5e-9, 8e-9, 1.2e-9, 0.3e-9)
    assert (share_wl, share_bl) == pytest.approx((5.0, 80.0))
    with pytest.raises(model.ModelError):
        model.measured_share_pct(8e-9, float("nan"), 1.2e-9, 0.3e-9)


# margins in sigma and their bounds
def test_margin_of_one_sigma():
    # mean 1, sample sigma 1
    assert model.margin_sigma([0.0, 1.0, 2.0]) == pytest.approx(1.0)
    assert model.margin_sigma([0.0, 2.0, 4.0]) == pytest.approx(1.0)
    assert model.margin_sigma([1.0, 2.0, 3.0]) == pytest.approx(2.0)


def test_margin_of_a_negative_mean_is_negative():
    assert model.margin_sigma([-2.0, -1.0, 0.0]) == pytest.approx(-1.0)


def test_noise_widens_the_spread():
    # sigma sqrt(1 + 3) for a mean of 1
    assert model.margin_sigma([0.0, 1.0, 2.0], extra_sigma=math.sqrt(3.0)) == pytest.approx(0.5)


def test_margin_sigma_refuses_garbled_margins():
    with pytest.raises(model.ModelError):
        model.margin_sigma([1.0, float("nan"), 2.0])
    with pytest.raises(model.ModelError):
        model.margin_sigma([1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.margin_sigma([1.0, 1.0, 1.0])


def test_sampled_range_grows_with_the_count():
    # the most extreme of 1 sample sits at the median, of 19 at 1.645 sigma
    assert model.sampled_sigma(1) == pytest.approx(0.0, abs=1e-12)
    assert model.sampled_sigma(19) == pytest.approx(1.6449, rel=1e-4)
    assert model.sampled_sigma(16) < model.sampled_sigma(32)
    with pytest.raises(model.ModelError):
        model.sampled_sigma(0)
    with pytest.raises(model.ModelError):
        model.sampled_sigma(2.5)


def test_bound_of_no_failure_is_the_rule_of_three():
    # 1 - 0.05^(1/n): 0.171 for 16 samples, 0.0894 for 32, about 3/n
    assert model.failure_bound(0, 16) == pytest.approx(1 - 0.05 ** (1 / 16))
    assert model.failure_bound(0, 32) == pytest.approx(0.08945, rel=1e-3)
    assert model.failure_bound(0, 300) == pytest.approx(3.0 / 300, rel=0.01)


def test_bound_rises_with_the_failures():
    # one failure in 10: the Clopper-Pearson upper limit is 0.3942
    assert model.failure_bound(1, 10) == pytest.approx(0.3942, rel=1e-3)
    assert model.failure_bound(1, 10) > model.failure_bound(0, 10)
    assert model.failure_bound(10, 10) == 1.0


def test_bound_refuses_a_garbled_count():
    for failures, count in ((-1, 10), (11, 10), (1, 0), (0.5, 10)):
        with pytest.raises(model.ModelError):
            model.failure_bound(failures, count)
    with pytest.raises(model.ModelError):
        model.failure_bound(0, 10, confidence=1.5)


def test_read_margins_are_sae_close_less_the_path():
    margins = model.read_margins(14e-9, 8e-9, [0.5e-9, 1.0e-9], 0.4e-9)
    assert margins == pytest.approx([5.1e-9, 4.6e-9])


def test_noise_in_time_is_voltage_over_slope():
    # 1 mV against 1 V/ns
    assert model.noise_sigma_time(1e-3, -1e9) == pytest.approx(1e-12)


# bench inputs
def test_corner_supply_must_be_a_model_supply():
    assert bench.corner_supply({"SIGNOFF_VDD": "1.35"}) == 1.35
    with pytest.raises(bench.BenchError):
        bench.corner_supply({"SIGNOFF_VDD": "1.4"})
    with pytest.raises(bench.BenchError):
        bench.corner_supply({"SIGNOFF_VDD": "fast"})
    with pytest.raises(bench.BenchError):
        bench.corner_supply({})


def test_simulator_needs_the_signoff_files():
    with pytest.raises(bench.BenchError):
        bench.Simulator({"SIGNOFF_HEADER": "header.spice"})


def test_header_without_a_seed_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path)}
    with pytest.raises(bench.BenchError):
        bench.Simulator(environment)
    header.write_text(".option seed=3\n.param vdd=1.5\n")
    assert bench.Simulator(environment).seed == 3


def test_garbled_table_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    sim = bench.Simulator({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(tmp_path), "SPICE_USERINIT_DIR": str(tmp_path)})
    (tmp_path / "t.txt").write_text("v-sweep i(vm0) i(vm1)\n0 1 2\n1 2 3\n")
    assert sim.table("t.txt")["i(vm1)"] == pytest.approx([2, 3])
    (tmp_path / "t.txt").write_text("v-sweep i(vm0) i(vm1)\n0 1\n1 2\n")
    with pytest.raises(bench.BenchError):
        sim.table("t.txt")
    with pytest.raises(bench.BenchError):
        sim.table("absent.txt")


def test_write_windows_sit_on_their_taps():
    # SAE from 3 to 7 ns: 1 ns taps
    windows = model.write_windows(3e-9, 7e-9)
    assert windows["wena"] == pytest.approx((1e-9, 4e-9))
    assert windows["wenb"] == pytest.approx((6e-9, 9e-9))
    assert windows["wl"] == pytest.approx((1e-9, 10e-9))
    with pytest.raises(model.ModelError):
        model.write_windows(7e-9, 3e-9)
