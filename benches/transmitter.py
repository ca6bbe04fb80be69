#!/usr/bin/env python3
"""Whole-transmitter benches: pulse, wake and sleep, with the sequencer as standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sonedge import decks, measure, trim  # noqa: E402
from sonedge.waves import read_wrdata  # noqa: E402

TARGET = 7.0e9
PERIOD = 250e-9

# Timeline
# The slowest bank node came within 1 mV of its reference 57 ns after power-up at ss_cold (a fine
# bank node, about 10 ns a decade), so en waits 150 ns. Every run checks the residual again at en.
EN_AT = 150e-9
SETTLE_LIMIT = 1e-3
# a trig in READY opens the precharge lines 20 to 30 ns later
SETTLED_BEFORE_SHARE = 15e-9

# READY from the second clock edge after en, four clock periods of it, then trig
QUIET_AT = EN_AT + 25e-9
QUIET_WINDOW = 40e-9
TRIG_AT = QUIET_AT + QUIET_WINDOW + 2e-9
# a trig in READY opens the precharge lines 20 to 30 ns later, and RECHARGE ends 50 ns after that
PULSE_STOP = TRIG_AT + 82e-9
# Away from tt nothing needs the READY window or RECHARGE, so trig comes as soon as READY is
# reached and the run stops once the burst has died in the network.
SHORT_TRIG_AT = QUIET_AT + 2e-9
SHORT_STOP = SHORT_TRIG_AT + 65e-9
# the burst, from before the first unit fires to after the network has rung down
BURST_BEFORE = 5e-9
BURST_AFTER = 8e-9
# RECHARGE: the shifters' precharge ripples down the chain within this time after arm falls
ARM_WINDOW = 5e-9
# when every shifter was precharged at once, the legs' burst from VDD came within this time
ARM_BURST = 2e-9

# The chain fires about 53.5 ns after trig (tt), and the burst has rung down in the network about
# 4 ns later. With only the kit's MOS models switching, ngspice stepped over the chain's edges in
# steps of up to 100 ps, which moved unit delays by up to 10 ps and took a quarter of the pulse
# energy, so a pacer outside the circuit holds the time step near 4 ps over that window.
PACE_FROM = 52.8e-9
PACE_TO = 58.3e-9
PACE_HZ = 25e9

# The code search runs in the transmitter's own session, so every trial keeps the sample's
# mismatch draws. The trials are pulses of one transient, SPACING apart: the run stops after each
# burst, reads RFOUT's fc, sets the code pins for the next pulse and resumes. The next code is the
# one whose slice-deck fc, scaled by what the last pulse gave against its own code's, lies nearest
# the target. The best trial is kept.
TRIALS = 3
SPACING = 150e-9
# a burst has rung down in the network this long after its trig at every corner
BURST_DONE = 66e-9
# the code pins move after RECHARGE has ended and settle well before the next SHARE
CODE_MOVE = 90e-9
# codes whose fc the slice deck gives for the search, within this share of the target
TABLE_SPAN = 0.02

# Nodes charged only by leakage keep VDD's draw in SLEEP falling for microseconds after power-up.
# At tt it was 5 % above the operating point's 0.2035 uW after 1 us and under 1 % above it after
# 3 us, so power-down is measured over the third microsecond.
SLEEP_FROM = 2e-6
SLEEP_WINDOW = 1e-6
# range 1, coarse 16: near 7 GHz at typical, banks mostly at the 1.1 V reference
SLEEP_CODE = (1 << 9) | (16 << 4)


def find_code(target=TARGET):
    """Short search on a loaded slice: the range, then the coarse code by bisection, then the fine code."""
    measured = {}

    def fc_of(code):
        if code not in measured:
            log = decks.run(decks.slice_deck([code]), f"search{len(measured)}")
            measured[code] = decks.parse_sweep(log, [code])[code]
        return measured[code][0]

    def code(range_bit, coarse, fine):
        return (range_bit << 9) | (coarse << 4) | fine

    # vddd rises with 5 coarse steps plus the fine code, so bisection holds within one range
    range_bit = 0 if fc_of(code(0, 31, 15)) >= target else 1
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if fc_of(code(range_bit, middle, 0)) <= target:
            low = middle
        else:
            high = middle - 1
    fine_low, fine_high = 0, 15
    while fine_low < fine_high:
        middle = (fine_low + fine_high + 1) // 2
        if fc_of(code(range_bit, low, middle)) <= target:
            fine_low = middle
        else:
            fine_high = middle - 1
    candidates = [code(range_bit, low, fine_low)]
    if fine_low < 15:
        candidates.append(code(range_bit, low, fine_low + 1))
    elif low < 31:
        candidates.append(code(range_bit, low + 1, 0))
    best = min(candidates, key=lambda key: abs(fc_of(key) - target))
    if measured[best][0] <= 0:
        raise SystemExit("the search found no code that fires the slice")
    return best, measured


def search_start(target=TARGET):
    """The slice deck's code for the target, the fc slope of its range, the vddd of one fine step,
    and the slice deck's fc of every code near it."""
    start, measured = find_code(target)
    range_bit = start >> 9
    points = [(key >> 4 & 31, key & 15, vddd) for key, (fc, vddd) in measured.items() if key >> 9 == range_bit]
    try:
        plane = trim.vddd_plane(points)
        slope = trim.fc_slope([(vddd, fc) for key, (fc, vddd) in measured.items() if key >> 9 == range_bit], target)
    except ValueError as error:
        raise SystemExit(f"no starting point for the code search: {error}")
    # The plane only picks the codes to simulate: the coarse bits' switches make their weights
    # differ from a straight line, so the search chooses among the simulated values.
    here = plane(start >> 4 & 31, start & 15)
    reach = TABLE_SPAN * target / slope
    codes = sorted({start} | {(range_bit << 9) | (coarse << 4) | fine for coarse in range(32) for fine in range(16)
                             if abs(plane(coarse, fine) - here) <= reach})
    found = decks.parse_sweep(decks.run(decks.slice_deck(codes, reload=False), "table"), codes)
    table = {code: fc for code, (fc, _) in found.items() if fc > 0}
    if start not in table:
        raise SystemExit(f"the slice deck gives no fc for the starting code {start}")
    return start, table, slope * plane.per_fine


