import random
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import logic_bench  # noqa: E402
from logic_bench import CASES, Lane, Observed, check_hold, pack, push, readback, unpack  # noqa: E402
from model.calibration import Calibration, Inputs  # noqa: E402


def test_words_round_trip():
    estimates = [-64, -1, 0, 1, 17, 63]
    assert unpack(pack(0xABCDEF, estimates)) == (0xABCDEF, estimates)


def test_readback_of_zero_magnitudes():
    assert readback(0x888888) == 0
    assert readback(0x2B087F) == 0x2B007F


@pytest.mark.parametrize("comparator", range(1, 7))
@pytest.mark.parametrize("up", [True, False])
def test_push_moves_one_comparator(comparator, up):
    calibration = Calibration(1)
    t, code = push(comparator, up)
    for _ in range(18):
        calibration.step(Inputs(t=t, b=code))
    moved = [j + 1 for j, estimate in enumerate(calibration.estimates) if estimate]
    assert moved == [comparator]
    assert calibration.estimates[comparator - 1] == (4 if up else -4)


def lanes():
    built = {}
    for latency, cases in CASES.items():
        lane = Lane(latency)
        rng = random.Random(20261221 + latency)
        for build_case in cases:
            build_case(lane, rng)
        built[latency] = lane
    return built


def misses(lane):
    observed = Observed(lane, [lane.expected_word(row) for row in range(len(lane.inputs))])
    found = {}
    for case in lane.cases:
        found[case.name] = check_hold(case, lane, observed)
        for function in case.checks:
            found[case.name] += function(observed)
    return found


def test_model_meets_every_case():
    for lane in lanes().values():
        assert all(not found for found in misses(lane).values()), misses(lane)


def test_resting_case_catches_a_missing_hold(monkeypatch):
    comparator = Calibration._comparator

    def without_hold(self, j, valid, decision, x):
        comparator(self, j, valid, decision, x)
        self.holds[j] = 0

    monkeypatch.setattr(logic_bench.Calibration, "_comparator", without_hold)
    lane = Lane(4)
    logic_bench.case_resting(lane, random.Random(1))
    found = misses(lane)["resting_l4"]
    assert any("mV off" in miss for miss in found)
    assert any("expected one step" in miss for miss in found)
