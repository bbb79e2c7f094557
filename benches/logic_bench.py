#!/usr/bin/env python3
"""logic_bench: rajpipe_calibration in Verilator against the bit-true model, case by case."""
import collections
import math
import os
import pathlib
import random
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.calibration import (  # noqa: E402
    COMPARATORS,
    DEFAULT_DELTA,
    DEFAULT_MU,
    DEFAULT_STEP,
    WAKE_CONVERSIONS,
    Calibration,
    Inputs,
    decode_word,
)

VREF = 0.5
THRESHOLDS = [(2 * j - 7) / 8 * VREF for j in range(1, COMPARATORS + 1)]
FULL_SCALE_SINE = 0.488
TRANSITION_LIMIT = 0.040
LATENCIES = (1, 4, 8)
SOURCES = ["rtl/rajpipe_calibration.sv", "tb/logic_bench_tb.sv"]
RESET_REGISTERS = (4, 5, 4)         # mu, delta and S after reset
SHOWN = 10


class BenchError(RuntimeError):
    pass


# Rows of one lane

class Case:
    def __init__(self, name, start):
        self.name = name
        self.start = start
        self.end = start
        self.checks = []

    def check(self, function):
        self.checks.append(function)
        return function


class Lane:
    """Rows for one instance of the logic, with the model's expected outputs."""

    def __init__(self, latency):
        self.latency = latency
        self.model = Calibration(latency)
        self.inputs = []
        self.clocks = []
        self.expected = []
        self.cases = []
        self.levels = dict(rst_n=1, pd=0, cal_en=1, config_mu=DEFAULT_MU, config_delta=DEFAULT_DELTA,
                           config_step=DEFAULT_STEP)

    def begin(self, name):
        case = Case(f"{name}_l{self.latency}", len(self.inputs))
        self.cases.append(case)
        self.reset()
        return case

    def end(self, case):
        case.end = len(self.inputs)

    def row(self, clock=True, **fields):
        inputs = Inputs(**{**self.levels, **fields})
        trim = self.model.step(inputs) if clock else self.model.settle(inputs)
        self.inputs.append(inputs)
        self.clocks.append(clock)
        self.expected.append((trim, list(self.model.estimates)))
        return len(self.inputs) - 1

    def set(self, **levels):
        self.levels.update(levels)

    def reset(self):
        # A reset held from time zero is never seen by an edge-triggered simulation,
        # so every case pulls rst_n low while clk runs.
        self.set(rst_n=0, pd=0, cal_en=1)
        self.row()
        self.row()
        self.set(rst_n=1)

    def stimulus_word(self, row):
        inputs = self.inputs[row]
        return (inputs.t | inputs.b << 6 | inputs.preset << 12 | inputs.preset_load << 36
                | inputs.config_load << 37 | inputs.config_mu << 38 | inputs.config_delta << 41
                | inputs.config_step << 45 | inputs.cal_en << 49 | inputs.pd << 50 | inputs.rst_n << 51
                | int(self.clocks[row]) << 52)

    def expected_word(self, row):
        trim, estimates = self.expected[row]
        return pack(trim, estimates)

    def write(self, prefix):
        with open(f"{prefix}.stimulus.hex", "w") as handle:
            handle.writelines(f"{self.stimulus_word(row):014x}\n" for row in range(len(self.inputs)))
        with open(f"{prefix}.expected.hex", "w") as handle:
            handle.writelines(f"{self.expected_word(row):017x}\n" for row in range(len(self.inputs)))


def pack(trim, estimates):
    word = trim
    for j, estimate in enumerate(estimates):
        word |= (estimate & 0x7F) << 24 + 7 * j
    return word


def unpack(word):
    estimates = []
    for j in range(COMPARATORS):
        field = word >> 24 + 7 * j & 0x7F
        estimates.append(field - 128 if field & 0x40 else field)
    return word & 0xFFFFFF, estimates


# Behavioural converter around the logic