def sources(code, amp_table, trigs, awake=True, whole=True):
    lines = [*decks.powered_up(with_pa=whole), "* host pins through 100 ohm with 100 ps edges"]
    if awake:
        # the host starts clk with en; its first rising edge comes 5 ns after en
        lines += [f"ven en_src 0 {decks.pwl([(0, 0), (EN_AT, 0), (EN_AT + 1e-10, '{vdd}')])}",
                  f"vclk clk_src 0 pulse(0 {{vdd}} {EN_AT + 5e-9:.6g} 50p 50p 4.95n 10n)"]
    else:
        lines += ["ven en_src 0 0", "vclk clk_src 0 0"]
    lines += ["ren en_src en 100", "rclk clk_src clk 100"]
    points = [(0, 0)]
    for start in trigs:
        points += [(start, 0), (start + 1e-10, "{vdd}"), (start + 20e-9, "{vdd}"), (start + 20.1e-9, 0)]
    lines += [f"vtrig trig_src 0 {decks.pwl(points)}", "rtrig trig_src trig 100"]
    # code bits are parameters, so that the search can change them with alterparam
    lines.append(".param " + " ".join(f"cb{bit}={value}" for bit, value in enumerate(decks.code_bits(code))))
    for bit in range(10):
        lines += [f"vcode{bit} code_src{bit} 0 {decks.pwl([(0, 0), (decks.RAMP, f'{{cb{bit}*vdd}}')])}",
                  f"rcode{bit} code_src{bit} code{bit} 1k"]
    for index, value in enumerate(decks.amp_bits(amp_table)):
        lines.append(f"ramp{index} {'host_hi' if value else '0'} amp{index} 1k")
    codes = " ".join(f"code{bit}" for bit in range(10))
    amps = " ".join(f"amp{index}" for index in range(decks.CYCLES * decks.BITS))
    if whole:
        lines += [f"xtop vpwr 0 refhi reflo vpa RFOUT clk rst_n en trig {codes} {amps} ready se_top",
                  "rload RFOUT 0 50"]
    else:
        lines.append(f"xcore vpwr 0 refhi reflo clk rst_n en trig {codes} {amps} ready se_core_wake")
    return lines


def pacer(windows):
    """A sine on a capacitor, on its own node, over each (start, stop) window: its charge gives
    ngspice a truncation error to hold, which bounds the time step there."""
    if not windows:
        return []
    terms = [f"((time > {start:.6e}) && (time < {stop:.6e}) ? sin({2 * np.pi * PACE_HZ:.6e}*time) : 0)"
             for start, stop in windows]
    return ["* time-step pacer, outside the circuit", "bpace pace 0 v = " + " + ".join(terms), "cpace pace 0 1p"]


