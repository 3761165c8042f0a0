import json
import math
from pathlib import Path

import numpy as np
import pytest

from nukta_rail import model, model_bench, trim
from nukta_rail.design import DESIGN
from nukta_rail.measure import MeasurementError
from nukta_rail.model import ModelError

CASES = Path(__file__).parent / "cases"
CORE = ".subckt ref_core vdd vdd_start vss fb_sense vg idac\n.ends ref_core\n"
LEAF = ".subckt pass_dev vdd vg vout\n.ends\n"


def constant(value):
    return np.array([float(value)])


# KNOWN ANSWER FROM TYPED-IN PARAMETERS

def typed_model():
    case = json.loads((CASES / "model_known_answer.json").read_text())
    unit = case["unit_a"]
    supplies = tuple(model.SupplyParameters(
        supply=level, vctat=constant(vctat), sink_fixed=constant(61 * unit),
        sink_on=tuple(constant(2 ** bit * unit) for bit in range(5)),
        sink_off=tuple(constant(0.0) for _ in range(5)), sink_slope=constant(0.0), force_ref=0.5,
        vg_ref=constant(1.2), vg_log_slope=constant(-0.05), i_ref=35e-6,
        offset=constant(case["offset"]), inverse_gain=constant(0.0), comp=constant(0.0))
        for level, vctat in zip(case["supplies"], case["vctat"]))
    k = [case["k16"]] * 32
    parameters = model.Parameters(
        supplies=supplies, r1=case["r1"], r1_tc1=0.0, r1_tc2=0.0, r2=case["r2"],
        r2_tc1=case["r2_tc1"], r2_tc2=0.0, k=tuple(k), k_tc1=(0.0,) * 32, k_tc2=(0.0,) * 32)
    return model.Model(parameters), case


def test_known_answer():
    part, case = typed_model()
    for answer in case["answers"]:
        vout = part.vout(answer["temperature"], answer["vdd"], answer["dtrim"], answer["ptrim"])
        assert vout == pytest.approx(answer["vout"], abs=2e-6)


def test_read_is_at_the_trim_supply():
    part, _ = typed_model()
    assert part.read(27.0, 16, 16) == pytest.approx(part.vout(27.0, model.READ_SUPPLY, 16, 16))


def test_line_term_moves_the_output():
    part, _ = typed_model()
    # 0.02 V/V on Vctat, times (4/3)/0.8
    slope = (part.vout(27.0, 2.0, 16, 16) - part.vout(27.0, 1.5, 16, 16)) / 0.5
    assert slope == pytest.approx(0.02 * (4 / 3) / 0.8, rel=1e-6)


def test_supply_outside_the_block_runs_fails():
    part, _ = typed_model()
    with pytest.raises(ModelError):
        part.vout(27.0, 1.4, 16, 16)
    with pytest.raises(ModelError):
        part.vout(27.0, 2.1, 16, 16)


def test_code_outside_the_range_fails():
    part, _ = typed_model()
    with pytest.raises(trim.TrimError):
        part.vout(27.0, 1.8, 32, 16)
    with pytest.raises(trim.TrimError):
        part.vout(27.0, 1.8, 16, -1)


def test_trim_runs_on_the_model():
    part, _ = typed_model()
    dtrim, ptrim = trim.trim(DESIGN, part.read)
    assert 0 <= dtrim <= 31 and 0 <= ptrim <= 31


# FIT FROM A SYNTHETIC BLOCK SWEEP

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


def synthetic_core(supply, vctat_27=0.40, comp=1e-12):
    x = TEMPERATURES - 27
    unit = 26e-6 / 77 * (TEMPERATURES + 273.15) / 300.15
    on = np.array([2 ** bit * unit for bit in range(5)])
    return model.CoreSweep(
        supply=supply, temperature=TEMPERATURES, vctat=vctat_27 - 1e-3 * x,
        sink_fixed=61 * unit, sink_on=on, sink_off=np.zeros_like(on) + 1e-12,
        sink_high=92 * unit * (1 + 0.02 * 0.15), force_low=0.45, force_high=0.60,
        comp=comp + 0 * x)


def synthetic_amp(vctat_27=0.40, offset=1.5e-3, gain=500.0, log_slope=-0.05):
    points = []
    for temperature in model_bench.AMP_TEMPERATURES:
        vg = np.linspace(1.15, 1.25, 9)
        ipass = 35e-6 * np.exp((vg - 1.2) / log_slope)
        fb = vctat_27 - 1e-3 * (temperature - 27) + offset + (vg - 1.2) / gain
        points.append(model.AmpPoint(float(temperature), fb, vg, ipass))
    return points