class Converter:
    """Six comparators with offsets and trim steps, the MDAC, and a back end L conversions deep."""

    def __init__(self, lane, offsets, steps, noise, rng):
        self.lane = lane
        self.offsets = list(offsets)
        self.steps = list(steps)
        self.noise = noise
        self.rng = rng
        self.backend = collections.deque([0] * lane.latency)

    def decide(self, vin):
        codes = self.lane.model.codes
        t = 0
        for j in range(COMPARATORS):
            noisy = vin + self.rng.gauss(0.0, self.noise) if self.noise else vin
            if noisy > THRESHOLDS[j] + self.offsets[j] - codes[j] * self.steps[j]:
                t |= 1 << j
        ones = bin(t).count("1")
        residue = 4 * vin - (ones - 3) * VREF
        code = min(max(math.floor((residue + VREF) * 64), 0), 63)
        return t, code

    def convert(self, vin, **fields):
        t, code = self.decide(vin)
        return self.force(t, code, **fields)

    def force(self, t, code, **fields):
        """One conversion whose decisions are t and whose back-end code is code."""
        self.backend.append(code)
        return self.lane.row(t=t, b=self.backend.popleft(), **fields)

    def spoil_backend(self, codes):
        self.backend = collections.deque(codes)


def push(comparator, up):
    """Decisions and back-end code that disagree with one comparator alone, in one direction."""
    bit = 1 << comparator - 1
    if up:
        return 0b111111 & ~bit, 63          # X = 223 with this decision low
    return bit, 0                           # X = 32 with this decision high


def draw_offsets(rng, low, high):
    return [rng.choice((-1, 1)) * rng.uniform(low, high) for _ in range(COMPARATORS)]


def sine(n, period):
    return FULL_SCALE_SINE * math.sin(2 * math.pi * n / period)


# Checks on the observed rows

class Observed:
    def __init__(self, lane, words):
        self.lane = lane
        self.words = [unpack(word) for word in words]

    def trim(self, row):
        return self.words[row][0]

    def codes(self, row):
        return decode_word(self.words[row][0])

    def estimates(self, row):
        return self.words[row][1]

    def clocked_after(self, row, count):
        rows = []
        scan = row + 1
        while len(rows) < count and scan < len(self.words):
            if self.lane.clocks[scan]:
                rows.append(scan)
            scan += 1
        return rows


def check_hold(case, lane, observed):
    """After a code change or a preset, a comparator's code stays put for L clock edges."""
    misses = []
    for row in range(case.start + 1, case.end):
        inputs = lane.inputs[row]
        if not lane.clocks[row] or not inputs.rst_n:
            continue
        before, after = observed.codes(row - 1), observed.codes(row)
        for j in range(COMPARATORS):
            if before[j] == after[j] and not inputs.preset_load:
                continue
            for later in observed.clocked_after(row, lane.latency):
                if later >= case.end or lane.inputs[later].preset_load or not lane.inputs[later].rst_n:
                    break
                if observed.codes(later)[j] != after[j]:
                    misses.append(f"comparator {j + 1} moved at row {later}, within {lane.latency} "
                                  f"edges of its change at row {row}")
                    break
    return misses


def check_transitions(observed, offsets, steps, rows, what):
    """Each transition within 40 mV of its ideal place at the given rows."""
    misses = []
    for row in rows:
        codes = observed.codes(row)
        for j in range(COMPARATORS):
            error = offsets[j] - codes[j] * steps[j]
            if abs(error) > TRANSITION_LIMIT:
                misses.append(f"{what}: comparator {j + 1} is {error * 1e3:+.1f} mV off at row {row}")
    return misses


def code_changes(observed, rows):
    changes = []
    for row in rows:
        if observed.trim(row) != observed.trim(row - 1):
            changes.append(row)
    return changes


def estimate_changes(observed, rows):
    return [row for row in rows if observed.estimates(row) != observed.estimates(row - 1)]


def state_changes(observed, rows):
    """Rows where a code or an estimate changed. A code change can leave its estimate where it was."""
    return [row for row in rows if observed.words[row] != observed.words[row - 1]]


