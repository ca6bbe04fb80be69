"""ngspice decks of the transmitter benches, and running them."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["se_slice", "se_chain", "se_pa", "se_rf", "se_core", "se_core_wake", "se_top"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = ROOT / "build" / "logic" / "se_sequencer.spice"
UNITS = 32
BITS = 4
# four amplitude bits per carrier cycle, one cycle per even unit
CYCLES = UNITS // 2
# edge of the precharge, share and fire lines
LINE_EDGE_PS = 50
# three lead-in slices, the measured pair, one load slice
SLICE_BENCH_UNITS = 6
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small|Unable to open|"
                    r"Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)

# Power-up with uic. A 5 ns ramp stops with "timestep too small" at ss_cold, and so does VDD first
# with the references 5 ns later; 20 ns for all three together runs.
RAMP = 20e-9
RESET_RELEASE = 25e-9
# The step is held near 150 ps until the supplies, the reset release and the first bank charge are
# past. A 1 ns step in that window sent Newton off to hundreds of volts and then to NaN at ss_cold
# with mismatch, and the PSP models start every retry from the NaN, so the run never recovers.
POWER_UP_PACED = 40e-9
POWER_UP_PACE_HZ = 1e9

# VPA's bond wire
BOND_OHM = 0.5
BOND_HENRY = 1e-9

# Gaussian amplitude table at full amplitude, carrier cycle 0 to 15 (sigma of three cycles)
GAUSSIAN = [1, 1, 3, 5, 8, 11, 13, 15, 15, 13, 11, 8, 5, 3, 1, 1]


def environment():
    """The header and cell netlist that signoff hands a command bench; a missing one is an error."""
    names = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise SystemExit(f"{key} is not set to an existing path; run this bench through signoff")
        names[key] = Path(value)
    return names


def corner_parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def includes(with_sequencer=False):
    env = environment()
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    # a level that signoff already hands over (a drawn slice, extracted) is not included again
    given = set(re.findall(r"^\s*\.subckt\s+(\S+)", env["SIGNOFF_NETLIST"].read_text(), re.M | re.I))
    lines += [f'.include "{ROOT / "circuits" / "levels" / (name + ".spice")}"' for name in LEVELS if name not in given]
    if with_sequencer:
        if not SEQUENCER.exists():
            raise SystemExit(f"{SEQUENCER} is missing; run make logic first")
        lines += [f'.include "{os.path.expandvars(STDCELLS)}"', f'.include "{SEQUENCER}"']
    return lines


def run(deck_text, name):
    """Runs one deck in the bench's folder and returns its log; any ngspice error ends the bench."""
    folder = environment()["SIGNOFF_DIR"]
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
        raise SystemExit(f"ngspice failed on {deck}: {'; '.join(bad[:2]) if bad else 'exit ' + str(done.returncode)}")
    return log


def pwl(points):
    """A pwl() source value from (time, value) pairs; a value may be a {parameter} expression."""
    points = list(points)
    if not points:
        raise ValueError("a pwl source needs at least one point")
    times = [float(time) for time, _ in points]
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"pwl times must start at or after 0 and increase: {times}")
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, (_, value) in zip(times, points)) + ")"


def powered_up(with_pa=True):
    """Supplies, references through 100 ohm and rst_n for a transient that starts with uic from 0 V.

    Every supply and reference ramps together, rst_n is held low through the ramp, and a pacer
    bounds the time step until POWER_UP_PACED. VPA, the
    PA drain's 0.6 V bias, comes from the host at the level of the 0.6 V reference through its
    bond wire.
    """
    vdd = "{vdd}"
    lines = []
    for source, node, value in (("vdd", "vpwr", vdd), ("vhi", "host_hi", vdd),
                                ("vrefh", "vrefh_src", "{vrefh}"), ("vrefl", "vrefl_src", "{vrefl}")):
        lines.append(f"{source} {node} 0 {pwl([(0, 0), (RAMP, value)])}")
    if with_pa:
        lines += [f"vpa vpa_src 0 {pwl([(0, 0), (RAMP, '{vrefl}')])}",
                  f"rbond vpa_src vpa_wire {BOND_OHM:g}", f"lbond vpa_wire vpa {BOND_HENRY:g}"]
    lines += ["rrefh vrefh_src refhi 100", "rrefl vrefl_src reflo 100",
              f"vrst rst_src 0 {pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 1e-10, vdd)])}",
              "rrst rst_src rst_n 100"]
    # time-step pacer on its own node, as over the firing window
    lines += [f"bpace_up pace_up 0 v = ((time < {POWER_UP_PACED:.6g}) ? sin({2 * math.pi * POWER_UP_PACE_HZ:.6e}*time) : 0)",
              "cpace_up pace_up 0 1p"]
    return lines


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(10)]


def amp_bits(table):
    """amp[4c+b] is bit b of carrier cycle c."""
    if len(table) != CYCLES or any(not 0 <= value < 1 << BITS for value in table):
        raise ValueError(f"an amplitude table holds {CYCLES} values of 0 to {(1 << BITS) - 1}, got {table}")
    return [(table[cycle] >> bit) & 1 for cycle in range(CYCLES) for bit in range(BITS)]