def synthetic_divider(r1=60e3, r2=20e3, tc1=1e-3, tc2=2e-6, k=None):
    x = TEMPERATURES - 27
    r1_t = r1 * (1 + tc1 * x)
    r2_t = r2 * (1 + tc1 * x + tc2 * x * x)
    isink = np.full_like(x, 26e-6)
    vout = np.full_like(x, 1.2)
    i_r2 = (vout + isink * r1_t) / (r1_t + r2_t)
    force = (i_r2 - isink) * r1_t
    k = np.linspace(1.0, 0.65, 32) if k is None else k
    taps = np.outer(k, force)
    return model.DividerSweep(temperature=TEMPERATURES, vout=vout, taps=taps, i_r2=i_r2, isink=isink)


def synthetic_parameters():
    return model.fit([synthetic_core(1.8)], [synthetic_amp()], synthetic_divider())


def test_fit_recovers_the_block_terms():
    p = synthetic_parameters()
    s = p.supplies[0]
    assert np.polyval(s.vctat, 0.0) == pytest.approx(0.40, abs=1e-9)
    assert np.polyval(s.vctat, 100.0) == pytest.approx(0.30, abs=1e-9)
    assert np.polyval(s.offset, 0.0) == pytest.approx(1.5e-3, abs=1e-8)
    assert np.polyval(s.inverse_gain, 0.0) == pytest.approx(1 / 500, rel=1e-6)
    assert np.polyval(s.vg_ref, 0.0) == pytest.approx(1.2, abs=1e-9)
    assert np.polyval(s.vg_log_slope, 0.0) == pytest.approx(-0.05, rel=1e-6)
    assert np.polyval(s.sink_slope, 0.0) == pytest.approx(0.02, rel=1e-6)
    assert p.r1 == pytest.approx(60e3, rel=1e-9)
    assert p.r1_tc1 == pytest.approx(1e-3, rel=1e-6)
    assert p.r2_tc2 == pytest.approx(2e-6, rel=1e-6)
    assert p.k[16] == pytest.approx(np.linspace(1.0, 0.65, 32)[16], rel=1e-9)


def test_fitted_model_gives_the_hand_answer():
    part = model.Model(synthetic_parameters())
    # 27 C, mid-scale: 77 units = 26 uA at 0.45 V on fb_force, plus 2 %/V above it
    k = np.linspace(1.0, 0.65, 32)[16]
    vfb_guess = 0.4015
    for _ in range(4):
        force = vfb_guess / k
        isink = 26e-6 * (1 + 0.02 * (force - 0.45))
        ipass = force / 60e3 + isink
        vfb_guess = 0.4015 + (-0.05 * math.log(ipass / 35e-6)) / 500
    expected = (1 + 20 / 60) * vfb_guess / k + 20e3 * isink
    assert part.vout(27.0, 1.8, 16, 16) == pytest.approx(expected, abs=2e-6)


def test_more_pass_current_needs_more_input():
    part = model.Model(synthetic_parameters())
    assert part.vfb(27.0, 1.8, 50e-6) < part.vfb(27.0, 1.8, 25e-6) + 1e-12
    # vg falls 35 mV for a doubling, so the input moves by 35 mV / 500
    step = part.vfb(27.0, 1.8, 70e-6) - part.vfb(27.0, 1.8, 35e-6)
    assert step == pytest.approx(-0.05 * math.log(2) / 500, rel=1e-6)


# MISSING OR GARBLED BLOCK RESULTS

def test_amplifier_sweep_outside_the_window_fails():
    points = synthetic_amp()
    points[3] = model.AmpPoint(points[3].temperature, points[3].fb, points[3].vg, points[3].ipass * 100)
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8)], [points], synthetic_divider())


def test_amplifier_sweep_of_wrong_sign_fails():
    points = synthetic_amp(gain=-500.0)
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8)], [points], synthetic_divider())


def test_too_few_amplifier_temperatures_fail():
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8)], [synthetic_amp()[:3]], synthetic_divider())


def test_missing_supply_run_fails():
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8), synthetic_core(1.5)], [synthetic_amp()], synthetic_divider())
    with pytest.raises(ModelError):
        model.fit([], [], synthetic_divider())


