import pytest

from model.calibration import (
    WAKE_CONVERSIONS,
    Calibration,
    Inputs,
    decode_word,
    encode_code,
    encode_word,
    ideal_code,
)

QUIET = Inputs()                        # t = 0 and X = 0 sit below every transition
PUSH_UP = Inputs(t=0b000000, b=63)      # X = 63 above comparator 1 with t1 = 0
PUSH_DOWN = Inputs(t=0b000001, b=0)     # X = 32 below comparator 1 with t1 = 1
FAR_UP = Inputs(t=0b111110, b=63)       # X = 223, far above comparator 1 with t1 = 0
FAR_DOWN = Inputs(t=0b100000, b=0)      # X = 32, far below comparator 6 with t6 = 1


def woken(latency=1, registers=None):
    """Logic past its wake-up count, with (mu, delta, step) loaded when given."""
    calibration = Calibration(latency)
    if registers:
        mu, delta, step = registers
        calibration.step(Inputs(config_load=1, config_mu=mu, config_delta=delta, config_step=step))
        steps = WAKE_CONVERSIONS - 1
    else:
        steps = WAKE_CONVERSIONS
    for _ in range(steps):
        calibration.step(QUIET)
    assert calibration.wake_count == 0
    return calibration


def history(calibration, inputs, count, comparator=1):
    """Code and estimate of one comparator after each of count edges."""
    rows = []
    for _ in range(count):
        calibration.step(inputs)
        rows.append((calibration.codes[comparator - 1], calibration.estimates[comparator - 1]))
    return rows


def test_ideal_transitions():
    assert [ideal_code(j) for j in range(1, 7)] == [48, 80, 112, 144, 176, 208]


def test_single_update_above():
    calibration = woken()
    calibration.step(Inputs(t=0))
    calibration.step(Inputs(t=0, b=50))
    # X = 50 lies above 48 with t1 = 0, and below every other transition with t = 0
    assert calibration.estimates == [4, 0, 0, 0, 0, 0]
    assert calibration.codes == [0] * 6


def test_single_update_below():
    calibration = woken()
    calibration.step(Inputs(t=0b000111))
    calibration.step(Inputs(b=10))
    # X = 3 * 32 + 10 = 106 lies below 112 while t3 = 1; comparators 1 and 2 agree with it
    assert calibration.estimates == [0, 0, -4, 0, 0, 0]


def test_no_update_on_agreement_or_at_the_estimate():
    calibration = woken()
    calibration.step(Inputs(t=0b000001))
    # X = 32 + 40 = 72: above comparator 1 with t1 = 1, below comparator 2 with t2 = 0
    calibration.step(Inputs(t=0, b=40))
    # X = 48 equals comparator 1's threshold, which is no disagreement
    calibration.step(Inputs(b=48))
    assert calibration.estimates == [0] * 6


def test_code_change_steps_back_and_holds_for_latency():
    calibration = woken(latency=4)
    rows = history(calibration, PUSH_UP, 11)
    # four edges fill the line, two updates, a code change with 8 - 4 = 4, four held edges
    assert rows == [(0, 0)] * 4 + [(0, 4), (1, 4)] + [(1, 4)] * 4 + [(2, 4)]


def test_step_back_leaves_the_remainder():
    calibration = woken(latency=1, registers=(4, 5, 6))
    rows = history(calibration, PUSH_UP, 6)
    # estimate 4, then 8 > 5 raises the code and leaves 8 - 6 = 2
    assert rows == [(0, 0), (0, 4), (1, 2), (1, 2), (2, 0), (2, 0)]


def test_code_change_downwards():
    calibration = woken(latency=1)
    rows = history(calibration, PUSH_DOWN, 3)
    assert rows == [(0, 0), (0, -4), (-1, -4)]


def test_code_saturates_at_plus_and_minus_seven():
    calibration = woken()
    rows = history(calibration, PUSH_UP, 200)
    assert max(code for code, _ in rows) == 7
    assert rows[-1][0] == 7
    assert calibration.trim & 15 == 0b1111

    calibration = woken()
    rows = history(calibration, PUSH_DOWN, 200)
    assert min(code for code, _ in rows) == -7
    assert calibration.trim & 15 == 0b0111


def test_saturated_code_keeps_stepping_the_estimate_without_hold():
    # With mu = 2 and step 6 the estimate changes on every unheld edge. The reset values would
    # step 8 back to 4 each time and leave it still, as a hold would.
    calibration = woken(latency=4, registers=(2, 5, 6))
    history(calibration, PUSH_UP, 200)
    rows = history(calibration, PUSH_UP, 6)
    assert {code for code, _ in rows} == {7}
    assert sorted({estimate for _, estimate in rows}) == [0, 2, 4]
    assert calibration.holds[0] == 0


def test_estimate_saturates():
    calibration = woken(latency=1, registers=(7, 15, 0))
    rows = history(calibration, FAR_UP, 100)
    assert max(estimate for _, estimate in rows) == 63
    assert rows[-1] == (7, 63)

    calibration = woken(latency=1, registers=(7, 15, 0))
    rows = history(calibration, FAR_DOWN, 100, comparator=6)
    assert min(estimate for _, estimate in rows) == -64
    assert rows[-1] == (-7, -64)