def readback(preset):
    """The trim word that a preset must read back as: a zero magnitude reads as +0 with sign clear."""
    word = 0
    for j in range(COMPARATORS):
        nibble = preset >> 4 * j & 15
        word |= (nibble if nibble & 7 else 0) << 4 * j
    return word


# Cases

def case_resting(lane, rng):
    """A 38 mV trim step with the input at rest, where stale results once stepped a code twice."""
    case = lane.begin("resting")
    step = 0.038

    # Each transition starts 28 to 36 mV off, on alternate sides, and the input rests 25 mV off
    # on the same side: one code step brings the transition within 10 mV, and every result
    # still in flight would take a second step past 40 mV.
    sides = [1 if j % 2 == 0 else -1 for j in range(COMPARATORS)]
    codes = [rng.randint(-3, 3) for _ in range(COMPARATORS)]
    offsets = [codes[j] * step + sides[j] * rng.uniform(0.028, 0.036) for j in range(COMPARATORS)]
    converter = Converter(lane, offsets, [step] * COMPARATORS, 0.0005, rng)
    preset = sum(((8 if code > 0 else 0) | abs(code)) << 4 * j for j, code in enumerate(codes))
    converter.force(0, 0, preset_load=1, preset=preset)
    for _ in range(WAKE_CONVERSIONS):
        converter.convert(0.0)
    single_steps = []
    for j in range(COMPARATORS):
        rows = [converter.convert(THRESHOLDS[j] + sides[j] * 0.025) for _ in range(150)]
        single_steps.append((j, rows))
    reviewed = [row for _, rows in single_steps for row in rows]

    # then converged codes from a slow sine, and the input at rest at several levels
    converter.offsets = draw_offsets(rng, 0.040, 0.120)
    for n in range(3000):
        converter.convert(sine(n, 997))
    converged = len(lane.inputs) - 1
    rest_rows = []
    for j in range(COMPARATORS):
        for level in (-0.030, -0.018, -0.006, 0.0, 0.009, 0.021, 0.030):
            for _ in range(100):
                rest_rows.append(converter.convert(THRESHOLDS[j] + level))
    lane.end(case)

    @case.check
    def transitions_stay_inside(observed):
        misses = check_transitions(observed, offsets, converter.steps, reviewed, "from preset codes")
        for j, rows in single_steps:
            moves = [row for row in rows if observed.codes(row)[j] != observed.codes(row - 1)[j]]
            if len(moves) != 1:
                misses.append(f"comparator {j + 1} changed code at rows {moves[:4]} at rest, expected one step")
        misses += check_transitions(observed, converter.offsets, converter.steps, [converged], "after convergence")
        misses += check_transitions(observed, converter.offsets, converter.steps, rest_rows, "at rest")
        return misses


def case_moving(lane, rng):
    """The same step under a slow triangle over full scale, after convergence."""
    case = lane.begin("moving")
    converter = Converter(lane, draw_offsets(rng, 0.040, 0.120), [0.038] * COMPARATORS, 0.0005, rng)
    for n in range(3000):
        converter.convert(sine(n, 1013))
    moving_rows = []
    for n in range(4000):
        ramp = abs((n % 2000) - 1000) / 1000          # triangle 0..1..0 over 2000 conversions
        moving_rows.append(converter.convert((2 * ramp - 1) * FULL_SCALE_SINE))
    lane.end(case)

    @case.check
    def transitions_stay_inside(observed):
        return check_transitions(observed, converter.offsets, converter.steps, moving_rows, "slow triangle")


