import json
import math
from pathlib import Path

import pytest

from nukta_rail import trim
from nukta_rail.trim import TrimError

CASES = Path(__file__).parent / "cases"


def case_design():
    case = json.loads((CASES / "trim_known_answer.json").read_text())
    steps = case["design"]
    taps = tuple(steps["tap_a"] / (1.2 * (1 + steps["tap_step"] * (c - 16)) - steps["tap_p"])
                 for c in range(32))
    gains = tuple(1 + steps["gain_step"] * (c - 16) for c in range(32))
    return trim.Design(taps, gains, steps["ptat_27"]), case


# KNOWN ANSWER

def test_known_answer():
    design, case = case_design()
    readings = [tuple(r) for r in case["readings"]]
    ptrim = trim.slope_code(design, readings)
    assert ptrim == case["ptrim"]
    dtrim = trim.absolute_code(design, readings, ptrim, tuple(case["fresh"]))
    assert dtrim == case["dtrim"]


def test_readings_in_either_order_give_the_same_codes():
    design, case = case_design()
    readings = [tuple(r) for r in case["readings"]]
    assert trim.slope_code(design, readings) == trim.slope_code(design, readings[::-1])


def test_whole_procedure_on_a_modelled_part():
    design, case = case_design()
    ctat_27, ctat_slope = 0.81, -1.3993e-3

    def read(temperature, dtrim, ptrim):
        return trim.predict(design, ctat_27, ctat_slope, dtrim, ptrim, temperature)

    assert trim.trim(design, read) == (case["dtrim"], case["ptrim"])


def test_a_low_part_moves_the_codes_the_other_way():
    design, _ = case_design()
    readings = [(27.0, 1.14), (110.0, 1.1483)]
    ptrim = trim.slope_code(design, readings)
    dtrim = trim.absolute_code(design, readings, ptrim, (27.0, 1.14 - 0.45 * (1 - design.sink_gain[ptrim])))
    assert dtrim > 16
    assert ptrim > 16


def test_slope_sign_decides_the_slope_code():
    design, _ = case_design()
    rising = trim.slope_code(design, [(27.0, 1.2), (110.0, 1.2 + 83 * 1e-4)])
    falling = trim.slope_code(design, [(27.0, 1.2), (110.0, 1.2 - 83 * 1e-4)])
    assert rising < 16 < falling


# GARBLED READINGS

@pytest.mark.parametrize("readings", [
    [(27.0, math.nan), (110.0, 1.2)],
    [(27.0, math.inf), (110.0, 1.2)],
    [(27.0, "1.2"), (110.0, 1.2)],
    [(27.0, None), (110.0, 1.2)],
    [(27.0, 1.2)],
    [(27.0, 1.2), (27.0, 1.21)],
    [(27.0, 1.2), (110.0, 1.2), (27.0, 1.2)],
    [(25.0, 1.2), (110.0, 1.2)],
    [(27.0, 1.2), (110.0, 0.4)],
    [(27.0, 1.6), (110.0, 1.2)],
    [(27.0,), (110.0, 1.2)],
    [1.2, 1.2],
    [],
])
def test_garbled_readings_fail(readings):
    design, _ = case_design()
    with pytest.raises(TrimError):
        trim.slope_code(design, readings)


@pytest.mark.parametrize("code", [-1, 32, 16.0, "16", True, None])
def test_codes_outside_range_fail(code):
    design, case = case_design()
    readings = [tuple(r) for r in case["readings"]]
    with pytest.raises(TrimError):
        trim.absolute_code(design, readings, code, (27.0, 1.2))


def test_fresh_reading_at_the_wrong_temperature_fails():
    design, case = case_design()
    readings = [tuple(r) for r in case["readings"]]
    with pytest.raises(TrimError):
        trim.absolute_code(design, readings, 9, (110.0, 1.2))


def test_design_tables_are_checked():
    design, _ = case_design()
    with pytest.raises(TrimError):
        trim.Design(design.tap_fraction[:31], design.sink_gain, 0.45)
    with pytest.raises(TrimError):
        trim.Design(design.tap_fraction[::-1], design.sink_gain, 0.45)
    with pytest.raises(TrimError):
        trim.Design(design.tap_fraction, tuple(g * 1.1 for g in design.sink_gain), 0.45)
