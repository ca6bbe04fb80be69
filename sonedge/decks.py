"""ngspice decks of the transmitter benches, and running them."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["se_slice_even", "se_slice_odd", "se_chain", "se_pa", "se_rf", "se_core", "se_top"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = ROOT / "build" / "logic" / "se_sequencer.spice"
UNITS = 32
BITS = 4
FAILED = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small|Unable to open|"
                    r"Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)

# Gaussian amplitude table at full amplitude, unit 0 to 31
GAUSSIAN = [1, 1, 1, 2, 2, 3, 4, 5, 7, 8, 10, 11, 13, 14, 15, 15, 15, 15, 14, 13, 11, 10, 8, 7, 5, 4, 3, 2, 2, 1, 1, 1]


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
    lines += [f'.include "{ROOT / "circuits" / "levels" / (name + ".spice")}"' for name in LEVELS]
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


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(10)]


def amp_bits(table):
    return [(table[unit] >> bit) & 1 for unit in range(UNITS) for bit in range(BITS)]


def slice_deck(codes, share_ns=4.0):
    """Three slices and the end unit, loaded as in the chain, swept over codes with alterparam.

    The precharge and share lines come from the bench as a line driver would drive them, so each
    code precharges its banks, shares, and fires one edge; fc is 1/(t(e2) - t(e0)).
    """
    lines = ["* sonedge slice code sweep", *includes(),
             ".param " + " ".join(f"b{bit}=0" for bit in range(10)),
             f".param tfire={share_ns + 1}n",
             "vdd vpwr 0 {vdd}",
             "rrefh vrefh_src refhi 100", "vrefh vrefh_src 0 {vrefh}",
             "rrefl vrefl_src reflo 100", "vrefl vrefl_src 0 {vrefl}"]
    edge = "50p"
    for bit in range(10):
        # precharged at the operating point, opened at 0.5 ns, before share closes
        lines.append(f"vph{bit} pre_hi{bit} 0 pwl(0 {{b{bit}*vdd}} 0.5n {{b{bit}*vdd}} {{0.5n+{edge}}} 0)")
        lines.append(f"vphn{bit} pre_hi_n{bit} 0 pwl(0 {{vdd-b{bit}*vdd}} 0.5n {{vdd-b{bit}*vdd}} {{0.5n+{edge}}} {{vdd}})")
        lines.append(f"vpl{bit} pre_lo{bit} 0 pwl(0 {{vdd-b{bit}*vdd}} 0.5n {{vdd-b{bit}*vdd}} {{0.5n+{edge}}} 0)")
        lines.append(f"vpln{bit} pre_lo_n{bit} 0 pwl(0 {{b{bit}*vdd}} 0.5n {{b{bit}*vdd}} {{0.5n+{edge}}} {{vdd}})")
    lines += [f"vsh share 0 pwl(0 0 1n 0 {{1n+{edge}}} {{vdd}})",
              f"vshn share_n 0 pwl(0 {{vdd}} 1n {{vdd}} {{1n+{edge}}} 0)",
              "varm arm 0 {vdd}",
              "vfire fire_src 0 pwl(0 0 {tfire} 0 {tfire+50p} {vdd})",
              "rfire fire_src fire 200",
              "cfire fire 0 5f"]
    pre = " ".join(f"pre_hi{b} pre_hi_n{b} pre_lo{b} pre_lo_n{b}" for b in range(10))
    previous = "fire"
    for unit in range(3):
        parity = "odd" if unit % 2 else "even"
        lines.append(f"xs{unit} {previous} e{unit} vddd{unit} c{unit}0 c{unit}1 c{unit}2 c{unit}3 arm share share_n {pre} refhi reflo vpwr 0 se_slice_{parity}")
        previous = f"e{unit}"
    lines += ["xend e2 eend vddd2 0 se_unit", "cend eend 0 2f"]
    # each router channel sees one combiner leg
    for unit in range(3):
        for bit in range(BITS):
            lines.append(f"xleg{unit}_{bit} n{unit}_{bit} c{unit}{bit} f{unit}_{bit} 0 sg13_lv_nmos w=1.2u l=0.13u")
            lines.append(f"rleg{unit}_{bit} n{unit}_{bit} vpwr 10k")
            lines.append(f"xlegf{unit}_{bit} f{unit}_{bit} vpwr 0 0 sg13_lv_nmos w=1.2u l=0.13u")
    # the 20 ps print step lets the share phase take long steps; trtol=1 keeps the edges accurate
    lines += [".option method=gear reltol=1e-4 trtol=1",
              ".tran 20p {tfire+1.5n}",
              ".save v(e0) v(e2) v(vddd0) v(vddd1)",
              ".control"]
    for code in codes:
        # alterparam takes one parameter a line
        lines += [f"alterparam b{bit}={value}" for bit, value in enumerate(code_bits(code))]
        lines += ["reset", "run",
                  "let t0 = 0", "let t2 = 0", "let fc = 0",
                  f"meas tran vsh find v(vddd1) at={share_ns + 0.9}n",
                  "let half = vsh/2",
                  "meas tran t0 when v(e0)=$&half cross=1",
                  "meas tran t2 when v(e2)=$&half cross=1",
                  "if t2 > t0", "let fc = 1/(t2 - t0)", "end",
                  f'echo "SWEEP {code} $&fc $&vsh"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
