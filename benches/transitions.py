#!/usr/bin/env python3
"""Transitions of the six comparators on transistors: raw, and after the calibration logic from the model's codes."""
import ctypes
import ctypes.util
import os
import pathlib
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.backend import logic_levels  # noqa: E402
from measure.transitions import (  # noqa: E402
    COMPARATORS,
    code_bits,
    code_from_bits,
    code_steps,
    ideal_transitions,
    preset_word,
    read_decision,
    search_transitions,
    worst_error,
)
from model.comparators import Comparators  # noqa: E402
from model.converter import Converter, conversions_to_converge, sine  # noqa: E402
from model.stage import Capacitors, Loop  # noqa: E402
from model_blocks import Corner, trim_table  # noqa: E402

VCM = 0.9
MODEL_RECORD = 3000
# an ideal loop, because only the decisions and the back-end code reach the logic
IDEAL_LOOP = Loop(120.0, 120.0, 1000.0, 80.0, 1e6)


def model_codes(offsets, table, vref):
    """Codes the model's logic holds after a slow full-scale sine, from these transition errors.

    The logic runs at the bench's latency of one conversion. Also returns the conversions the model
    took to bring every transition within 40 mV, or None."""
    comparators = Comparators(vref, numpy.array(offsets), table)
    converter = Converter(vref, IDEAL_LOOP, Capacitors.ideal(), comparators, latency=1)
    record = converter.run(sine(MODEL_RECORD, 7.3))
    return list(converter.logic.codes), conversions_to_converge(record.errors)


class SimulationError(RuntimeError):
    pass