def test_not_a_number_in_a_sweep_fails():
    core = synthetic_core(1.8)
    core.vctat = core.vctat.copy()
    core.vctat[5] = np.nan
    with pytest.raises(ModelError):
        model.fit([core], [synthetic_amp()], synthetic_divider())


def test_short_sweep_fails():
    core = synthetic_core(1.8)
    core.vctat = core.vctat[:-1]
    with pytest.raises(ModelError):
        model.fit([core], [synthetic_amp()], synthetic_divider())


def test_divider_missing_a_tap_fails():
    divider = synthetic_divider()
    divider.taps = divider.taps[:31]
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8)], [synthetic_amp()], divider)


def test_divider_taps_out_of_order_fail():
    k = np.linspace(1.0, 0.65, 32)
    k[[10, 11]] = k[[11, 10]]
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8)], [synthetic_amp()], synthetic_divider(k=k))


def test_bumpy_sweep_fails_the_fit():
    core = synthetic_core(1.8)
    core.vctat = core.vctat + 0.5e-3 * (np.arange(core.vctat.size) % 2)
    with pytest.raises(ModelError):
        model.fit([core], [synthetic_amp()], synthetic_divider())


def test_compensation_current_lowers_the_output_through_r2():
    plain = model.Model(synthetic_parameters())
    sweeps = [synthetic_core(1.5, comp=0.10e-6), synthetic_core(1.98, comp=0.18e-6)]
    compensated = model.Model(model.fit(sweeps, [synthetic_amp(), synthetic_amp()], synthetic_divider()))
    flat = model.Model(model.fit([synthetic_core(1.5), synthetic_core(1.98)], [synthetic_amp(), synthetic_amp()],
                                 synthetic_divider()))
    # 0.16 uA/V against R2 of 20 kOhm: 3.2 mV/V lower slope, and 2.6 mV lower at 1.8 V
    slope = ((compensated.vout(27.0, 1.98, 16, 16) - compensated.vout(27.0, 1.5, 16, 16))
             - (flat.vout(27.0, 1.98, 16, 16) - flat.vout(27.0, 1.5, 16, 16))) / 0.48
    assert slope == pytest.approx(-20e3 * 0.08e-6 / 0.48, rel=0.02)
    drop = compensated.vout(27.0, 1.8, 16, 16) - flat.vout(27.0, 1.8, 16, 16)
    assert drop == pytest.approx(-20e3 * (0.10e-6 + 0.08e-6 * 0.3 / 0.48), rel=0.02)
    assert plain.vout(27.0, 1.8, 16, 16) == pytest.approx(flat.vout(27.0, 1.8, 16, 16), abs=1e-6)


def test_compensation_current_of_the_wrong_sign_fails():
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8, comp=-0.1e-6)], [synthetic_amp()], synthetic_divider())


def test_two_runs_at_one_supply_fail():
    with pytest.raises(ModelError):
        model.fit([synthetic_core(1.8), synthetic_core(1.8)], [synthetic_amp(), synthetic_amp()],
                  synthetic_divider())


# NOISE

def test_noise_sum_known_answer():
    gains = {"ctat_gen": 2.0, "error_amp": 2.0, "divider": 2.0, "ptat_dac": 20e3}
    sources = {"ctat_gen": 30e-6, "error_amp": 0.0, "divider": 0.0, "ptat_dac": 2e-9}
    # 60 uV and 40 uV in quadrature
    assert model.output_noise(gains, sources) == pytest.approx(math.hypot(60e-6, 40e-6), rel=1e-12)


def test_noise_gains_follow_the_divider():
    part, _ = typed_model()
    gains = part.noise_gains(27.0, 16)
    assert gains["ctat_gen"] == pytest.approx((4 / 3) / 0.8)
    assert gains["ptat_dac"] == pytest.approx(20e3)
    assert gains["line_comp"] == pytest.approx(20e3)


def test_noise_missing_or_garbled_source_fails():
    gains = {"ctat_gen": 2.0, "ptat_dac": 20e3}
    with pytest.raises(ModelError):
        model.output_noise(gains, {"ctat_gen": 30e-6})
    with pytest.raises(ModelError):
        model.output_noise(gains, {"ctat_gen": 30e-6, "ptat_dac": math.nan})
    with pytest.raises(ModelError):
        model.output_noise(gains, {"ctat_gen": -1e-6, "ptat_dac": 1e-9})


# WORST VALUES