def case_hold(lane, rng):
    """Forced disagreement on one comparator at a time: every code change waits L edges."""
    case = lane.begin("hold")
    converter = Converter(lane, [0.0] * COMPARATORS, [0.03] * COMPARATORS, 0.0, rng)
    for _ in range(WAKE_CONVERSIONS):
        converter.force(0, 0)
    runs = []
    for comparator, up in ((2, True), (5, False), (3, True), (3, False)):
        # The preset clears the estimates, and its own hold keeps the previous run's results in
        # flight away from them.
        start = converter.force(0, 0, preset_load=1, preset=0)
        t, code = push(comparator, up)
        for _ in range(4 * (lane.latency + 3)):
            converter.force(t, code)
        runs.append((comparator, start, len(lane.inputs)))

    # large offsets and a 38 mV step in closed loop, so codes move while old results are in flight
    converter = Converter(lane, draw_offsets(rng, 0.100, 0.150), [0.038] * COMPARATORS, 0.001, rng)
    for n in range(800):
        converter.convert(sine(n, 211))
    lane.end(case)

    @case.check
    def changes_every_latency_plus_one(observed):
        # After the preset's L held edges, two updates of mu = 4 pass delta = 5 and the estimate
        # steps back by 4 to 4. From then on every code change is L held edges and one update.
        misses = []
        for comparator, start, last in runs:
            rows = [start] + [row for row in code_changes(observed, range(start + 1, last))
                              if observed.codes(row)[comparator - 1] != observed.codes(row - 1)[comparator - 1]]
            gaps = [later - earlier for earlier, later in zip(rows, rows[1:])]
            expected = [lane.latency + 2] + [lane.latency + 1] * (len(gaps) - 1)
            if len(rows) < 4 or gaps != expected:
                misses.append(f"comparator {comparator}: code changes at rows {rows}, expected "
                              f"{lane.latency + 2} edges after the preset, then every {lane.latency + 1}")
        return misses


def wake_up(lane, converter, clock_stopped, powered_down_conversions, rng):
    """Power-down and wake-up with garbage in every conversion that the blanking must hide.

    Returns the row before power-down and the rows of the first conversions after it."""
    converter.force(0, 0)
    before = len(lane.inputs) - 1

    if clock_stopped:
        lane.row(clock=False)
        lane.set(pd=1)
        for _ in range(powered_down_conversions):
            lane.row(clock=False)
        lane.set(pd=0)
        lane.row(clock=False)
        lane.row(clock=False)
    else:
        lane.set(pd=1)
        for _ in range(powered_down_conversions):
            converter.force(*push(rng.randint(1, 6), rng.random() < 0.5))
        lane.set(pd=0)

    # Results still in the back end at pd are garbage, and so is every result of the first 16
    # conversions. Each pushes one comparator, and the pushes go on after the blanking, so the
    # first estimate that moves shows where the blanking ends.
    converter.spoil_backend([push(1 + n % 6, n % 12 < 6)[1] for n in range(lane.latency)])
    after = []
    for n in range(WAKE_CONVERSIONS + lane.latency + 4):
        after.append(converter.force(*push(1 + n % 6, n % 12 < 6)))
    return before, after


def wake_checks(case, lane, before, after):
    blanked = WAKE_CONVERSIONS + lane.latency

    @case.check
    def codes_survive_and_blanking_ends_on_time(observed):
        misses = []
        if observed.trim(after[blanked - 1]) != observed.trim(before):
            misses.append(f"codes {observed.trim(before):06x} before power-down read "
                          f"{observed.trim(after[blanked - 1]):06x} after the blanked conversions")
        changes = state_changes(observed, range(before + 1, after[-1] + 1))
        if not changes or changes[0] != after[blanked]:
            misses.append(f"first update at row {changes[0] if changes else None}, expected "
                          f"{after[blanked]}, the edge that aligns conversion {WAKE_CONVERSIONS + 1}")
        return misses


def case_powerdown_clock_stopped(lane, rng):
    case = lane.begin("powerdown_clock_stopped")
    converter = Converter(lane, draw_offsets(rng, 0.030, 0.090), [0.030] * COMPARATORS, 0.0005, rng)
    for n in range(600):
        converter.convert(sine(n, 173))
    before, after = wake_up(lane, converter, True, 6, rng)
    lane.end(case)
    wake_checks(case, lane, before, after)


