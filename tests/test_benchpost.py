import math

import numpy as np
import pytest

from nukta_rail import benchpost
from nukta_rail.measure import MeasurementError


def write_startup(path, time, vout, ramp, vdd):
    rows = [f"{t:.9e} {v:.9e} {t:.9e} {ramp:.9e} {t:.9e} {vdd:.9e}" for t, v in zip(time, vout)]
    path.write_text("\n".join(rows) + "\n")


def first_order(time, start, tau, final=1.2):
    return final * (1 - np.exp(-np.maximum(time - start, 0) / tau))


# START-UP

def test_startup_known_answer(tmp_path, capsys):
    ramp, vdd, tau = 1e-3, 1.8, 2e-6
    time = np.linspace(0, ramp + 100e-6, 110001)
    t0 = ramp * 1.5 / 1.8
    write_startup(tmp_path / "startup_noload.txt", time, first_order(time, t0, tau), ramp, vdd)
    write_startup(tmp_path / "startup_load.txt", time, first_order(time, t0, 2 * tau), ramp, vdd)
    benchpost.startup(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(2 * tau * math.log(100) * 1e6, rel=0.01)
    assert float(figures["settle_noload_us"]) == pytest.approx(tau * math.log(100) * 1e6, rel=0.01)
    assert float(figures["settle_load_us"]) == pytest.approx(2 * tau * math.log(100) * 1e6, rel=0.01)


def test_startup_takes_the_slower_load_in_both_orders(tmp_path, capsys):
    ramp, vdd = 1e-6, 1.5
    time = np.linspace(0, 101e-6, 20201)
    for slow in ("startup_noload.txt", "startup_load.txt"):
        fast = "startup_load.txt" if slow == "startup_noload.txt" else "startup_noload.txt"
        write_startup(tmp_path / slow, time, first_order(time, ramp, 4e-6), ramp, vdd)
        write_startup(tmp_path / fast, time, first_order(time, ramp, 1e-6), ramp, vdd)
        benchpost.startup(tmp_path)
        out = capsys.readouterr().out
        settle = float(out.split("settle_us = ")[1].split()[0])
        assert settle == pytest.approx(4 * math.log(100), rel=0.01)


def test_startup_dead_rail_fails_the_row(tmp_path, capsys):
    ramp, vdd = 1e-3, 1.5
    time = np.linspace(0, ramp + 100e-6, 11001)
    dead = np.full_like(time, 0.002)
    write_startup(tmp_path / "startup_noload.txt", time, dead, ramp, vdd)
    write_startup(tmp_path / "startup_load.txt", time, first_order(time, ramp, 1e-6), ramp, vdd)
    benchpost.startup(tmp_path)
    out = capsys.readouterr().out
    settle = float(out.split("settle_us = ")[1].split()[0])
    assert settle == pytest.approx(100.0, rel=1e-3)
    assert "not regulating" in out


def test_startup_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benchpost.startup(tmp_path)


def overshoot(time, start, peak, final=1.2):
    corners = [0, start, start + 3e-6, start + 6e-6, time[-1]]
    return np.interp(time, corners, [0, 0, peak, final, final])


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def test_startup_peak_known_answer(tmp_path, capsys):
    ramp, vdd = 1e-6, 1.8
    time = np.linspace(0, ramp + 100e-6, 20201)
    write_startup(tmp_path / "startup_noload.txt", time, overshoot(time, ramp, 1.52), ramp, vdd)
    write_startup(tmp_path / "startup_load.txt", time, first_order(time, ramp, 1e-6), ramp, vdd)
    benchpost.startup(tmp_path)
    assert figure(capsys.readouterr().out, "peak_v") == pytest.approx(1.52, abs=2e-3)


def test_startup_peak_takes_the_higher_record_in_both_orders(tmp_path, capsys):
    ramp, vdd = 1e-3, 1.5
    time = np.linspace(0, ramp + 100e-6, 22001)
    for high in ("startup_noload.txt", "startup_load.txt"):
        low = "startup_load.txt" if high == "startup_noload.txt" else "startup_noload.txt"
        write_startup(tmp_path / high, time, overshoot(time, ramp, 1.41), ramp, vdd)
        write_startup(tmp_path / low, time, overshoot(time, ramp, 1.27), ramp, vdd)
        benchpost.startup(tmp_path)
        assert figure(capsys.readouterr().out, "peak_v") == pytest.approx(1.41, abs=2e-3)


def test_startup_garbled_record_fails(tmp_path):
    ramp, vdd = 1e-6, 1.8
    time = np.linspace(0, ramp + 100e-6, 2021)
    write_startup(tmp_path / "startup_noload.txt", time, first_order(time, ramp, 1e-6), ramp, vdd)
    write_startup(tmp_path / "startup_load.txt", time, first_order(time, ramp, 1e-6), ramp, vdd)
    with open(tmp_path / "startup_load.txt", "a") as record:
        record.write("1.02e-04 nan 1.02e-04\n")
    with pytest.raises(MeasurementError):
        benchpost.startup(tmp_path)


# STABILITY

def write_ac(path, frequency, first, second):
    rows = [f"{f:.9e} {a.real:.9e} {a.imag:.9e} {f:.9e} {b.real:.9e} {b.imag:.9e}"
            for f, a, b in zip(frequency, first, second)]
    path.write_text("\n".join(rows) + "\n")


def test_stability_of_an_ideal_probe(tmp_path, capsys):
    # An ideal driver and an infinite load: with 1 V in series, v(x) = T/(1+T)
    # and no probe current; the injected current all flows into the driver.
    frequency = np.logspace(1, 9, 641)
    s = 1j * frequency
    loop = 1000 / ((1 + s / 1e3) * (1 + s / 5e6))
    zeros = np.zeros_like(loop)
    write_ac(tmp_path / "voltage_run.txt", frequency, loop / (1 + loop), zeros)
    write_ac(tmp_path / "current_run.txt", frequency, zeros, zeros)
    benchpost.stability(tmp_path)
    out = capsys.readouterr().out
    pm = float(out.split("pm_deg = ")[1].split()[0])
    unity = float(out.split("ugf_mhz = ")[1].split()[0])
    # two poles at 1 kHz and 5 MHz with a DC gain of 1000: |T| = 1 near 0.98 MHz
    expected = 1e6 / math.sqrt(1 + (0.98e6 / 5e6) ** 2)
    assert unity == pytest.approx(expected / 1e6, rel=0.01)
    phase = math.degrees(math.atan(expected / 1e3) + math.atan(expected / 5e6))
    assert pm == pytest.approx(180 - phase, abs=0.5)


def test_stability_garbled_run_fails(tmp_path):
    (tmp_path / "voltage_run.txt").write_text("1 2 3\n")
    (tmp_path / "current_run.txt").write_text("1 2 3 4 5 6\n")
    with pytest.raises(MeasurementError):
        benchpost.stability(tmp_path)


# NOISE

def test_noise_groups_devices_by_block(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total.m.xdut.xloop.xcore.xptat.xm1.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05\n"
        "onoise_total.m.xdut.xloop.xcore.xptat.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf = 2.9e-05\n"
        "onoise_total.m.xdut.xloop.xcore.xptat.xm1.msky130_fd_pr__pfet_01v8_lvt.id = 0.5e-05\n"
        "onoise_total.m.xdut.xloop.xcore.xptat.xm2.msky130_fd_pr__pfet_01v8_lvt = 4.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody = 1.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody_thermal = 1.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody_1overf = 0\n"
        "onoise_total_r.rsup = 2.0e-06\n"
        "onoise_total_r.rsup_thermal = 2.0e-06\n")
    benchpost.noise(tmp_path)
    out = capsys.readouterr().out
    assert "noise_ptat_gen_uvrms = 50" in out
    assert "noise_divider_uvrms = 10" in out
    assert "noise_testbench_uvrms = 2" in out
    assert "vn_uvrms = 50" in out


def test_noise_of_the_compensation_branch_has_its_own_block(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total.m.xdut.xloop.xlc.xmpo.msky130_fd_pr__pfet_01v8 = 3.0e-06\n"
        "onoise_total_r.xdut.xloop.xlc.xr4_0.rbody = 4.0e-06\n"
        "onoise_total_r.xdut.xloop.xlc.xr4_0.rbody_thermal = 4.0e-06\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody = 1.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody_thermal = 1.0e-05\n")
    benchpost.noise(tmp_path)
    out = capsys.readouterr().out
    assert "noise_line_comp_uvrms = 5" in out
    assert "noise_divider_uvrms = 10" in out
    assert "noise_testbench_uvrms" not in out


def test_noise_of_the_extracted_core_goes_to_ref_core(tmp_path, capsys):
    (tmp_path / "noise_totals.txt").write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total.m.xdut.xloop.xcore.x17.msky130_fd_pr__pfet_01v8_lvt = 3.0e-05\n"
        "onoise_total.m.xdut.xloop.xcore.x18.msky130_fd_pr__pfet_01v8_lvt = 4.0e-05\n"
        "onoise_total.m.xdut.xloop.xpass.xmpass.msky130_fd_pr__pfet_01v8 = 1.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.rbody_thermal = 1.0e-05\n")
    benchpost.noise(tmp_path)
    out = capsys.readouterr().out
    assert "noise_ref_core_uvrms = 50" in out
    assert "noise_pass_dev_uvrms = 10" in out
    assert "noise_ptat_gen_uvrms" not in out
    assert "noise_testbench_uvrms" not in out