def test_largest_deviation_in_both_orders():
    modelled = [1.2000, 1.2010, 1.1990]
    simulated = [1.2005, 1.2000, 1.1996]
    assert model_bench.largest_deviation(modelled, simulated) == pytest.approx(1.0e-3)
    assert model_bench.largest_deviation(simulated, modelled) == pytest.approx(1.0e-3)
    assert model_bench.largest_deviation(modelled[::-1], simulated[::-1]) == pytest.approx(1.0e-3)


def test_largest_deviation_lengths_must_match():
    with pytest.raises(MeasurementError):
        model_bench.largest_deviation([1.2, 1.2], [1.2])


def test_box_known_answer_in_both_orders():
    values = [1.19, 1.21, 1.2]
    error, tc = model.box(values)
    assert error == pytest.approx(100 * 0.01 / 1.2)
    assert tc == pytest.approx(0.02 / (1.2 * 165) * 1e6)
    assert model.box(values[::-1]) == pytest.approx((error, tc))
    assert model.box([1.21, 1.185, 1.2])[0] == pytest.approx(100 * 0.015 / 1.2)


# INPUT SEARCH

def test_next_input_interpolates_in_log_current():
    points = [(0.400, 1.0, 100e-6), (0.401, 1.2, 10e-6)]
    # halfway in log between 100 and 10 uA
    assert model_bench.next_input(points, math.sqrt(1e-9), 1e-3) == pytest.approx(0.4005)
    assert model_bench.next_input(points[::-1], math.sqrt(1e-9), 1e-3) == pytest.approx(0.4005)


def test_next_input_steps_the_right_way():
    assert model_bench.next_input([(0.400, 0.2, 1e-3)], 35e-6, 1e-3) == pytest.approx(0.401)
    assert model_bench.next_input([(0.400, 1.7, 1e-9)], 35e-6, 1e-3) == pytest.approx(0.399)


def test_next_input_rejects_a_current_that_does_not_fall():
    points = [(0.400, 1.0, 100e-6), (0.401, 1.2, 10e-6), (0.402, 1.0, 100e-6)]
    with pytest.raises(MeasurementError):
        model_bench.next_input(points, 35e-6, 1e-3)


# DECKS

def write_netlist(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_core_deck_takes_the_core_from_the_given_netlist(tmp_path):
    netlist = write_netlist(tmp_path, LEAF + CORE)
    deck = model_bench.write_core_deck(tmp_path, tmp_path / "header.spice", netlist, 1.8)
    text = deck.read_text()
    assert f".include {netlist}\n" in text
    assert "ref_core.spice" not in text
    assert "xcore vdd vdd 0 fb vg idac ref_core" in text
    assert "@m.xdac.xmb4.msky130_fd_pr__nfet_01v8[id]" in text


@pytest.mark.parametrize("text", [LEAF, CORE + LEAF + CORE.upper(), ".subckt ref_core_lvs a b\n.ends\n"])
def test_core_deck_needs_the_core_exactly_once(tmp_path, text):
    netlist = write_netlist(tmp_path, text)
    with pytest.raises(MeasurementError):
        model_bench.write_core_deck(tmp_path, tmp_path / "header.spice", netlist, 1.8)
    with pytest.raises(MeasurementError):
        model_bench.write_divider_deck(tmp_path, tmp_path / "header.spice", netlist, 1.8)
    assert not list(tmp_path.glob("*.sp"))


def test_bit_sources_follow_the_code():
    text = model_bench.bit_sources("p", "p", 20, 1.5)
    assert "vp4 np4 0 dc 1.5" in text and "vp2 np2 0 dc 1.5" in text
    assert "vp0 np0 0 dc 0.0" in text and "vp3 np3 0 dc 0.0" in text
    assert "rp1 np1 p1 1k" in text


def test_missing_operating_point_file_fails(tmp_path):
    class Quiet:
        def run(self, commands):
            pass

    with pytest.raises(MeasurementError):
        model_bench.input_point(Quiet(), tmp_path, 0.4)


# NOISE TOTALS

def test_noise_totals_are_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total = 4.68e-05\nonoise_total = 4.28e-02\n")
    assert model_bench.read_totals(path, ["onoise_total", "inoise_total"]) == [4.28e-02, 4.68e-05]


@pytest.mark.parametrize("text", ["onoise_total = nan\n", "onoise_total = abc\n",
                                  "inoise_total = 1e-6\n", "onoise_total 1e-6\n", ""])
def test_garbled_noise_totals_fail(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        model_bench.read_totals(path, ["onoise_total"])


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_totals(tmp_path / "none.txt", ["onoise_total"])
