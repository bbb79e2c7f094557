"""Block simulations that give the model its parameters at the corner signoff runs."""
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.comparators import CODES, TrimTable  # noqa: E402
from model.stage import FEEDBACK_UNITS, UNITS_PER_SIDE, Loop  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# summing-node load of the loop bench's wire estimate and the OTA input, in units of the 7 um MIM
SUMMING_NODE_UNITS = 1.4


class BlockError(RuntimeError):
    pass


class Corner:
    """The environment a command bench gets from signoff."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
            self.vref = float(os.environ.get("SIGNOFF_VREF", "0.5"))
        except (KeyError, ValueError) as error:
            raise BlockError(f"bad or missing environment: {error}") from error
        self.folder.mkdir(parents=True, exist_ok=True)
        self.temperature = self._temperature()

    def _temperature(self):
        for line in self.header.read_text().splitlines():
            match = re.match(r"^\.temp\s+(\S+)", line.strip(), re.IGNORECASE)
            if match:
                return float(match.group(1))
        raise BlockError(f"no .temp line in {self.header}")


def compose(corner, deck, name):
    """A project deck with its cell includes replaced by signoff's header and netlist.

    Cells that the netlist lacks come from their schematics, and project includes get absolute paths."""
    netlist_text = corner.netlist.read_text().lower()
    lines = [f"* {name}, composed from {deck.name} for this corner", f".include {corner.header}",
             f".include {corner.netlist}"]
    for line in deck.read_text().splitlines()[1:]:
        match = re.match(r"^\.include\s+(\S+)", line.strip())
        if match and match.group(1).startswith("cells/"):
            cell = pathlib.Path(match.group(1)).stem
            if f".subckt {cell} " not in netlist_text:
                lines.append(f".include {ROOT / match.group(1)}")
            continue
        if match:
            lines.append(f".include {ROOT / match.group(1)}")
            continue
        lines.append(line)
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(corner, path, minutes=3):
    """ngspice in batch in the run folder; the figures it echoes as 'name = value'."""
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{path.name} ran past {minutes} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {path.name} (exit {result.returncode}), see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BlockError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def loop_parameters(corner):
    """Loop gain, crossover and margin from the loop bench, and the slew rate its tail current gives.

    The crossover fixes the load the input pair's gm drives, C = gm beta / wc, and the full tail
    current into that load on each side gives the differential slew rate 2 I / C."""
    deck = compose(corner, ROOT / "benches" / "loop.sp", "model_loop")
    text = deck.read_text()
    marker = 'echo "ota_gm_us = $&ota_gm_us"'
    if marker not in text:
        raise BlockError("the loop bench no longer prints ota_gm_us where the model expects it")
    tail = ('let tail_ua = 2e6*abs(@m.xota.xip.msky130_fd_pr__pfet_01v8_lvt[id])\n'
            'echo "tail_ua = $&tail_ua"')
    deck.write_text(text.replace(marker, marker + "\n" + tail))
    figures = run_deck(corner, deck)
    gain, swing, unity, margin, gm, tail_ua = need(
        figures, ["gain_db", "swing_gain_db", "unity_mhz", "phase_margin_deg", "ota_gm_us", "tail_ua"], "loop")
    beta = FEEDBACK_UNITS / (UNITS_PER_SIDE + SUMMING_NODE_UNITS)
    load = gm * 1e-6 * beta / (2 * math.pi * unity * 1e6)
    slew = 2 * tail_ua * 1e-6 / load / 1e6
    return Loop(gain, swing, unity, margin, slew), figures


def amplifier_noise(corner):
    """Differential output noise of the OTA in the amplification network, integrated by .noise.

    This is an estimate: the network is the loop bench's, closed through its zero-volt breaks,
    with no switch resistance, and the noise is integrated from 10 kHz to 10 GHz. ngspice gives
    the integral as an rms voltage already."""
    deck = compose(corner, ROOT / "benches" / "loop.sp", "model_noise")
    text = deck.read_text()
    start = text.index(".control")
    control = (".control\nset num_threads=1\n"
               "noise v(xp,xn) vtp dec 20 1e4 1e10\n"
               "setplot noise2\n"
               "let output_noise_uv = 1e6*onoise_total\n"
               'echo "output_noise_uv = $&output_noise_uv"\n'
               ".endc\n.end\n")
    deck.write_text(text[:start] + control)
    figures = run_deck(corner, deck)
    (noise,) = need(figures, ["output_noise_uv"], "noise")
    return noise * 1e-6


def trim_table(corner):
    """Transitions of comparators 4, 5 and 6 at every code, by bisection on one comparator cell."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if ".subckt rajpipe_comparator " not in corner.netlist.read_text().lower():
        lines.append(f".include {ROOT / 'cells' / 'rajpipe_comparator.spice'}")
    body = TRIM_DECK.replace("@VREF@", f"{corner.vref:.6f}").replace("@VDDD@", f"{corner.vddd:.6f}")
    body = body.replace("@VDD@", f"{corner.vdd:.6f}")
    path = corner.folder / "model_trim.sp"
    path.write_text("\n".join(["* model trim table"] + lines) + "\n" + body)
    run_deck(corner, path, minutes=5)
    found = {}
    for line in path.with_suffix(".log").read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "transition":
            found[(int(parts[1]), int(parts[2]))] = float(parts[3])
    upper = np.empty((3, CODES.size))
    for row, tap in enumerate((1, 3, 5)):
        missing = [code for code in CODES if (tap, code) not in found]
        if missing:
            raise BlockError(f"the trim table lacks tap {tap} at codes {missing}")
        values = np.array([found[(tap, code)] for code in CODES])
        upper[row] = values - values[7]
    offsets = np.array([found[(tap, 0)] - tap * corner.vref / 8 for tap in (1, 3, 5)])
    return TrimTable.from_upper(upper), offsets