def case_long_latency_wake(lane, rng):
    case = lane.begin("long_latency_wake")
    converter = Converter(lane, draw_offsets(rng, 0.030, 0.090), [0.030] * COMPARATORS, 0.0005, rng)
    for n in range(600):
        converter.convert(sine(n, 173))
    before, after = wake_up(lane, converter, False, 30, rng)
    lane.end(case)
    wake_checks(case, lane, before, after)

    second = lane.begin("long_latency_wake_clock_stopped")
    converter = Converter(lane, draw_offsets(rng, 0.030, 0.090), [0.030] * COMPARATORS, 0.0005, rng)
    for n in range(400):
        converter.convert(sine(n, 173))
    before, after = wake_up(lane, converter, True, 3, rng)
    lane.end(second)
    wake_checks(second, lane, before, after)


def preset_patterns(rng):
    patterns = []
    for code in range(-7, 8):
        patterns.append(sum(((8 if code > 0 else 0) | abs(code)) << 4 * j for j in range(COMPARATORS)))
    for shift in range(15):
        codes = [(shift + 2 * j) % 15 - 7 for j in range(COMPARATORS)]
        patterns.append(sum(((8 if code > 0 else 0) | abs(code)) << 4 * j for j, code in enumerate(codes)))
    patterns += [1 << bit for bit in range(24)]
    patterns += [0xFFFFFF ^ 1 << bit for bit in range(24)]
    patterns += [0x000000, 0xFFFFFF, 0x888888, 0x777777, 0x555555, 0xAAAAAA, 0x333333, 0xCCCCCC,
                 0x0F0F0F, 0xF0F0F0, 0x808080, 0x080808]
    patterns += [rng.getrandbits(24) for _ in range(16)]
    return patterns


def case_preset_readback(lane, rng):
    """Every bit pattern class, both signs and both zeros, loaded while the logic is busy."""
    case = lane.begin("preset_readback")
    converter = Converter(lane, draw_offsets(rng, 0.100, 0.150), [0.030] * COMPARATORS, 0.001, rng)
    for n in range(40):
        converter.convert(sine(n, 37))
    loads = []
    for number, pattern in enumerate(preset_patterns(rng)):
        loads.append((converter.convert(sine(number, 29), preset_load=1, preset=pattern), pattern))
        for n in range(lane.latency + 2):
            converter.convert(sine(number + n, 29), preset=pattern ^ 0xFFFFFF)
    lane.end(case)

    @case.check
    def codes_read_back(observed):
        misses = []
        for row, pattern in loads:
            if observed.trim(row) != readback(pattern):
                misses.append(f"preset {pattern:06x} read back as {observed.trim(row):06x} at row {row}, "
                              f"expected {readback(pattern):06x}")
            if any(observed.estimates(row)):
                misses.append(f"preset {pattern:06x} left estimates {observed.estimates(row)} at row {row}")
        return misses


def case_cal_en_low(lane, rng):
    case = lane.begin("cal_en_low")
    converter = Converter(lane, [0.0] * COMPARATORS, [0.03] * COMPARATORS, 0.0, rng)
    for _ in range(WAKE_CONVERSIONS):
        converter.force(0, 0)

    # Comparator 4 reaches an estimate of 4, one update short of a code change, with more pushes
    # in flight, then cal_en falls.
    converter.force(0, 0, preset_load=1, preset=0)
    for _ in range(lane.latency + 1):
        converter.force(*push(4, True))
    lane.set(cal_en=0)
    low_rows = [converter.force(*push(4, True)) for _ in range(3 * lane.latency)]
    lane.set(cal_en=1)

    # and in closed loop, with codes still on the move
    converter = Converter(lane, draw_offsets(rng, 0.100, 0.150), [0.030] * COMPARATORS, 0.001, rng)
    for n in range(300):
        converter.convert(sine(n, 211))
    lane.set(cal_en=0)
    low_rows += [converter.convert(sine(300 + n, 211)) for n in range(400)]
    lane.set(cal_en=1)
    for n in range(300):
        converter.convert(sine(700 + n, 211))
    lane.end(case)

    @case.check
    def nothing_moves_while_low(observed):
        misses = [f"code changed at row {row} with cal_en low" for row in code_changes(observed, low_rows)]
        misses += [f"estimate moved at row {row} with cal_en low" for row in estimate_changes(observed, low_rows)]
        return misses