def test_noise_without_resistor_thermal_noise_fails(tmp_path):
    (tmp_path / "noise_totals.txt").write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total_r.xdut.xloop.xdiv.xr2.r1_thermal = 0\n")
    with pytest.raises(MeasurementError):
        benchpost.noise(tmp_path)


def test_noise_garbled_file_fails(tmp_path):
    (tmp_path / "noise_totals.txt").write_text("onoise_total 5.0e-05\n")
    with pytest.raises(MeasurementError):
        benchpost.noise(tmp_path)


# PTAT START-UP

def write_ptat(folder, time, current, running, ramp, vdd, branch=100e-9):
    rows = [f"{t:.9e} {i:.9e} {t:.9e} {branch:.9e} "
            f"{t:.9e} {ramp:.9e} {t:.9e} {vdd:.9e}" for t, i in zip(time, current)]
    (folder / "ptat_start.txt").write_text("\n".join(rows) + "\n")
    (folder / "running.txt").write_text(f" 0 {running:.9e}\n")


def test_ptat_start_known_answer(tmp_path, capsys):
    ramp, vdd, tau = 1e-6, 1.8, 3e-6
    time = np.linspace(0, 101e-6, 20201)
    t0 = ramp * 1.5 / 1.8
    write_ptat(tmp_path, time, first_order(time, t0, tau, 4.5e-6), 4.5e-6, ramp, vdd)
    benchpost.ptat_start(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("settle_us = ")[1].split()[0]) == pytest.approx(
        tau * math.log(50) * 1e6, rel=0.01)
    assert float(out.split("branch_na = ")[1].split()[0]) == pytest.approx(100, rel=1e-3)