# Largest time step outside the paced windows. With only the 1 ns print step as a bound, ngspice
# took steps of about 1 ns in the quiet READY phase after a burst, and at ss_cold Newton diverged on
# one of them to NaN, as it did in the power-up ramp (design failure notes).
TMAX = "0.4n"


def deck(code, amp_table, trigs, stop, saves, step="1n", awake=True, search=None, paced=(), whole=True):
    # TMAX bounds the largest time step; ngspice refines it around every edge
    lines = ["* sonedge transmitter", *decks.includes(with_sequencer=True),
             *sources(code, amp_table, trigs, awake, whole), *pacer(paced),
             "* reltol 1e-3 runs 2.5 times faster than 1e-4 (the first 60 ns of a pulse at tt, 171 s against 422 s);\n"
             "* itl4=100 carries the power-up ramp at ss_cold, which stops with \"timestep too small\" at the default 10;\n"
             "* KLU ran a pulse at tt to the end of its burst in 405 s of CPU against 594 s with the default solver\n"
             ".option method=gear reltol=1e-3 itl4=100 klu",
             ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    if search is None:
        lines += [f"tran {step} {stop:.6g} 0 {TMAX} uic"]
    else:
        lines += search_lines(code, step, stop, trigs, search)
    lines += ["wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIRE_LINE = "v(xtop.xcore.fire)"


def search_lines(code, step, stop, trigs, search):
    """Control lines of the code search: up to TRIALS pulses of one transient, each at the code
    that the last one's RFOUT fc asks for. The kept trial's number is echoed.

    A production trim measures the output, and the paths from the units to the drain differ by a
    few picoseconds, so the search trims RFOUT's fc as the row takes it, not the chain's."""
    table, step_hz = search["table"], search["step_hz"]
    vdd = decks.corner_parameter("vdd")
    codes = sorted(table)
    lines = [f"let tab_code = vector({len(codes)})", f"let tab_fc = vector({len(codes)})"]
    for index, key in enumerate(codes):
        lines += [f"let tab_code[{index}] = {key}", f"let tab_fc[{index}] = {table[key]:.6e}"]
    lines += [f"set code = {code}", "set best = 0", "set besterr = 1e30", "set trial = 0", "set more = 1",
              f"stop when time = {trigs[0] + BURST_DONE:.6e}",
              f"tran {step} {stop:.6g} 0 {TMAX} uic",
              "while $more > 0",
              "let trialv = $trial + 1",
              'set trial = "$&trialv"',
              f"let trig_at = {trigs[0]:.6e} + ($trial - 1)*{SPACING:.6e}",
              *rf_fc_lines(),
              'echo "SEARCH $trial $code $&fcv"',
              "if fcv > 0",
              f"let errv = abs(fcv - {TARGET:.6e})",
              "if errv < $besterr", "set best = $trial", 'set besterr = "$&errv"', "end",
              # within half a fine step the code is the nearest one already
              f"if errv <= {0.5 * step_hz:.6e}", "set more = 0", "end",
              # the slice deck's fc of this code, then the code that the measured ratio points to
              "let here = 0", "let it = 0",
              "while it < length(tab_code)",
              "if tab_code[it] = $code", "let here = tab_fc[it]", "end",
              "let it = it + 1",
              "end",
              "let ratio = fcv/here",
              "let ncode = $code", "let nerr = 1e30", "let it = 0",
              "while it < length(tab_code)",
              f"let cerr = abs(tab_fc[it]*ratio - {TARGET:.6e})",
              "if cerr < nerr", "let nerr = cerr", "let ncode = tab_code[it]", "end",
              "let it = it + 1",
              "end",
              "if ncode = $code", "set more = 0", "end",
              "else", "set more = 0", "end",
              f"if $trial >= {TRIALS}", "set more = 0", "end",
              "if $more > 0",
              # the code pins move after this pulse's RECHARGE
              f"let tmove = trig_at + {CODE_MOVE:.6e}", "let tmoved = tmove + 1e-10",
              "let cv = $code"]
    for bit in range(10):
        lines += [f"let old{bit} = {vdd:.6g}*(floor(cv/{2 ** bit}) - 2*floor(cv/{2 ** (bit + 1)}))",
                  f"let new{bit} = {vdd:.6g}*(floor(ncode/{2 ** bit}) - 2*floor(ncode/{2 ** (bit + 1)}))",
                  f"alter @vcode{bit}[pwl] = [ 0 0 {decks.RAMP:.6e} $&old{bit} $&tmove $&old{bit} $&tmoved $&new{bit} ]"]
    lines += ['set code = "$&ncode"',
              "delete all",
              f"let tnext = trig_at + {SPACING + BURST_DONE:.6e}",
              "stop when time = $&tnext",
              "resume",
              "end",
              "end",
              'echo "CHOSEN $best"']
    if search["tail"]:
        # RECHARGE of the last pulse, for the energy per pulse
        lines += ["delete all", f"let tend = trig_at + {search['tail']:.6e}", "stop when time = $&tend", "resume"]
    return lines


# RFOUT's burst lies within this window after the fire edge at every corner
RF_WINDOW = 8e-9
# a whole pulse has about 40 zero crossings at RFOUT
MAX_CROSSINGS = 120


def rf_fc_lines():
    """Control lines that set fcv to RFOUT's fc as the row takes it, for the pulse that trig_at
    started: the mean half period between zero crossings of the half cycles whose peak exceeds
    half the burst's peak. fcv stays 0 when the pulse has no such half cycle."""
    vdd = decks.corner_parameter("vdd")
    return ["let fcv = 0", "let tfire = -1",
            f"meas tran tfire when {FIRE_LINE}={vdd / 2:.4f} rise=1 from=$&trig_at",
            "if tfire > 0",
            "let wa = tfire", f"let wb = tfire + {RF_WINDOW:.6e}",
            "if wb > time[length(time) - 1]", "let wb = time[length(time) - 1]", "end",
            "let arf = abs(v(RFOUT))",
            "let pk = 0",
            "meas tran pk max arf from=$&wa to=$&wb",
            "let th = 0.1*pk", "let ta = -1", "let tb = -1",
            "meas tran ta when arf=$&th rise=1 from=$&wa to=$&wb",
            "meas tran tb when arf=$&th fall=last from=$&wa to=$&wb",
            "if tb > ta", "if ta > 0",
            # zero crossings from where the burst clears a tenth of its peak, one at a time
            "let zc = vector(" + str(MAX_CROSSINGS) + ")", "let nz = 0", "let tprev = ta", "let tend = tb + 0.3n",
            "let more = 1",
            "while more > 0",
            "let tz = -1",
            "meas tran tz when v(RFOUT)=0 cross=1 from=$&tprev to=$&tend",
            "if tz > tprev",
            "let zc[nz] = tz", "let nz = nz + 1", "let tprev = tz + 5e-12",
            "else", "let more = 0", "end",
            f"if nz >= {MAX_CROSSINGS}", "let more = 0", "end",
            "end",
            "let span = 0", "let halves = 0", "let iz = 0",
            "while iz < nz - 1",
            "let za = zc[iz]", "let zb = zc[iz + 1]", "let hp = 0",
            "meas tran hp max arf from=$&za to=$&zb",
            "if hp > 0.5*pk", "let span = span + zb - za", "let halves = halves + 1", "end",
            "let iz = iz + 1",
            "end",
            "if halves > 2", "let fcv = halves/(2*span)", "end",
            "end", "end", "end"]


def simulate(code, amp_table, trigs, stop, saves, name, step="1n", awake=True, search=None, paced=(), whole=True):
    """Runs one deck and reads its waves; with a search, also the trials as (trial, code, RFOUT fc)
    and the kept one."""
    saves = list(dict.fromkeys(saves))
    log = decks.run(deck(code, amp_table, trigs, stop, saves, step, awake, search, paced, whole), name)
    waves = read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")
    if search is None:
        return waves
    trials = [(int(trial), int(float(key)), float(fc)) for trial, key, fc in re.findall(r"^SEARCH (\d+) (\S+) (\S+)", log, re.M)]
    chosen = re.findall(r"^CHOSEN (\d+)", log, re.M)
    if not trials or not chosen or int(chosen[-1]) == 0:
        raise SystemExit(f"the code search found no carrier at RFOUT in {len(trials)} trials")
    kept = int(chosen[-1])
    return waves, trials, next(trial for trial in trials if trial[0] == kept)


def chain_nodes(core):
    return ([f"v({core}.xchain.e{unit})" for unit in range(decks.UNITS)],
            [f"v({core}.xchain.vddd{unit})" for unit in range(decks.UNITS)])


CORE = "xtop.xcore"
UNIT_NODES, UNIT_SUPPLIES = chain_nodes(CORE)
SOURCES = {"vdd": "vpwr", "vrefh": "vrefh_src", "vrefl": "vrefl_src", "vpa": "vpa_src"}
ARM_LINE = f"v({CORE}.arm)"
# bit 3 Y gates of phase 0 and the closing gates that X_1 drives
GATE_Y = f"v({CORE}.xpa.gy0_3a)"
GATE_X = f"v({CORE}.xpa.gx1)"


def supply_saves(whole=True):
    names = [name for name in SOURCES if whole or name != "vpa"]
    return [f"i({name})" for name in names] + [f"v({SOURCES[name]})" for name in names if name != "vdd"]


def settle_nodes(code, core=CORE):
    """Nodes that SLEEP holds on a reference, each with the reference it ends on: the references,
    unit 0's supply, its largest coarse node and the fine node that settles last at ss_cold."""
    bits = decks.code_bits(code)
    high = decks.corner_parameter("vrefh")
    low = decks.corner_parameter("vrefl")
    return {"v(refhi)": high, "v(reflo)": low,
            f"v({core}.xchain.vddd0)": high if bits[9] else low,
            f"v({core}.xchain.xs0.xcoarse.node4)": high if bits[8] else low,
            f"v({core}.xchain.xs0.xfine.node3)": high if bits[3] else low}


def check_settled(waves, code, at, core=CORE):
    worst = max(measure.residual(waves.t, waves[node], final, at) for node, final in settle_nodes(code, core).items())
    print(f"settle_residual_mv = {worst * 1e3:.4f}")
    if worst > SETTLE_LIMIT:
        raise SystemExit(f"the banks are {worst * 1e3:.3f} mV from their references at {at * 1e9:g} ns, "
                         f"more than {SETTLE_LIMIT * 1e3:g} mV")


def supply_sources(waves):
    """Every source of the whole transmitter as name -> (volts, amps); a missing one is an error."""
    found = {"vdd": (decks.corner_parameter("vdd"), waves["i(vdd)"])}
    for name in ("vrefh", "vrefl", "vpa"):
        found[name] = (waves[f"v({SOURCES[name]})"], waves[f"i({name})"])
    return found


def drawn(waves, start, stop):
    total, _ = measure.energy_drawn_total(waves.t, supply_sources(waves), start, stop)
    return total


def print_flows(waves, start, stop, label):
    """Each source's delivered and absorbed energy over a window."""
    for name, (volts, amps) in supply_sources(waves).items():
        flow = measure.energy_flow(waves.t, volts, amps, start, stop)
        print(f"{label}_{name}_delivered_pj = {flow.delivered * 1e12:.3f}")
        print(f"{label}_{name}_absorbed_pj = {flow.absorbed * 1e12:.3f}")


def after(times, start):
    return times[times > start]


def pulse():
    start, table, step_hz = search_start()
    vdd = decks.corner_parameter("vdd")
    # energy per pulse is judged at tt alone, so only there does the run hold READY and RECHARGE
    full = os.environ.get("SIGNOFF_CORNER") == "tt"
    first = TRIG_AT if full else SHORT_TRIG_AT
    trigs = [first + trial * SPACING for trial in range(TRIALS)]
    tail = PULSE_STOP - TRIG_AT if full else 0.0
    stop = trigs[-1] + max(tail, BURST_DONE) + 1e-9
    # bit 9 selects the reference of C0, so its line is closed in READY and opens for SHARE
    line = f"v({CORE}.{'pre_hi9' if decks.code_bits(start)[9] else 'pre_lo9'})"
    saves = ["v(RFOUT)", "v(xtop.drain)", "v(vpa)", "v(clk)", FIRE_LINE, ARM_LINE, GATE_Y, GATE_X, line, *supply_saves(),
             *settle_nodes(start), *UNIT_NODES, *UNIT_SUPPLIES]
    waves, trials, kept = simulate(start, decks.GAUSSIAN, trigs, stop, saves, "pulse",
                                   search={"table": table, "step_hz": step_hz, "tail": tail},
                                   paced=[(trig + PACE_FROM, trig + PACE_TO) for trig in trigs])
    code = kept[1]
    trig_at = trigs[kept[0] - 1]
    for trial, key, fc in trials:
        print(f"trial_{trial}_code = {key}")
        print(f"trial_{trial}_rf_ghz = {fc / 1e9:.4f}")
    print(f"trials = {len(trials)}")
    print(f"kept_trial = {kept[0]}")
    # the banks sit on their references in READY, just before the kept pulse's SHARE
    check_settled(waves, code, trig_at + SETTLED_BEFORE_SHARE)
    fc_slice = table[code]

    rf = waves["v(RFOUT)"]
    edges = [waves[node] for node in UNIT_NODES]
    levels = [0.5 * waves[node] for node in UNIT_SUPPLIES]
    try:
        delays = measure.unit_delays(waves.t, edges, levels, start=trig_at)
    except ValueError as error:
        raise SystemExit(f"the fire edge did not run down the chain: {error}")
    t0 = after(measure.crossings(waves.t, edges[0], levels[0], "fall"), trig_at)[0]
    burst = (t0 - BURST_BEFORE, t0 + BURST_AFTER)
    if burst[1] > waves.t[-1]:
        raise SystemExit(f"the run ends {(burst[1] - waves.t[-1]) * 1e9:.2f} ns before the burst has died")
    # Unit 0 is driven by the fire line's sharp edge and is about a fifth faster than the units
    # after it, so the chain's fc runs from unit 1. The whole chain's figure is printed too.
    fc_chain = 30 / (2 * delays[1:].sum())
    print(f"code = {code}")
    print(f"start_code = {start}")
    print(f"slice_fc_ghz = {fc_slice / 1e9:.4f}")
    print(f"chain_fc_ghz = {fc_chain / 1e9:.4f}")
    print(f"chain_fc_from_unit0_ghz = {31 / (2 * delays.sum()) / 1e9:.4f}")
    print(f"first_delay_ps = {delays[0] * 1e12:.2f}")
    print(f"chain_slice_error_pct = {100 * (fc_chain - fc_slice) / fc_slice:.3f}")
    print(f"delay_even_ps = {delays[0::2].mean() * 1e12:.2f}")
    print(f"delay_odd_ps = {delays[1::2].mean() * 1e12:.2f}")
    print(f"energy_pj = {measure.energy_into(waves.t, rf, 50.0, *burst) * 1e12:.4f}")
    print_flows(waves, *burst, "burst")

    # droop of each unit's supply over its own firing, which C0 must hold below 80 mV
    dips = [np.interp(t0, waves.t, waves[node]) - measure.window(waves.t, waves[node], t0, burst[1])[1].min()
            for node in UNIT_SUPPLIES]
    print(f"vddd_dip_max_mv = {max(dips) * 1e3:.2f}")
    print(f"vddd_dip_min_mv = {min(dips) * 1e3:.2f}")
    print(f"first_edge_ns = {(t0 - trig_at) * 1e9:.3f}")

    # A pulse too weak or misshapen for these figures leaves them out, and its rows fail as missing.
    try:
        pulse_t, pulse_rf = measure.window(waves.t, rf, *burst)
        fit = measure.gaussian_fit(pulse_t, pulse_rf)
        fc_rf = measure.rf_fc(pulse_t, pulse_rf)
    except ValueError as error:
        print(f"# no envelope or carrier at RFOUT: {error}")
    else:
        print(f"rf_fc_ghz = {fc_rf / 1e9:.4f}")
        print(f"fc_error_pct = {100 * abs(fc_rf - TARGET) / TARGET:.3f}")
        print(f"rf_chain_error_pct = {100 * (fc_rf - fc_chain) / fc_chain:.3f}")
        print(f"envelope_error_pct = {fit.error_pct:.3f}")
        print(f"envelope_fwhm_ns = {fit.fwhm * 1e9:.4f}")
    drain_figures(waves, t0, delays, burst)
    gate_figures(waves, delays, burst, vdd)
    if full:
        period_figures(waves, line, vdd, trig_at)


def drain_figures(waves, t0, delays, burst):
    """Pull-down and release widths at the drain, its range, and the bias node's droop."""
    drain = waves["v(xtop.drain)"]
    delta = delays[1:].mean()
    try:
        cycles = measure.half_cycles(waves.t, drain, t0, t0 + 40 * delta, period=2 * delta)
        spread = measure.width_spread(cycles)
    except ValueError as error:
        print(f"# no drain half cycles: {error}")
    else:
        for index, (width, below) in enumerate(zip(cycles.widths, cycles.below)):
            print(f"drain_{'pulldown' if below else 'release'}_{index}_ps = {width * 1e12:.1f}")
        print(f"drain_halves = {cycles.widths.size}")
        # over the half cycles whose swing exceeds half the largest
        for name in ("pulldown", "release"):
            print(f"{name}_mean_ps = {spread[name + '_mean'] * 1e12:.2f}")
            print(f"{name}_std_ps = {spread[name + '_std'] * 1e12:.2f}")
            print(f"{name}_std_pct = {100 * spread[name + '_std'] / delta:.2f}")
    inside_t, inside = measure.window(waves.t, drain, *burst)
    print(f"drain_min_v = {inside.min():.4f}")
    print(f"drain_max_v = {inside.max():.4f}")
    bias_t, bias = measure.window(waves.t, waves["v(vpa)"], *burst)
    print(f"vpa_droop_mv = {(bias[0] - bias.min()) * 1e3:.2f}")


def gate_figures(waves, delays, burst, vdd):
    """Window widths and the edges that form and end the half cycles, at the stack gates."""
    width = 3 * delays[1:].mean()
    try:
        gate_t, gate_y = measure.window(waves.t, waves[GATE_Y], *burst)
        _, gate_x = measure.window(waves.t, waves[GATE_X], *burst)
        windows_y = measure.pulse_widths(gate_t, gate_y, 0.5 * vdd)
        windows_x = measure.pulse_widths(gate_t, gate_x, 0.5 * vdd, high=False)
        rises = measure.edge_times(gate_t, gate_y, 0.2 * vdd, 0.8 * vdd, "rise")
        falls = measure.edge_times(gate_t, gate_x, 0.2 * vdd, 0.8 * vdd, "fall")
    except ValueError as error:
        raise SystemExit(f"no windows at the stack gates: {error}")
    print(f"gate_y_windows = {windows_y.size}")
    print(f"gate_y_window_min_pct = {100 * windows_y.min() / width:.2f}")
    print(f"gate_x_windows = {windows_x.size}")
    print(f"gate_x_window_min_pct = {100 * windows_x.min() / width:.2f}")
    print(f"gate_y_rise_max_ps = {rises.max() * 1e12:.2f}")
    print(f"gate_x_fall_max_ps = {falls.max() * 1e12:.2f}")


def period_figures(waves, line, vdd, trig_at):
    """Energy drawn over one 250 ns period, each source's share, and the host currents.

    The pulse event runs from trig to the end of RECHARGE (SHARE and four more clock cycles), and
    READY fills the rest of the period at the power of a settled window before trig, where only
    the clock runs. Each source counts only while it delivers.
    """
    rises = measure.crossings(waves.t, waves["v(clk)"], 0.5 * vdd, "rise")
    opened = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "fall"), trig_at)
    if opened.size == 0:
        raise SystemExit(f"the precharge line {line} did not open after trig")
    try:
        _, recharge_end = measure.clock_steps(rises, opened[0], 5)
    except ValueError as error:
        raise SystemExit(f"the run holds no whole pulse from SHARE to the end of RECHARGE: {error}")
    closed = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "rise"), opened[0])
    if closed.size == 0 or closed[0] > recharge_end:
        raise SystemExit(f"the precharge line {line} did not close before the end of RECHARGE")
    event = recharge_end - trig_at
    rest = PERIOD - event
    sources = supply_sources(waves)
    try:
        ready = measure.quiet_power(waves.t, sources, QUIET_AT, QUIET_AT + QUIET_WINDOW)
        period = measure.period_energy(drawn(waves, trig_at, recharge_end), event, ready, PERIOD)
        _, event_shares = measure.energy_drawn_total(waves.t, sources, trig_at, recharge_end)
        _, ready_shares = measure.energy_drawn_total(waves.t, sources, QUIET_AT, QUIET_AT + QUIET_WINDOW)
    except ValueError as error:
        raise SystemExit(f"no energy per pulse: {error}")
    print(f"event_ns = {event * 1e9:.3f}")
    print(f"event_pj = {period.event * 1e12:.3f}")
    print(f"ready_uw = {ready * 1e6:.4f}")
    print(f"ready_pj = {period.rest * 1e12:.3f}")
    print(f"drawn_pj = {period.total * 1e12:.3f}")
    for name in sources:
        share = event_shares[name] + ready_shares[name] / QUIET_WINDOW * rest
        print(f"drawn_{name}_pj = {share * 1e12:.3f}")
    print_flows(waves, trig_at, recharge_end, "event")

    # host currents over the period, the event's own and READY's scaled to the rest
    def period_charge(amps):
        quiet_t, quiet = measure.window(waves.t, amps, QUIET_AT, QUIET_AT + QUIET_WINDOW)
        event_t, busy = measure.window(waves.t, amps, trig_at, recharge_end)
        charge = np.trapezoid(busy, event_t) + np.trapezoid(quiet, quiet_t) / QUIET_WINDOW * rest
        return charge, busy, quiet

    # positive: the host must sink it
    charge, busy, quiet = period_charge(waves["i(vrefl)"])
    print(f"vrefl_sink_avg_ua = {charge / PERIOD * 1e6:.3f}")
    print(f"vrefl_sink_peak_ma = {max(busy.max(), quiet.max()) * 1e3:.4f}")
    # negative branch current: VPA delivers it
    charge, busy, quiet = period_charge(-waves["i(vpa)"])
    print(f"vpa_avg_ua = {charge / PERIOD * 1e6:.3f}")
    print(f"vpa_peak_ma = {max(busy.max(), quiet.max()) * 1e3:.4f}")

    # The shifters are precharged one group at a time once arm falls, so no window opens and
    # RFOUT stays quiet; the energy of the ripple is printed beside RFOUT's largest swing there.
    falls = after(measure.crossings(waves.t, waves[ARM_LINE], 0.5 * vdd, "fall"), trig_at)
    if falls.size == 0 or falls[0] + ARM_WINDOW > waves.t[-1]:
        raise SystemExit("arm did not fall inside the run after the pulse")
    window_t, swing = measure.window(waves.t, waves["v(RFOUT)"], falls[0], falls[0] + ARM_WINDOW)
    vdd_flow = measure.energy_flow(waves.t, *sources["vdd"], falls[0], falls[0] + ARM_BURST)
    print(f"arm_fall_vdd_pj = {vdd_flow.delivered * 1e12:.3f}")
    print(f"arm_fall_rfout_mv = {np.abs(swing).max() * 1e3:.3f}")