def defaults_shown(observed, rows, comparator):
    """Rows, codes and estimates of a pushed comparator at its first two updates."""
    return [(row, observed.codes(row)[comparator - 1], observed.estimates(row)[comparator - 1])
            for row in state_changes(observed, rows)[:2]]


def case_reset_midrun(lane, rng):
    case = lane.begin("reset_midrun")
    converter = Converter(lane, draw_offsets(rng, 0.080, 0.150), [0.030] * COMPARATORS, 0.0005, rng)
    lane.row(config_load=1, config_mu=3, config_delta=7, config_step=9)
    for n in range(500):
        converter.convert(sine(n, 127))
    moved_codes = len(lane.inputs) - 1

    lane.set(rst_n=0)
    reset_rows = [converter.convert(sine(n, 127)) for n in range(3)]
    lane.set(rst_n=1)
    pushed = []
    t, code = push(3, True)
    for _ in range(WAKE_CONVERSIONS + lane.latency + 8):
        pushed.append(converter.force(t, code))

    # and once more with the clock stopped, where only the asynchronous reset can act
    for n in range(200):
        converter.convert(sine(n, 127))
    stopped_moved = len(lane.inputs) - 1
    lane.row(clock=False)
    lane.set(rst_n=0)
    stopped_reset = lane.row(clock=False)
    lane.set(rst_n=1)
    lane.row(clock=False)
    lane.end(case)

    @case.check
    def codes_cleared_and_defaults_back(observed):
        misses = []
        if observed.trim(moved_codes) == 0 or observed.trim(stopped_moved) == 0:
            misses.append("the run before a reset left every code at zero, so the case shows nothing")
        for row in reset_rows + [stopped_reset]:
            if observed.trim(row) != 0 or any(observed.estimates(row)):
                misses.append(f"row {row} in reset holds trim {observed.trim(row):06x}, "
                              f"estimates {observed.estimates(row)}")
        seen = defaults_shown(observed, pushed, 3)
        if [(code, estimate) for _, code, estimate in seen] != [(0, 4), (1, 4)] or seen[1][0] != seen[0][0] + 1:
            misses.append(f"after reset comparator 3 went {seen} as (row, code, estimate), expected estimate 4, "
                          f"then code 1 leaving 4 on the next edge (mu 4, delta 5, step 4)")
        return misses