def test_ptat_start_dead_generator_fails_the_row(tmp_path, capsys):
    ramp, vdd = 1e-3, 1.5
    time = np.linspace(0, ramp + 100e-6, 11001)
    write_ptat(tmp_path, time, np.full_like(time, 3e-12), 4.5e-6, ramp, vdd)
    benchpost.ptat_start(tmp_path)
    out = capsys.readouterr().out
    assert float(out.split("settle_us = ")[1].split()[0]) == pytest.approx(100.0, rel=1e-3)
    assert "is not the running" in out


def test_ptat_start_without_reference_fails(tmp_path):
    time = np.linspace(0, 101e-6, 2021)
    write_ptat(tmp_path, time, first_order(time, 1e-6, 1e-6, 4.5e-6), 4.5e-6, 1e-6, 1.8)
    (tmp_path / "running.txt").unlink()
    with pytest.raises(MeasurementError):
        benchpost.ptat_start(tmp_path)


# SUPPLY DIP

DIP, BOTTOM, RECOVERY, BACK = 60e-6, 61e-6, 91e-6, 92e-6


def dip_trace(time, peak, tau, final=1.2, low=0.55):
    """Regulated output that drops in the dip, peaks at the recovery and decays to final."""
    value = np.full_like(time, final)
    value[(time >= DIP) & (time < RECOVERY)] = low
    rising = (time >= RECOVERY) & (time < BACK)
    value[rising] = np.interp(time[rising], [RECOVERY, BACK], [low, peak])
    after = time >= BACK
    value[after] = final + (peak - final) * np.exp(-(time[after] - BACK) / tau)
    return value


def gate_trace(time, held=0.02, spike=0.0):
    """vg near its regulating level, railed low in the dip, with an optional spike at the end of the dip."""
    gate = np.full_like(time, 0.9)
    gate[(time >= DIP) & (time < RECOVERY)] = held
    if spike:
        gate[(time >= RECOVERY - 3e-6) & (time < RECOVERY - 2e-6)] = spike
    return gate