def wake():
    code, _ = find_code()
    vdd = decks.corner_parameter("vdd")
    core = "xcore"
    unit_nodes, unit_supplies = chain_nodes(core)
    # 70 ns between trigs leaves the banks far less recharge time than 4 MHz does, so drift shows sooner
    spacing = 70e-9
    trigs = [EN_AT + n * spacing for n in range(5)]
    # a trig fires the chain at most 55 ns later, and the chain takes a few ns more
    stop = trigs[-1] + 65e-9
    saves = ["v(en)", unit_nodes[0], unit_nodes[-1], unit_supplies[0], unit_supplies[-1], *settle_nodes(code, core)]
    # Each pulse fires about 50.5 ns after its trig (50.3 to 50.7 ns at the four corners), and the
    # chain takes 2.3 ns. The two pulses that are compared run with the bounded time step.
    paced = [(trigs[n] + 49.8e-9, trigs[n] + 53.6e-9) for n in (0, 4)]
    waves = simulate(code, decks.GAUSSIAN, trigs, stop, saves, "wake", paced=paced, whole=False)
    check_settled(waves, code, EN_AT, core)
    en_at = measure.crossings(waves.t, waves["v(en)"], 0.5 * vdd, "rise")
    if len(en_at) == 0:
        raise SystemExit("en never rose")
    t0 = after(measure.crossings(waves.t, waves[unit_nodes[0]], 0.5 * waves[unit_supplies[0]], "fall"), en_at[0])
    t31 = after(measure.crossings(waves.t, waves[unit_nodes[-1]], 0.5 * waves[unit_supplies[-1]], "rise"), en_at[0])
    if len(t0) < 5 or len(t31) < 5:
        raise SystemExit(f"expected five pulses, saw {len(t0)} first-unit and {len(t31)} last-unit edges")
    fc = [31 / (2 * (t31[n] - t0[n])) for n in range(5)]
    print(f"first_pulse_ns = {(t0[0] - en_at[0]) * 1e9:.3f}")
    print(f"fc_drift_mhz = {abs(fc[0] - fc[4]) / 1e6:.3f}")
    print(f"fc_first_ghz = {fc[0] / 1e9:.4f}")
    print(f"fc_fifth_ghz = {fc[4] / 1e9:.4f}")


def sleep():
    # power-down throughout with the clock stopped. A 5 ns print step stopped the power-up ramp at tt
    # with "timestep too small" at refhi once the combiners grew, so it is 1 ns as in the other benches.
    stop = SLEEP_FROM + SLEEP_WINDOW
    saves = [*supply_saves(), *settle_nodes(SLEEP_CODE)]
    waves = simulate(SLEEP_CODE, decks.GAUSSIAN, [], stop, saves, "sleep", step="1n", awake=False)
    check_settled(waves, SLEEP_CODE, SLEEP_FROM)
    sources = supply_sources(waves)
    try:
        power = measure.quiet_power(waves.t, sources, SLEEP_FROM, stop, tolerance=0.02)
        _, shares = measure.energy_drawn_total(waves.t, sources, SLEEP_FROM, stop)
    except ValueError as error:
        raise SystemExit(f"no power-down power: {error}")
    print(f"power_uw = {power * 1e6:.4f}")
    for name, energy in shares.items():
        print(f"power_{name}_uw = {energy / SLEEP_WINDOW * 1e6:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("pulse", "wake", "sleep"))
    {"pulse": pulse, "wake": wake, "sleep": sleep}[parser.parse_args().bench]()