def case_config_registers(lane, rng):
    """The reset values, then each register loaded and seen in the estimate steps that follow."""
    case = lane.begin("config_registers")
    converter = Converter(lane, [0.0] * COMPARATORS, [0.03] * COMPARATORS, 0.0, rng)
    for _ in range(WAKE_CONVERSIONS):
        converter.force(0, 0)
    settings = [RESET_REGISTERS, (1, 3, 2), (3, 7, 9), (7, 15, 15), (4, 0, 1), (5, 2, 15), (2, 9, 0), (6, 4, 6),
                (0, 5, 6), (2, 5, 6), (1, 0, 0), (7, 1, 8)]
    runs = []

    # Other values wait on the configuration inputs while config_load is low, so registers that
    # follow their inputs without a load fail the first run, which expects the reset values.
    lane.set(config_mu=1, config_delta=3, config_step=2)
    for number, (mu, delta, step) in enumerate(settings):
        comparator, up = 1 + number % 6, number % 2 == 0
        if number == 0:
            converter.force(0, 0)
        else:
            converter.force(0, 0, config_load=1, config_mu=mu, config_delta=delta, config_step=step)
        converter.force(0, 0, preset_load=1, preset=0)
        first = len(lane.inputs)
        for _ in range(lane.latency + 12):
            converter.force(*push(comparator, up))
        runs.append((mu, delta, step, comparator, up, first, len(lane.inputs)))
    lane.set(config_mu=DEFAULT_MU, config_delta=DEFAULT_DELTA, config_step=DEFAULT_STEP)
    lane.end(case)

    @case.check
    def steps_follow_the_registers(observed):
        misses = []
        for mu, delta, step, comparator, up, first, last in runs:
            j = comparator - 1
            sign = 1 if up else -1
            rows = [row for row in range(first, last)
                    if observed.estimates(row)[j] != observed.estimates(row - 1)[j]
                    or observed.codes(row)[j] != observed.codes(row - 1)[j]]
            if mu == 0:
                if rows:
                    misses.append(f"mu 0 moved comparator {comparator} at row {rows[0]}")
                continue
            updates = delta // mu + 1
            expected = [(0, sign * mu * n) for n in range(1, updates)]
            expected.append((sign, max(-64, min(63, sign * (updates * mu - step)))))
            seen = [(observed.codes(row)[j], observed.estimates(row)[j]) for row in rows[:updates]]
            if seen != expected or rows[:updates] != list(range(rows[0], rows[0] + updates)):
                misses.append(f"mu {mu}, delta {delta}, step {step}: comparator {comparator} went {seen} "
                              f"at rows {rows[:updates]}, expected {expected} on consecutive edges")
        return misses


def case_saturation(lane, rng):
    case = lane.begin("saturation")
    converter = Converter(lane, [0.0] * COMPARATORS, [0.03] * COMPARATORS, 0.0, rng)
    for _ in range(WAKE_CONVERSIONS):
        converter.force(0, 0)
    for _ in range(12 * (lane.latency + 3)):
        converter.force(*push(2, True))
    top = len(lane.inputs) - 1
    for _ in range(20 * (lane.latency + 3)):
        converter.force(*push(2, False))
    bottom = len(lane.inputs) - 1

    # the estimate alone at its limits: no step back, so it grows until it saturates
    converter.force(0, 0, config_load=1, config_mu=7, config_delta=15, config_step=0)
    for _ in range(24 + lane.latency * 8):
        converter.force(0b111110, 63)           # X = 223, far above comparator 1 with t1 low
    high = len(lane.inputs) - 1
    for _ in range(24 + lane.latency * 8):
        converter.force(0b100000, 0)            # X = 32, far below comparator 6 with t6 high
    low = len(lane.inputs) - 1
    lane.end(case)

    @case.check
    def limits_hold(observed):
        misses = []
        codes = [observed.codes(row)[1] for row in range(case.start, case.end)]
        if max(codes) != 7 or min(codes) != -7 or observed.codes(top)[1] != 7 or observed.codes(bottom)[1] != -7:
            misses.append(f"comparator 2 reached {max(codes)} and {min(codes)}, ending at "
                          f"{observed.codes(top)[1]} and {observed.codes(bottom)[1]}, expected +7 and -7")
        if observed.trim(top) >> 4 & 15 != 0b1111 or observed.trim(bottom) >> 4 & 15 != 0b0111:
            misses.append("comparator 2 does not read +7 as 1111 and -7 as 0111")
        if observed.estimates(high)[0] != 63 or observed.estimates(low)[5] != -64:
            misses.append(f"estimates ended at {observed.estimates(high)[0]} and {observed.estimates(low)[5]}, "
                          f"expected 63 and -64")
        return misses


CASES = {
    1: [case_hold, case_powerdown_clock_stopped, case_preset_readback, case_config_registers, case_saturation],
    4: [case_resting, case_moving, case_hold, case_powerdown_clock_stopped, case_preset_readback,
        case_cal_en_low, case_reset_midrun, case_config_registers],
    8: [case_hold, case_long_latency_wake, case_preset_readback],
}


# Verilator run

def run(command, log):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    return status, pathlib.Path(log).read_text(errors="replace")


