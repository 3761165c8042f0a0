import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nukta_rail import measure
from nukta_rail.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


# CROSSING

def test_crossing_rise_and_fall_are_told_apart():
    time = np.linspace(0, 4e-6, 401)
    value = np.interp(time, [0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 1.0, 1.0, 0, 0])
    assert measure.crossing(time, value, 0.5, "rise") == pytest.approx(0.5e-6, rel=1e-6)
    assert measure.crossing(time, value, 0.5, "fall") == pytest.approx(2.5e-6, rel=1e-6)


def test_crossing_missing_edge_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        measure.crossing(time, time, 2.0, "rise")
    with pytest.raises(MeasurementError):
        measure.crossing(time, time, 0.5, "up")


# SETTLING

def test_settle_time_of_a_first_order_step():
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    value = 1.2 * (1 - np.exp(-time / tau))
    settled = measure.settle_time(time, value, 0.0, 0.01, 1.2)
    assert settled == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_from_the_start_time():
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    value = 1.2 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, 3e-6, 0.01, 1.2) == pytest.approx(
        tau * math.log(100) - 3e-6, rel=1e-3)
    assert measure.settle_time(time, value, 20e-6, 0.01, 1.2) == 0.0


def test_settle_time_sees_an_undershoot_below_the_band():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where((time > 4e-6) & (time < 5e-6), 1.1, 1.2)
    assert measure.settle_time(time, value, 0.0, 0.01, 1.2) == pytest.approx(5e-6, abs=2e-8)


def test_settle_time_rejects_a_trace_that_ends_outside():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.zeros_like(time), 0.0, 0.01, 1.2)


def test_settle_time_rejects_garbled_traces():
    time = np.linspace(0, 1, 11)
    value = np.ones_like(time)
    value[3] = math.nan
    with pytest.raises(MeasurementError):
        measure.settle_time(time, value, 0.0, 0.01, 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_time(time[::-1], np.ones_like(time), 0.0, 0.01, 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.ones_like(time), 0.0, 0.01, 0.0)


def test_supply_reach_time():
    assert measure.supply_reach_time(1e-3, 1.8) == pytest.approx(1e-3 * 1.5 / 1.8)
    assert measure.supply_reach_time(1e-6, 1.5) == pytest.approx(1e-6)
    with pytest.raises(MeasurementError):
        measure.supply_reach_time(0, 1.8)


def test_final_value_is_the_window_mean():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 8, 0.0, 2.0)
    assert measure.final_value(time, value, 1.0) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        measure.final_value(time, value, 20.0)


# WORST OF

def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert measure.worst([0.3, -1.7, 0.9]) == -1.7
    assert measure.worst([0.9, -1.7, 0.3]) == -1.7
    assert measure.worst([1.1, 2.5], key=lambda v: v) == 2.5
    assert measure.worst([2.5, 1.1], key=lambda v: v) == 2.5


def test_worst_rejects_empty_and_garbled_input():
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.worst([1.0, math.nan])
    with pytest.raises(MeasurementError):
        measure.worst([1.0, "2.0"])


# FILES

def test_read_columns_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_columns(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.0\n1e-6 nan\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(garbled, 1)
    garbled.write_text("0 1.0\n1e-6 1.1 3\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(garbled, 1)
    garbled.write_text("0 1.0\n1e-6 x\n")
    with pytest.raises(MeasurementError):
        measure.read_columns(garbled, 1)


def test_read_columns_reads_two_signals(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 1.0 0 2.0\n 1e-6 1.5 1e-6 2.5\n")
    time, (first, second) = measure.read_columns(good, 2)
    assert list(time) == [0, 1e-6]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [2.0, 2.5]


# LOOP GAIN

def two_pole_loop(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def test_loop_margins_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    dc_gain, first, second = 1000.0, 1e3, 5e6
    loop = two_pole_loop(frequency, dc_gain, first, second)
    unity = next(f for f in np.logspace(5, 8, 300001)
                 if abs(two_pole_loop(f, dc_gain, first, second)) < 1)
    expected_pm = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    found_unity, found_pm, found_gm = measure.loop_margins(frequency, loop)
    assert found_unity == pytest.approx(unity, rel=0.02)
    assert found_pm == pytest.approx(expected_pm, abs=0.5)
    assert found_gm == math.inf


def test_loop_margins_gain_margin_of_a_three_pole_loop():
    frequency = np.logspace(1, 9, 1601)
    s = 1j * frequency
    loop = 10.0 / (1 + s / 1e6) ** 3
    # phase -180 deg at f = sqrt(3) MHz, where |T| = 10 / 8
    _, _, gain_margin = measure.loop_margins(frequency, loop)
    assert gain_margin == pytest.approx(-20 * math.log10(10 / 8), abs=0.05)


def test_loop_margins_rejects_positive_feedback_and_no_crossing():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(MeasurementError):
        measure.loop_margins(frequency, -two_pole_loop(frequency, 1000, 1e3, 5e6))
    with pytest.raises(MeasurementError):
        measure.loop_margins(frequency, 1e9 * np.ones_like(frequency, dtype=complex))


@pytest.fixture(scope="module")
def tian_runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the Tian probe test"
    folder = tmp_path_factory.mktemp("tian")
    subprocess.run([ngspice, "-b", str(CASES / "tian_loop.sp")], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    frequency, voltage_run = measure.read_complex_columns(folder / "voltage_run.txt", 2)
    _, current_run = measure.read_complex_columns(folder / "current_run.txt", 2)
    return frequency, voltage_run, current_run


def test_tian_probe_recovers_a_known_loop(tian_runs):
    frequency, voltage_run, current_run = tian_runs
    loop = measure.tian_loop_gain(voltage_run, current_run)
    s = 2j * np.pi * frequency
    forward = 1e-3 * 1e6 / ((1 + s * 1e6 * 1.59155e-12) * (1 + s * 1e3 * 15.9155e-12))
    load = 1e5 / (1 + s * 1e5 * 1.59155e-12)
    expected = forward * load / (1e4 + load)
    assert np.max(np.abs(loop / expected - 1)) < 1e-3


def test_tian_probe_with_swapped_runs_is_wrong(tian_runs):
    frequency, voltage_run, current_run = tian_runs
    swapped = measure.tian_loop_gain(current_run, voltage_run)
    right = measure.tian_loop_gain(voltage_run, current_run)
    assert np.max(np.abs(swapped / right - 1)) > 0.5


def test_rms_sum():
    assert measure.rms_sum([3.0, 4.0]) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        measure.rms_sum([3.0, -1.0])


def test_read_point(tmp_path):
    point = tmp_path / "point.txt"
    point.write_text(" 0.0 4.5e-06\n")
    assert measure.read_point(point) == 4.5e-06
    point.write_text(" 0.0 4.5e-06\n 1.0 4.6e-06\n")
    with pytest.raises(MeasurementError):
        measure.read_point(point)
    point.write_text(" 0.0 nan\n")
    with pytest.raises(MeasurementError):
        measure.read_point(point)
    with pytest.raises(MeasurementError):
        measure.read_point(tmp_path / "absent.txt")