# One comparator as the bank presents it, searched at the taps of comparators 4, 5 and 6.
# Each transient starts from an operating point with the strobe low and strobes at 1 ns, on a
# 10 ps step, as the comparator bench does, because a coarser step moves a transition.
TRIM_DECK = """
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vstrobe strobe_src 0 pulse(0 {vddd} 1n 100p 100p 49.9n 100n)
Rstrobe strobe_src strobe 500
Vinp inp_src 0 dc 0.9
Vinn inn_src 0 dc 0.9
Rinp inp_src inp 200
Rinn inn_src inn 200
Csinp inp 0 250f
Csinn inn 0 250f
Vrefp refp_src 0 dc 0.9
Vrefn refn_src 0 dc 0.9
Rrefp refp_src refp 8.7k
Rrefn refn_src refn 8.7k
XCrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0
Xdut vdda 0 vddd inp inn refp refn strobe trim3 trim2 trim1 trim0 dp dn t rajpipe_comparator
Cdp dp 0 10f
Cdn dn 0 10f
Ct t 0 5f

.control
set num_threads=1
option reltol=1e-4
save v(dp)
let lo = 0
let hi = 0
let vd = 0
let k = 0
let sgn = 0
let mag = 0
let dec = 0
let found = 0
let iterations = 13
let vref_level = @VREF@
let vddd_level = @VDDD@
let vdda_level = @VDD@
foreach tap 1 3 5
  alter vrefp dc = 0.9 + $tap * vref_level / 16
  alter vrefn dc = 0.9 - $tap * vref_level / 16
  let lo = $tap * vref_level / 8 - 0.45
  let hi = $tap * vref_level / 8 + 0.6
  let iterations = 13
  foreach code -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7
    let sgn = 0
    if $code > 0
      let sgn = 1
    end
    let mag = abs($code)
    alter vtrim3 dc = sgn * vddd_level
    alter vtrim2 dc = floor(mag / 4) * vddd_level
    alter vtrim1 dc = (floor(mag / 2) - 2 * floor(mag / 4)) * vddd_level
    alter vtrim0 dc = (mag - 2 * floor(mag / 2)) * vddd_level
    let k = 0
    while k < iterations
      let vd = (lo + hi) / 2
      alter vinp dc = 0.9 + vd / 2
      alter vinn dc = 0.9 - vd / 2
      tran 10p 4n
      let dec = v(dp)[length(v(dp)) - 1]
      if dec > vdda_level / 2
        let hi = vd
      else
        let lo = vd
      end
      destroy all
      let k = k + 1
    end
    let found = (lo + hi) / 2
    echo "transition $tap $code $&found"
    let lo = found - 0.12
    let hi = found + 0.004
    let iterations = 9
  end
end
.endc
.end
"""