def simulate(out, lanes):
    objects = out / "logic_bench_obj"
    build = ["verilator", "--binary", "--timing", "-j", "2", "--timescale", "1ns/1ps", "-Wno-fatal",
             "--top-module", "logic_bench_tb", "--Mdir", str(objects), "-o", "logic_bench",
             *[str(ROOT / source) for source in SOURCES]]
    try:
        status, text = run(build, out / "logic_bench_build.log")
    except FileNotFoundError as error:
        raise BenchError(f"cannot start verilator: {error}")
    if status != 0:
        sys.stdout.write(text[-4000:])
        raise BenchError(f"verilator build failed with status {status}")

    arguments = []
    for latency, lane in lanes.items():
        prefix = out / f"lane{latency}"
        lane.write(prefix)
        arguments += [f"+lane{latency}={prefix}", f"+lane{latency}_rows={len(lane.inputs)}"]
    status, text = run([str(objects / "logic_bench"), *arguments], out / "logic_bench_sim.log")
    if status != 0:
        sys.stdout.write(text[-4000:])
        raise BenchError(f"simulation failed with status {status}")
    return text


def judge(case, lane, observed, mismatches):
    """Mismatches within the case's rows plus the misses of its own checks, with the first few shown."""
    rows = [line for row, line in mismatches if case.start <= row < case.end]
    misses = check_hold(case, lane, observed)
    for function in case.checks:
        misses += function(observed)
    for line in rows[:SHOWN]:
        print(f"{case.name}: {line}")
    if len(rows) > SHOWN:
        print(f"{case.name}: {len(rows) - SHOWN} more mismatches in logic_bench_sim.log")
    for miss in misses[:SHOWN]:
        print(f"{case.name}: {miss}")
    if len(misses) > SHOWN:
        print(f"{case.name}: {len(misses) - SHOWN} more misses")
    return len(rows) + len(misses)


def main():
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    out.mkdir(parents=True, exist_ok=True)

    lanes = {}
    for latency in LATENCIES:
        lane = Lane(latency)
        rng = random.Random(20261221 + latency)
        for build_case in CASES[latency]:
            build_case(lane, rng)
        lanes[latency] = lane

    try:
        text = simulate(out, lanes)
    except BenchError as error:
        print(f"logic_bench: {error}")
        return 1

    # the bench's own count, each lane's summary and the trace it wrote
    mismatches = collections.defaultdict(list)
    for match in re.finditer(r"^mismatch: latency (\d+), row (\d+),.*$", text, re.M):
        mismatches[int(match.group(1))].append((int(match.group(2)), match.group(0)))
    observed = {}
    for latency, lane in lanes.items():
        summary = re.search(rf"^lane {latency}: rows (\d+), mismatches (\d+)$", text, re.M)
        if not summary or int(summary.group(1)) != len(lane.inputs):
            print(f"logic_bench: lane {latency} did not report all {len(lane.inputs)} rows")
            return 1
        if int(summary.group(2)) != len(mismatches[latency]):
            print(f"logic_bench: lane {latency} counted {summary.group(2)} mismatches but printed "
                  f"{len(mismatches[latency])}")
            return 1
        words = (out / f"lane{latency}.observed.hex").read_text().split()
        if len(words) != len(lane.inputs) or any("x" in word or "z" in word for word in words):
            print(f"logic_bench: lane {latency} wrote {len(words)} observed rows with unknown bits or "
                  f"not {len(lane.inputs)}")
            return 1
        observed[latency] = Observed(lane, [int(word, 16) for word in words])

    counts = {}
    for latency, lane in lanes.items():
        for case in lane.cases:
            counts[case.name] = judge(case, lane, observed[latency], mismatches[latency])

    for name, count in counts.items():
        print(f"case_{name}_failures = {count}")
    rows = sum(len(lane.inputs) for lane in lanes.values())
    children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + children_after.ru_utime - children.ru_utime
           + children_after.ru_stime - children.ru_stime)
    print(f"rows = {rows}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"failures = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