def slice_deck(codes, share_ns=4.0, step_ps=20, tail_ns=2.0, reload=True):
    """Six slices at one code, swept over codes with alterparam: three lead-in slices settle the
    edge, slices 3 and 4 are measured, slice 5 and a dummy unit load them as the chain would.

    The precharge and share lines come from the bench as a line driver would drive them, so each
    code precharges its banks, shares, and fires one edge; fc is 1/(t(e4) - t(e2)), one rising
    and one falling unit delay.

    With reload=False the precharge lines are set with alter between runs in place of alterparam
    and reset, which saves parsing the deck again for every code. tail_ns is the time left after
    the fire edge and must cover five unit delays of the slowest code in the list.
    """
    lines = ["* sonedge slice code sweep", *includes(),
             ".param " + " ".join(f"b{bit}=0" for bit in range(10)),
             f".param tfire={share_ns + 1}n",
             "vdd vpwr 0 {vdd}",
             "rrefh vrefh_src refhi 100", "vrefh vrefh_src 0 {vrefh}",
             "rrefl vrefl_src reflo 100", "vrefl vrefl_src 0 {vrefl}"]
    edge = f"{LINE_EDGE_PS}p"
    for bit in range(10):
        # precharged at the operating point, opened at 0.5 ns, before share closes
        lines.append(f"vph{bit} pre_hi{bit} 0 pwl(0 {{b{bit}*vdd}} 0.5n {{b{bit}*vdd}} {{0.5n+{edge}}} 0)")
        lines.append(f"vphn{bit} pre_hi_n{bit} 0 pwl(0 {{vdd-b{bit}*vdd}} 0.5n {{vdd-b{bit}*vdd}} {{0.5n+{edge}}} {{vdd}})")
        lines.append(f"vpl{bit} pre_lo{bit} 0 pwl(0 {{vdd-b{bit}*vdd}} 0.5n {{vdd-b{bit}*vdd}} {{0.5n+{edge}}} 0)")
        lines.append(f"vpln{bit} pre_lo_n{bit} 0 pwl(0 {{b{bit}*vdd}} 0.5n {{b{bit}*vdd}} {{0.5n+{edge}}} {{vdd}})")
    lines += [f"vsh share 0 pwl(0 0 1n 0 {{1n+{edge}}} {{vdd}})",
              f"vshn share_n 0 pwl(0 {{vdd}} 1n {{vdd}} {{1n+{edge}}} 0)",
              "vfire fire_src 0 pwl(0 0 {tfire} 0 {tfire+50p} {vdd})",
              # The shifter nodes are precharged until just before the fire edge, as in the core. Held
              # armed from the start, a shifter node may sit at either level of its keeper loop, and at
              # ss_cold the operating point then failed on some codes.
              f"varm arm 0 pwl(0 0 {{tfire-0.5n}} 0 {{tfire-0.5n+{edge}}} {{vdd}})",
              "rfire fire_src fire 200",
              "cfire fire 0 5f"]
    pre = " ".join(f"pre_hi{b} pre_hi_n{b} pre_lo{b} pre_lo_n{b}" for b in range(10))
    previous = "fire"
    for unit in range(SLICE_BENCH_UNITS):
        lines.append(f"xs{unit} {previous} e{unit} vddd{unit} same{unit} opp{unit} share share_n {pre} refhi reflo vpwr 0 se_slice")
        previous = f"e{unit}"
        # the router outputs drive a step shifter and their wires, as in the core
        start, stop = (f"same{unit}", f"opp{unit}") if unit % 2 else (f"opp{unit}", f"same{unit}")
        lines.append(f"xshift{unit} {start} {stop} s{unit} d{unit} arm vpwr 0 se_shift")
        lines += [f"cw_same{unit} same{unit} 0 3f", f"cw_opp{unit} opp{unit} 0 3f"]
    last = SLICE_BENCH_UNITS - 1
    lines += [f"xload e{last} eload vddd{last} 0 se_unit", "cload eload 0 1f"]
    # the 20 ps print step lets the share phase take long steps; trtol=1 keeps the edges accurate
    options = "method=gear reltol=1e-4 trtol=1"
    if not reload:
        # the plain Newton start of the operating point fails on this deck and gmin stepping
        # follows anyway, so skip it
        options += " noopiter"
    lines += [f".option {options}",
              f".tran {step_ps:g}p {{tfire+{tail_ns:g}n}}",
              ".save v(e2) v(e4) v(vddd3)",
              ".control"]
    if not reload:
        lines.append("let supply = @vdd[dc]")
    for code in codes:
        if reload:
            # alterparam takes one parameter a line
            lines += [f"alterparam b{bit}={value}" for bit, value in enumerate(code_bits(code))]
            lines += ["reset"]
        else:
            lines += ["destroy all", *_alter_lines(code)]
        lines += ["run",
                  "let t2 = 0", "let t4 = 0", "let fc = 0",
                  f"meas tran vsh find v(vddd3) at={share_ns + 0.9}n",
                  "let half = vsh/2",
                  "meas tran t2 when v(e2)=$&half cross=1",
                  "meas tran t4 when v(e4)=$&half cross=1",
                  "if t4 > t2", "let fc = 1/(t4 - t2)", "end",
                  f'echo "SWEEP {code} $&fc $&vsh"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _alter_lines(code):
    """The precharge lines of one code as alter commands, the same waveforms that the parameters give."""
    lines = []
    for bit, value in enumerate(code_bits(code)):
        high, low = ("$&supply", "0") if value else ("0", "$&supply")
        for name, start, end in (("vph", high, "0"), ("vphn", low, "$&supply"), ("vpl", low, "0"), ("vpln", high, "$&supply")):
            lines.append(f"alter @{name}{bit}[pwl] = [ 0 {start} 0.5n {start} {500 + LINE_EDGE_PS}p {end} ]")
    return lines


def parse_sweep(log, codes):
    """{code: (fc, vddd)} from the SWEEP lines; a code without its line is an error."""
    found = {}
    for code, fc, vddd in re.findall(r"^SWEEP (\d+) (\S+) (\S+)", log, re.M):
        try:
            found[int(code)] = (float(fc), float(vddd))
        except ValueError:
            pass
    missing = [code for code in codes if code not in found]
    if missing:
        raise SystemExit(f"the sweep gave no fc for codes {missing[:8]}")
    return found
