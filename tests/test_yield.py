import dataclasses

import numpy as np
import pytest

from nukta_rail import model, yield_run
from nukta_rail.measure import MeasurementError


@dataclasses.dataclass
class Inner:
    curve: np.ndarray
    level: float


@dataclasses.dataclass
class Outer:
    inner: tuple
    gain: float
    table: tuple


TEMPLATE = Outer(inner=(Inner(np.array([1.0, 2.0]), 3.0), Inner(np.array([4.0]), 5.0)),
                 gain=6.0, table=(7.0, 8.0))


# PARAMETER VECTORS

def test_flatten_order_and_round_trip():
    vector = yield_run.flatten(TEMPLATE)
    assert vector.tolist() == [1, 2, 3, 4, 5, 6, 7, 8]
    rebuilt = yield_run.unflatten(TEMPLATE, vector * 10)
    assert rebuilt.inner[0].curve.tolist() == [10, 20]
    assert rebuilt.inner[1].level == 50
    assert rebuilt.table == (70, 80)
    assert isinstance(rebuilt.gain, float)


def test_unflatten_refuses_wrong_length():
    with pytest.raises(model.ModelError):
        yield_run.unflatten(TEMPLATE, np.zeros(7))
    with pytest.raises(model.ModelError):
        yield_run.unflatten(TEMPLATE, np.zeros(9))


def test_draw_keeps_the_sample_spread_and_centre():
    nominal = np.array([1.0, -2.0])
    # samples of known standard deviation 0.3 on the first number, none on the second
    samples = [[1.3, -2.0], [0.7, -2.0], [1.3, -2.0], [0.7, -2.0]]
    spread = np.std(np.array(samples)[:, 0], ddof=1)
    parts = yield_run.draw(nominal, samples, 200000, np.random.default_rng(1))
    assert parts[:, 0].mean() == pytest.approx(1.0, abs=0.005)
    assert parts[:, 0].std() == pytest.approx(spread, rel=0.02)
    assert np.all(parts[:, 1] == -2.0)


def test_draw_needs_two_samples_of_the_right_length():
    with pytest.raises(model.ModelError):
        yield_run.draw(np.zeros(2), [[0.0, 0.0]], 10, np.random.default_rng(1))
    with pytest.raises(model.ModelError):
        yield_run.draw(np.zeros(2), [[0.0], [1.0]], 10, np.random.default_rng(1))


# SAMPLE HEADERS

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


def test_sample_header_turns_mismatch_on_with_its_seed():
    text = yield_run.sample_header(HEADER, 1004)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=1004\n" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
    HEADER.replace(".option seed=1 \n", ""),
])
def test_sample_header_refuses_a_header_without_the_switch_or_seed(broken):
    with pytest.raises(MeasurementError):
        yield_run.sample_header(broken, 1004)


# SUMMARY

def test_summary_known_answer_in_both_orders():
    parts = [(14, 20, 0.5), (13, 21, -1.5), (15, 19, 2.5), None]
    for order in (parts, parts[::-1]):
        result = yield_run.summary(order)
        assert result["parts"] == 4
        assert result["failed"] == 1
        assert result["worst"] == 2.5
        assert result["inside"][2.0] == pytest.approx(0.5)
        assert result["inside"][1.0] == pytest.approx(0.25)
        assert result["dtrim"][13] == 1 and result["dtrim"][15] == 1
        assert result["ptrim"][21] == 1
    # the signed errors land on their own side of zero
    histogram = yield_run.summary(parts)["histogram"]
    edges = np.arange(-3.0, 3.01, 0.25)
    assert histogram[np.searchsorted(edges, -1.5, side="right") - 1] == 1
    assert histogram[np.searchsorted(edges, 2.5, side="right") - 1] == 1
    assert histogram.sum() == 3


def test_summary_fails_when_no_part_was_trimmed():
    with pytest.raises(MeasurementError):
        yield_run.summary([None, None])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        yield_run.main([str(tmp_path / "nothing"), "--parts", "10", "--out", str(tmp_path / "y.csv"),
                        "--report", str(tmp_path / "y.md")])
