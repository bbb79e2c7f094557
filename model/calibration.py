"""Bit-true copy of the comparator offset calibration, rajpipe_calibration."""
from dataclasses import dataclass

COMPARATORS = 6
CODE_LIMIT = 7
ESTIMATE_LOW = -64
ESTIMATE_HIGH = 63
WAKE_CONVERSIONS = 16
STAGE_WEIGHT = 32
DEFAULT_MU = 4
DEFAULT_DELTA = 5
DEFAULT_STEP = 4


def ideal_code(comparator):
    """Ideal transition of comparator 1..6 on the 8-bit code X."""
    return STAGE_WEIGHT * comparator + STAGE_WEIGHT // 2


def _field(name, value, width):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
        raise ValueError(f"{name} must be an integer in 0..{(1 << width) - 1}, got {value!r}")


@dataclass(frozen=True)
class Inputs:
    """Input levels of one clock cycle, named and sized as the RTL's ports.

    Bit j - 1 of t and of the preset's nibbles belongs to comparator j."""

    rst_n: int = 1
    pd: int = 0
    cal_en: int = 1
    t: int = 0
    b: int = 0
    preset_load: int = 0
    preset: int = 0
    config_load: int = 0
    config_mu: int = DEFAULT_MU
    config_delta: int = DEFAULT_DELTA
    config_step: int = DEFAULT_STEP

    def __post_init__(self):
        for name in ("rst_n", "pd", "cal_en", "preset_load", "config_load"):
            value = getattr(self, name)
            if value not in (0, 1) or not isinstance(value, int):
                raise ValueError(f"{name} must be 0 or 1, got {value!r}")
        _field("t", self.t, COMPARATORS)
        _field("b", self.b, 6)
        _field("preset", self.preset, 4 * COMPARATORS)
        _field("config_mu", self.config_mu, 3)
        _field("config_delta", self.config_delta, 4)
        _field("config_step", self.config_step, 4)


@dataclass
class Registers:
    mu: int = DEFAULT_MU
    delta: int = DEFAULT_DELTA
    step: int = DEFAULT_STEP


# Sign-magnitude trim nibbles

def decode_code(nibble):
    """Code of one nibble {sign, magnitude}, sign 1 for a positive code."""
    _field("trim nibble", nibble, 4)
    magnitude = nibble & 7
    return magnitude if nibble & 8 else -magnitude


def encode_code(code):
    """Nibble of one code in -7..+7; zero has its sign bit clear."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > CODE_LIMIT:
        raise ValueError(f"code must be an integer in -7..+7, got {code!r}")
    return (8 if code > 0 else 0) | abs(code)


def decode_word(word):
    """Six codes of a 24-bit preset or trim word, comparator 1 first."""
    _field("trim word", word, 4 * COMPARATORS)
    return [decode_code(word >> 4 * j & 15) for j in range(COMPARATORS)]


def encode_word(codes):
    """24-bit trim word of six codes, comparator 1 in the low nibble."""
    if len(codes) != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} codes, got {len(codes)}")
    word = 0
    for j, code in enumerate(codes):
        word |= encode_code(code) << 4 * j
    return word


class Calibration:
    """State of rajpipe_calibration at one back-end latency L.

    step() is one rising clk edge and returns the trim word after it. settle() applies the
    asynchronous inputs alone, rst_n and pd, as they act while clk is stopped."""

    def __init__(self, latency=1):
        if isinstance(latency, bool) or not isinstance(latency, int) or latency < 1:
            raise ValueError(f"latency must be a positive integer, got {latency!r}")
        self.latency = latency
        self.reset()

    def reset(self):
        self.registers = Registers()
        self.wake_count = WAKE_CONVERSIONS
        self.line_t = [0] * self.latency
        self.line_valid = [False] * self.latency
        self.estimates = [0] * COMPARATORS
        self.codes = [0] * COMPARATORS
        self.holds = [0] * COMPARATORS

    @property
    def trim(self):
        return encode_word(self.codes)

    def settle(self, inputs):
        if not inputs.rst_n:
            self.reset()
        elif inputs.pd:
            self.wake_count = WAKE_CONVERSIONS
        return self.trim

    def step(self, inputs):
        self.settle(inputs)
        if not inputs.rst_n:
            return self.trim

        # valid bits and the aligned conversion
        waking = self.wake_count != 0
        flush = bool(inputs.pd) or waking or not inputs.cal_en
        valid_in = not flush
        t_aligned = self.line_t[-1]
        valid = self.line_valid[-1] and not flush
        x = STAGE_WEIGHT * bin(t_aligned).count("1") + inputs.b

        # estimates and codes
        if inputs.preset_load:
            self.codes = decode_word(inputs.preset)
            self.estimates = [0] * COMPARATORS
            self.holds = [self.latency] * COMPARATORS
        else:
            for j in range(COMPARATORS):
                self._comparator(j, valid, t_aligned >> j & 1, x)

        # delay line
        self.line_t = [inputs.t] + self.line_t[:-1]
        self.line_valid = [valid_in] + [bit and not flush for bit in self.line_valid[:-1]]

        # wake-up count
        if inputs.pd:
            self.wake_count = WAKE_CONVERSIONS
        elif waking:
            self.wake_count -= 1

        # configuration registers
        if inputs.config_load:
            self.registers = Registers(inputs.config_mu, inputs.config_delta, inputs.config_step)

        return self.trim

    def _comparator(self, j, valid, decision, x):
        mu, delta, step = self.registers.mu, self.registers.delta, self.registers.step
        threshold = ideal_code(j + 1) + self.estimates[j]
        above = decision == 0 and x > threshold
        below = decision == 1 and x < threshold

        held = self.holds[j] != 0
        if held:
            self.holds[j] -= 1
        if not valid or held or not (above or below):
            return

        estimate = self.estimates[j] + mu if above else self.estimates[j] - mu
        raise_code = estimate > delta
        lower_code = estimate < -delta
        if raise_code:
            estimate -= step
        elif lower_code:
            estimate += step
        self.estimates[j] = min(max(estimate, ESTIMATE_LOW), ESTIMATE_HIGH)

        if raise_code and self.codes[j] < CODE_LIMIT:
            self.codes[j] += 1
            self.holds[j] = self.latency
        elif lower_code and self.codes[j] > -CODE_LIMIT:
            self.codes[j] -= 1
            self.holds[j] = self.latency