def test_preset_decodes_both_signs():
    calibration = woken(latency=3)
    calibration.step(PUSH_UP)
    # nibbles of comparators 1 to 6: +7, -7, +0, -0, +3, -2
    calibration.step(Inputs(preset_load=1, preset=0x2B087F))
    assert calibration.codes == [7, -7, 0, 0, 3, -2]
    assert calibration.trim == 0x2B007F
    assert calibration.estimates == [0] * 6
    assert calibration.holds == [3] * 6


def test_preset_wins_over_an_update_and_starts_a_hold():
    calibration = woken(latency=1)
    calibration.step(PUSH_UP)
    calibration.step(PUSH_UP)
    assert calibration.estimates[0] == 4
    # this edge's update would raise the code
    calibration.step(Inputs(t=0, b=63, preset_load=1, preset=0x000001))
    assert (calibration.codes[0], calibration.estimates[0]) == (-1, 0)
    calibration.step(PUSH_UP)
    assert calibration.estimates[0] == 0
    calibration.step(PUSH_UP)
    assert calibration.estimates[0] == 4


def test_word_round_trip():
    codes = [-7, -1, 0, 1, 5, 7]
    assert decode_word(encode_word(codes)) == codes
    assert encode_code(0) == 0 and encode_code(-3) == 0b0011 and encode_code(3) == 0b1011


def test_first_sixteen_conversions_after_reset_are_ignored():
    calibration = Calibration(1)
    for _ in range(WAKE_CONVERSIONS + 1):
        calibration.step(PUSH_UP)
    assert calibration.estimates[0] == 0
    calibration.step(PUSH_UP)
    assert calibration.estimates[0] == 4


@pytest.mark.parametrize("clock_stopped", [False, True])
def test_wake_count_after_power_down(clock_stopped):
    calibration = woken(latency=1)
    history(calibration, PUSH_UP, 2)
    assert calibration.estimates[0] == 4
    if clock_stopped:
        calibration.settle(Inputs(pd=1))
        calibration.settle(Inputs(pd=0))
    else:
        for _ in range(5):
            calibration.step(Inputs(pd=1, t=0, b=63))
    assert calibration.wake_count == WAKE_CONVERSIONS
    rows = history(calibration, PUSH_UP, WAKE_CONVERSIONS + 2)
    # sixteen blanked conversions, then one more edge of latency before the first update
    assert rows[:WAKE_CONVERSIONS + 1] == [(0, 4)] * (WAKE_CONVERSIONS + 1)
    assert rows[-1] == (1, 4)


def test_power_down_flushes_results_in_flight():
    calibration = woken(latency=8)
    history(calibration, PUSH_UP, 7)
    assert calibration.line_valid == [True] * 7 + [False]
    calibration.settle(Inputs(pd=1))
    calibration.settle(Inputs(pd=0))
    history(calibration, PUSH_UP, 1)
    assert calibration.line_valid == [False] * 8


def test_cal_en_low_blocks_its_own_conversions():
    calibration = woken(latency=1)
    rows = history(calibration, Inputs(t=0, b=63, cal_en=0), 10)
    assert rows == [(0, 0)] * 10


def test_cal_en_low_drops_results_in_flight():
    calibration = woken(latency=4)
    # one update, and the next one in flight would raise the code
    rows = history(calibration, PUSH_UP, 5)
    assert rows[-1] == (0, 4)
    rows = history(calibration, Inputs(t=0, b=63, cal_en=0), 8)
    assert rows == [(0, 4)] * 8
    # the line refills for L edges once cal_en is back
    rows = history(calibration, PUSH_UP, 5)
    assert rows == [(0, 4)] * 4 + [(1, 4)]


def test_reset_restores_defaults():
    calibration = woken(latency=1, registers=(7, 1, 3))
    history(calibration, PUSH_UP, 5)
    assert calibration.codes[0] != 0
    calibration.settle(Inputs(rst_n=0))
    assert calibration.codes == [0] * 6 and calibration.estimates == [0] * 6
    assert (calibration.registers.mu, calibration.registers.delta, calibration.registers.step) == (4, 5, 4)
    assert calibration.wake_count == WAKE_CONVERSIONS


def test_configuration_takes_effect_on_the_next_edge():
    calibration = woken(latency=1)
    calibration.step(PUSH_UP)
    calibration.step(Inputs(t=0, b=63, config_load=1, config_mu=5, config_delta=9, config_step=1))
    assert calibration.estimates[0] == 4
    # 9 is not past delta 9, and 14 is
    calibration.step(PUSH_UP)
    assert (calibration.codes[0], calibration.estimates[0]) == (0, 9)
    calibration.step(PUSH_UP)
    assert (calibration.codes[0], calibration.estimates[0]) == (1, 13)


@pytest.mark.parametrize("fields", [
    {"t": 64}, {"t": -1}, {"b": 64}, {"b": -1}, {"b": 3.0}, {"preset": 1 << 24}, {"pd": 2},
    {"rst_n": 0.5}, {"config_mu": 8}, {"config_delta": 16}, {"config_step": -1},
])
def test_garbled_inputs_are_refused(fields):
    with pytest.raises(ValueError):
        Inputs(**fields)


@pytest.mark.parametrize("latency", [0, -2, 1.5, True])
def test_bad_latency_is_refused(latency):
    with pytest.raises(ValueError):
        Calibration(latency)


@pytest.mark.parametrize("code", [8, -8, 2.0])
def test_bad_code_is_refused(code):
    with pytest.raises(ValueError):
        encode_code(code)