def write_dip(path, time, vout, gate=None):
    gate = gate_trace(time) if gate is None else gate
    columns = [vout, np.full_like(time, DIP), np.full_like(time, RECOVERY), np.full_like(time, BACK),
               gate, np.full_like(time, BOTTOM)]
    rows = [" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


DIP_TIME = np.linspace(0, BACK + 100e-6, 19201)


def test_dip_known_answer(tmp_path, capsys):
    tau = 2e-6
    write_dip(tmp_path / "dip.txt", DIP_TIME, dip_trace(DIP_TIME, 1.32, tau, final=1.19))
    benchpost.dip(tmp_path)
    out = capsys.readouterr().out
    # 1.32 V decays into the 11.9 mV band around 1.19 V after tau * ln(130 / 11.9),
    # counted from the moment the source is back at its level
    assert figure(out, "settle_us") == pytest.approx(tau * math.log(0.13 / 0.0119) * 1e6, rel=0.01)
    assert figure(out, "peak_v") == pytest.approx(1.32, abs=1e-3)
    assert figure(out, "low_v") == pytest.approx(0.55, abs=1e-3)
    assert figure(out, "vout_before_err_v") == pytest.approx(0.01, abs=1e-4)
    assert figure(out, "vg_dip_v") == pytest.approx(0.02, abs=1e-4)


def test_dip_gate_is_taken_at_the_depth_only(tmp_path, capsys):
    # a spike late in the dip counts, vg before the dip and in the first 2 us at depth does not
    gate = gate_trace(DIP_TIME, held=0.01, spike=0.25)
    gate[(DIP_TIME >= BOTTOM) & (DIP_TIME < BOTTOM + 1.5e-6)] = 0.6
    write_dip(tmp_path / "dip.txt", DIP_TIME, dip_trace(DIP_TIME, 1.22, 1e-6), gate)
    benchpost.dip(tmp_path)
    assert figure(capsys.readouterr().out, "vg_dip_v") == pytest.approx(0.25, abs=1e-4)


def test_dip_peak_is_taken_from_the_dip_on(tmp_path, capsys):
    early = dip_trace(DIP_TIME, 1.22, 1e-6)
    early[(DIP_TIME > 20e-6) & (DIP_TIME < 22e-6)] = 1.5
    write_dip(tmp_path / "dip.txt", DIP_TIME, early)
    benchpost.dip(tmp_path)
    assert figure(capsys.readouterr().out, "peak_v") == pytest.approx(1.22, abs=1e-3)


def test_dip_dead_rail_after_recovery_fails_the_row(tmp_path, capsys):
    dead = dip_trace(DIP_TIME, 1.2, 1e-6)
    dead[DIP_TIME >= RECOVERY] = 0.01
    write_dip(tmp_path / "dip.txt", DIP_TIME, dead)
    benchpost.dip(tmp_path)
    out = capsys.readouterr().out
    assert "not regulating" in out
    assert figure(out, "settle_us") == pytest.approx(100.0, rel=1e-3)


def test_dip_unregulated_before_the_dip_fails(tmp_path):
    write_dip(tmp_path / "dip.txt", DIP_TIME, np.full_like(DIP_TIME, 0.4))
    with pytest.raises(MeasurementError):
        benchpost.dip(tmp_path)


def test_dip_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        benchpost.dip(tmp_path)


def test_dip_garbled_record_fails(tmp_path):
    write_dip(tmp_path / "dip.txt", DIP_TIME, dip_trace(DIP_TIME, 1.22, 1e-6))
    with open(tmp_path / "dip.txt", "a") as record:
        record.write("1.93e-04 1.2 1.93e-04\n")
    with pytest.raises(MeasurementError):
        benchpost.dip(tmp_path)


def test_dip_timing_outside_the_record_fails(tmp_path):
    short = DIP_TIME[DIP_TIME < BACK + 2e-6]
    write_dip(tmp_path / "dip.txt", short, dip_trace(short, 1.22, 1e-6))
    with pytest.raises(MeasurementError):
        benchpost.dip(tmp_path)


def test_dip_too_short_for_vg_gives_no_vg_figure(tmp_path, capsys):
    write_dip(tmp_path / "dip.txt", DIP_TIME, dip_trace(DIP_TIME, 1.22, 1e-6),
              gate_trace(DIP_TIME))
    columns = np.loadtxt(tmp_path / "dip.txt")
    columns[:, 11] = RECOVERY - 1e-6   # the source reaches the depth 1 us before the recovery
    np.savetxt(tmp_path / "dip.txt", columns, fmt="%.9e")
    benchpost.dip(tmp_path)
    out = capsys.readouterr().out
    assert "vg_dip_v" not in out
    assert figure(out, "peak_v") == pytest.approx(1.22, abs=1e-3)