class Ngspice:
    """One ngspice instance from the shared library, so the models load once per run."""

    def __init__(self):
        path = ctypes.util.find_library("ngspice") or "/usr/local/lib/libngspice.so"
        try:
            self.lib = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"cannot load the ngspice shared library ({path}): {error}")
        self.lines = []
        self.errors = []
        self.exited = False

        send_char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        send_stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        controlled_exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                           ctypes.c_int, ctypes.c_void_p)
        self._callbacks = (send_char(self._on_char), send_stat(lambda *args: 0), controlled_exit(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        lowered = line.lower()
        if "error" in lowered and "errors" not in lowered or "fatal" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        before = len(self.errors)
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0 or len(self.errors) > before or self.exited:
            detail = "; ".join(self.errors[before:]) or f"status {status}"
            raise SimulationError(f"ngspice failed on '{text}': {detail}")

    def vector(self, name):
        """The whole vector of the current plot."""
        plot = self.lib.ngSpice_CurPlot().decode()
        pointer = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not pointer or pointer.contents.length < 2 or not pointer.contents.real:
            raise SimulationError(f"vector {name} missing or empty in plot {plot}")
        info = pointer.contents
        return numpy.array(info.real[:info.length])

    def last(self, name):
        plot = self.lib.ngSpice_CurPlot().decode()
        pointer = self.lib.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not pointer:
            raise SimulationError(f"vector {name} missing from plot {plot}")
        info = pointer.contents
        if info.length < 1 or not info.real:
            raise SimulationError(f"vector {name} is empty in plot {plot}")
        return info.real[info.length - 1]


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


BANK_CELLS = ("rajpipe_comparator", "rajpipe_ladder", "rajpipe_subadc")


def leaf_includes(netlist):
    """The netlist from signoff, and the schematic of each bank cell that signoff left out."""
    text = pathlib.Path(netlist).read_text().lower()
    includes = [netlist]
    for name in BANK_CELLS:
        if f".subckt {name} " not in text:
            includes.append(str(ROOT / "cells" / f"{name}.spice"))
            print(f"transitions: {name} is not in the signoff netlist, so its schematic is used", file=sys.stderr)
    return includes


TAPS = ("r3", "r5", "r7", "r9", "r11", "r13")


def logic_library():
    library = ROOT / "build" / "rtl" / "rajpipe_cosim.so"
    if not library.is_file():
        raise SimulationError(f"{library} is missing; build it with make rtl")
    return library


# Logic run timing, in seconds. Each conversion evaluates while clk is low and resets while it
# is high, much faster than the 10 MHz of the stage, which the logic does not notice.
LOGIC_CONVERSIONS = 100
LOGIC_EVALUATE = 4e-9
LOGIC_RESET = 2e-9
LOGIC_PERIOD = LOGIC_EVALUATE + LOGIC_RESET
LOGIC_START = 12e-9
LOGIC_REGISTER = 0.5e-9
LOGIC_INPUT = 1e-9
LOGIC_RAMP = 0.45


def logic_edges(conversions=LOGIC_CONVERSIONS):
    """Times of the clk rising edges of the logic run."""
    return [LOGIC_START + LOGIC_EVALUATE + i * LOGIC_PERIOD for i in range(conversions + 3)]


def logic_levels_in(conversions=LOGIC_CONVERSIONS):
    """Input ramp of the logic run, one level per conversion."""
    return [-LOGIC_RAMP + 2 * LOGIC_RAMP * n / (conversions - 1) for n in range(conversions)]


def write_deck(path, header, netlist):
    """Sub-ADC with DC trim sources for the bisection and the calibration logic for its own run.

    Both share one circuit, so the mismatch draw of the logic run is the one the bisection
    measures. Each bisection transient ends before the logic's stimulus starts, and the logic,
    never clocked there, holds its trim outputs at zero in series with the DC trim sources."""
    conversions = LOGIC_CONVERSIONS
    levels = logic_levels_in(conversions)
    rising = logic_edges(conversions)

    # Conversion n is strobed at the clk falling edge after rising[n + 1] and decided before
    # rising[n + 2], where the logic takes its decisions into the delay line. The back end
    # registers its code 0.5 ns after that edge, while the input and the held decisions still
    # belong to conversion n, and the input moves to the next level 0.5 ns later. The code then
    # waits for rising[n + 3], where the logic meets it with the decisions from one edge
    # before, which is the LATENCY of 1. The first two clk edges, with no strobe, take the
    # reset and the preset load.
    points = [(0.0, levels[0])]
    for n in range(1, conversions):
        change = rising[n + 1] + LOGIC_INPUT
        points.append((change, levels[n - 1]))
        points.append((change + 0.1e-9, levels[n]))
    ramp_p = " ".join(f"{t:.4e} {(v - levels[0]) / 2:.6f}" for t, v in points)
    ramp_n = " ".join(f"{t:.4e} {(levels[0] - v) / 2:.6f}" for t, v in points)
    release = rising[0] + 1e-9
    loaded = rising[1] + 1e-9

    trims = []
    for j in range(1, COMPARATORS + 1):
        for bit in (3, 2, 1, 0):
            name = f"trim{j}_{bit}"
            trims.append(f"Vtrim{j}_{bit} {name}_src logic_{name} dc 0")
            trims.append(f"Rtrim{j}_{bit} {name}_src {name} 1k")
    logic_trims = [f"trim{j}_{bit}" for j in range(COMPARATORS, 0, -1) for bit in (3, 2, 1, 0)]
    presets = [f"Vpreset{bit} p{bit} 0 dc 0" for bit in range(23, -1, -1)]
    preset_nodes = " ".join(f"p{bit}" for bit in range(23, -1, -1))
    preset_events = " ".join(f"d_p{bit}" for bit in range(23, -1, -1))
    decisions = " ".join(f"t{j}" for j in range(COMPARATORS, 0, -1))
    decision_events = " ".join(f"d_t{j}" for j in range(COMPARATORS, 0, -1))
    loads = []
    for j in range(1, COMPARATORS + 1):
        loads.append(f"Cdp{j} dp{j} 0 10f")
        loads.append(f"Cdn{j} dn{j} 0 10f")
        loads.append(f"Ct{j} t{j} 0 5f")
    bits = []
    for bit in range(5, -1, -1):
        bits.append(f"Bb{bit} b{bit}_level 0 V = {{vddd}} * (floor(v(code) / {2 ** bit} + 1e-6)"
                    f" - 2 * floor(v(code) / {2 ** (bit + 1)} + 1e-6))")
    registers = [f"Ab{bit} d_b{bit}_now d_bclk d_zero d_zero d_b{bit} d_b{bit}_n bench_dff" for bit in range(5, -1, -1)]
    count = " + ".join(f"(v(t{j}) > {{vddd / 2}})" for j in range(1, COMPARATORS + 1))
    ports = " ".join(f"trim{j}_{bit}" for j in range(1, COMPARATORS + 1) for bit in (3, 2, 1, 0))
    outputs = " ".join([f"dp{j}" for j in range(1, 7)] + [f"dn{j}" for j in range(1, 7)]
                       + [f"t{j}" for j in range(1, 7)])
    saves = " ".join([f"v(dp{j})" for j in range(1, 7)] + [f"v(dn{j})" for j in range(1, 7)]
                     + [f"v({name})" for name in logic_trims] + [f"v(xsubadc.{tap})" for tap in TAPS])
    deck = f"""rajpipe sub-ADC transitions
.include {header}
{chr(10).join(f".include {name}" for name in leaf_includes(netlist))}

* supplies and ladder reference
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vtop top_src 0 dc {{{VCM} + vref/2}}
Vbottom bottom_src 0 dc {{{VCM} - vref/2}}
Rtop top_src ladder_top 10
Rbottom bottom_src ladder_bottom 10
Vpd pd_src 0 dc 0
Rpd pd_src pd 1k

* strobe from the clock generator
* Each bisection transient starts from an operating point with the strobe low, which stands in
* for the reset phase: the ladder and the inputs are settled and every comparator is reset.
* In the logic run the single strobe is off and the strobe is high while clk is low.
Vstrobe strobe_single 0 pulse(0 {{vddd}} 1n 100p 100p 49.9n 100n)
Vstrobe_logic strobe_src strobe_single pulse(0 {{vddd}} {LOGIC_START + 2 * LOGIC_PERIOD:.4e} 100p 100p {LOGIC_EVALUATE - 0.1e-9:.4e} {LOGIC_PERIOD:.4e})
Rstrobe strobe_src strobe 200

* input, as the sampling network of the MDAC presents it
* The logic's ramp is a step pattern in series with the DC source, zero until the logic starts.
Vinp inp_dc 0 dc {VCM}
Vinn inn_dc 0 dc {VCM}
Vramp_p inp_src inp_dc pwl({ramp_p})
Vramp_n inn_src inn_dc pwl({ramp_n})
Rinp inp_src vinp 200
Rinn inn_src vinn 200
Csinp vinp 0 250f
Csinn vinn 0 250f

* trim bits, DC sources in series with the logic's outputs
{chr(10).join(trims)}

Xsubadc vdda 0 vddd vinp vinn ladder_top ladder_bottom pd strobe
+ {ports}
+ {outputs} rajpipe_subadc

* logic loads
{chr(10).join(loads)}

* stand-in back end: 6-bit code of 4 vin - (k - 3) vref over +-0.5 V from the nominal input
Bk k 0 V = {count}
Bcode code 0 V = min(63, max(0, floor((4 * (v(inp_src) - v(inn_src)) - (v(k) - 3) * {{vref}} + 0.5) * 64)))
{chr(10).join(bits)}

* logic control, still in reset when a bisection transient ends
Vclk clk_src 0 pulse({{vddd}} 0 {LOGIC_START:.4e} 100p 100p {LOGIC_EVALUATE - 0.1e-9:.4e} {LOGIC_PERIOD:.4e})
Rclk clk_src clk 200
Vreset reset_src 0 pwl(0 0 {release:.4e} 0 {release + 0.1e-9:.4e} {{vddd}})
Rreset reset_src reset 1k
Vload load_src 0 pwl(0 0 {release:.4e} 0 {release + 0.1e-9:.4e} {{vddd}} {loaded:.4e} {{vddd}} {loaded + 0.1e-9:.4e} 0)
Rload load_src load 1k
Vcal cal_src 0 pwl(0 0 {loaded:.4e} 0 {loaded + 0.1e-9:.4e} {{vddd}})
Rcal cal_src cal 1k
{chr(10).join(presets)}

* analog to event
Acontrol [clk reset pd cal load {decisions} b5_level b4_level b3_level b2_level b1_level b0_level]
+ [d_clk d_reset d_pd d_cal d_load {decision_events} d_b5_now d_b4_now d_b3_now d_b2_now d_b1_now d_b0_now] bench_adc
Apreset [{preset_nodes}]
+ [{preset_events}] bench_adc
.model bench_adc adc_bridge(in_low={{0.5 * vddd}} in_high={{0.5 * vddd}} rise_delay=10p fall_delay=10p)

* back-end register, shortly after clk rises
Abclk d_clk d_bclk bench_delay
.model bench_delay d_buffer(rise_delay={LOGIC_REGISTER:.4e} fall_delay={LOGIC_REGISTER:.4e})
{chr(10).join(registers)}
Azero d_zero bench_low
.model bench_low d_pulldown(load=0)
.model bench_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

* calibration logic, built from rtl/ by make
Alogic [d_clk d_reset d_pd d_cal d_load {preset_events} {decision_events} d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [{" ".join("d_" + name for name in logic_trims)}] calibration
.model calibration d_cosim(simulation="{logic_library()}" delay=100p)
Atrim [{" ".join("d_" + name for name in logic_trims)}]
+ [{" ".join("logic_" + name for name in logic_trims)}] bench_dac
.model bench_dac dac_bridge(out_low=0 out_high={{vddd}} t_rise=100p t_fall=100p)

.control
set num_threads=1
* XSPICE would cut trtol to 1 for the whole circuit; the bridges need no tighter truncation.
set xtrtol=7
save {saves}
.endc
.end
"""
    path.write_text(deck)


class Bench:
    def __init__(self, sim, vdd, vddd, deck):
        self.sim = sim
        self.vdd = vdd
        self.vddd = vddd
        self.deck = deck
        self.strobes = 0
        self.codes = [0] * COMPARATORS
        self.checked = False

    def set_codes(self, codes):
        self.codes = list(codes)
        for j, code in enumerate(codes, start=1):
            for bit, level in zip((3, 2, 1, 0), code_bits(code)):
                self.sim.command(f"alter vtrim{j}_{bit} dc = {level * self.vddd:.6f}")

    def strobe(self, vin):
        """One decision of all six comparators at differential input vin."""
        self.sim.command(f"alter vinp dc = {VCM + vin / 2:.9f}")
        self.sim.command(f"alter vinn dc = {VCM - vin / 2:.9f}")
        self.strobes += 1
        if os.environ.get("TRANSITIONS_TRACE"):
            print(f"strobe {self.strobes} at {vin * 1000:.3f} mV, {time.process_time():.1f} s", file=sys.stderr)

        # A decision near the transition can take several nanoseconds, so an undecided
        # comparator gets a second, longer evaluation before it counts as a failure.
        for stop, last_try in (("3n", False), ("10n", True)):
            self.sim.command(f"tran 0.5n {stop}")
            try:
                above = [read_decision(self.sim.last(f"v(dp{j})"), self.sim.last(f"v(dn{j})"), self.vdd,
                                       f"comparator {j} at {vin * 1000:.3f} mV")
                         for j in range(1, COMPARATORS + 1)]
            except ValueError:
                if last_try:
                    raise
                continue
            else:
                self.check_logic_idle()
            finally:
                self.sim.command("destroy all")
            return above

    def check_logic_idle(self):
        """The logic's outputs sit in series with the DC trim sources, so they must be zero here."""
        if self.checked:
            return
        for j, code in enumerate(self.codes, start=1):
            for bit, level in zip((3, 2, 1, 0), code_bits(code)):
                if abs(self.sim.last(f"v(trim{j}_{bit})") - level * self.vddd) > 0.1 * self.vddd:
                    raise SimulationError(f"trim{j}_{bit} is not at its DC level: the logic is not idle")
        self.checked = True

    def retrim(self, codes, centres, span, which):
        """Transitions of the comparators in which at these codes, searched within span of the expected ones."""
        self.set_codes(codes)
        return self.bisect([c - span for c in centres], [c + span for c in centres], 2e-3, which)

    def bisect(self, lows, highs, resolution, which=None):
        """Transitions of the comparators in which (all by default) inside the given brackets."""
        which = list(range(COMPARATORS)) if which is None else list(which)

        def decide(vin):
            above = self.strobe(vin)
            return [above[k] for k in which]

        found = search_transitions(decide, [lows[k] for k in which], [highs[k] for k in which], resolution,
                                   [k + 1 for k in which])
        result = [None] * COMPARATORS
        for k, value in zip(which, found):
            result[k] = value
        return result


def ladder_taps(sim):
    sim.command("op")
    try:
        return [sim.last(f"v(xsubadc.{tap})") for tap in TAPS]
    finally:
        sim.command("destroy all")


def run_calibration_logic(bench, codes):
    """Codes the calibration logic holds after a ramp of conversions from these codes, and its steps.

    d_cosim keeps its state from one analysis to the next and ignores the clock after the
    bisection transients, so the logic runs in a second copy of the circuit, sourced afresh.
    The copy must carry the same mismatch draw, which the ladder taps confirm."""
    sim = bench.sim
    taps = ladder_taps(sim)
    sim.command(f"source {bench.deck}")
    sim.command("option reltol=1e-3")
    again = ladder_taps(sim)
    if any(abs(a - b) > 1e-6 for a, b in zip(taps, again)):
        raise SimulationError("the second copy of the circuit drew other mismatch")

    word = preset_word(codes)
    for bit in range(24):
        sim.command(f"alter vpreset{bit} dc = {(word >> bit & 1) * bench.vdd:.6f}")
    rising = logic_edges()
    levels_in = logic_levels_in()
    for j in range(1, COMPARATORS + 1):
        for bit in (3, 2, 1, 0):
            sim.command(f"alter vtrim{j}_{bit} dc = 0")
    sim.command(f"alter vinp dc = {VCM + levels_in[0] / 2:.9f}")
    sim.command(f"alter vinn dc = {VCM - levels_in[0] / 2:.9f}")
    sim.command("alter vstrobe pulse = [ 0 0 1n 100p 100p 49.9n 100n ]")
    # The logic only needs each decision right to a few millivolts, so the tolerance is looser.
    sim.command("option reltol=2e-3")
    try:
        # A 0.1 ns largest step. With 2 ns the integration phase fell between time points and
        # comparators decided up to 200 mV from their transitions, so the logic moved codes at rest.
        sim.command(f"tran 0.1n {rising[-1] + 1.5e-9:.4e}")
        names = [f"trim{j}_{bit}" for j in range(COMPARATORS, 0, -1) for bit in (3, 2, 1, 0)]
        time_axis = sim.vector("time")
        columns = {name: sim.vector(f"v({name})") for name in names}
    finally:
        sim.command("destroy all")
        sim.command("remcirc")
        sim.command("option reltol=1e-3")
    bench.checked = False

    history = []
    for edge in rising[1:]:
        levels = logic_levels([numpy.interp(edge + LOGIC_INPUT, time_axis, columns[name]) for name in names], bench.vdd)
        codes_now = [0] * COMPARATORS
        for j in range(COMPARATORS, 0, -1):
            start = 4 * (COMPARATORS - j)
            codes_now[j - 1] = code_from_bits(*(int(v) for v in levels[start:start + 4]))
        history.append(codes_now)
    if history[0] != list(codes):
        raise SimulationError(f"the preset load gave {history[0]}, not {list(codes)}")
    return history[-1], code_steps(history)


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
        vref = float(os.environ.get("SIGNOFF_VREF", "0.5"))
    except (KeyError, ValueError) as error:
        print(f"transitions: bad or missing environment: {error}", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "transitions.sp"
    write_deck(deck, header, netlist)
    ideals = ideal_transitions(vref)
    started = time.process_time()

    # ngspice writes model warnings (bsim4v5.out) to the working folder, so it runs in the run's own.
    os.chdir(work)
    sim = Ngspice()
    sim.command("set num_threads=1")
    sim.command(f"source {deck}")
    # Looser than the project's reltol: a decision needs no more, and it halves the time per strobe.
    sim.command("option reltol=1e-3")
    bench = Bench(sim, vdd, vddd, deck)

    # raw transitions at code zero
    bench.set_codes([0] * COMPARATORS)
    raw = bench.bisect([i - 0.2 for i in ideals], [i + 0.2 for i in ideals], 4e-3)

    # codes the model converges to from these raw transitions
    model_started = os.times()
    table = trim_table(Corner())[0]
    codes, converged = model_codes([r - i for r, i in zip(raw, ideals)], table, vref)
    model_cpu = sum(os.times()[:4]) - sum(model_started[:4])

    # calibration logic from the model's codes
    logic_started = time.process_time()
    final, changes = run_calibration_logic(bench, codes)
    logic_cpu = time.process_time() - logic_started

    # calibrated transitions, searched around where the model's table puts them
    centres = [r + shift for r, shift in zip(raw, table.shift(numpy.array(final)))]
    calibrated = bench.retrim(final, centres, 0.1, range(COMPARATORS))

    raw_worst, _ = worst_error(raw, ideals)
    calibrated_worst, _ = worst_error(calibrated, ideals)
    print(f"raw_offset_mv = {raw_worst * 1000:.3f}")
    print(f"calibrated_error_mv = {calibrated_worst * 1000:.3f}")
    for j in range(COMPARATORS):
        print(f"raw{j + 1}_mv = {(raw[j] - ideals[j]) * 1000:.3f}")
    for j in range(COMPARATORS):
        print(f"code{j + 1} = {codes[j]}")
    for j in range(COMPARATORS):
        print(f"logic_code{j + 1} = {final[j]}")
    print(f"logic_changes = {changes}")
    print(f"model_conversions = {converged if converged is not None else MODEL_RECORD + 1}")
    print(f"strobes = {bench.strobes}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"logic_cpu_s = {logic_cpu:.1f}")
    print(f"cpu_s = {time.process_time() - started + model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"transitions: {error}", file=sys.stderr)
        sys.exit(1)
