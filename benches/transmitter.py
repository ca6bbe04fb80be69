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
# the burst, from before the park release to after the network has rung down
BURST_BEFORE = 5e-9
BURST_AFTER = 8e-9

# The chain fires about 53.5 ns after trig (tt), and the burst has rung down in the network about
# 4 ns later. With only the kit's MOS models switching, ngspice stepped over the chain's edges in
# steps of up to 100 ps, which moved unit delays by up to 10 ps and took a quarter of the pulse
# energy, so a pacer outside the circuit holds the time step near 4 ps over that window.
PACE_FROM = 52.8e-9
PACE_TO = 58.3e-9
PACE_HZ = 25e9

# The code search runs in the transmitter's own session, so every trial keeps the sample's
# mismatch draws: each trial is a whole pulse at one code, and the next code comes from the
# chain's fc through the slope of a slice deck without mismatch. The best trial is kept.
TRIALS = 3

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
    """The slice deck's code for the target, and the vddd plane and fc slope of its range."""
    start, measured = find_code(target)
    range_bit = start >> 9
    points = [(key >> 4 & 31, key & 15, vddd) for key, (fc, vddd) in measured.items() if key >> 9 == range_bit]
    try:
        plane = trim.vddd_plane(points)
        slope = trim.fc_slope([(vddd, fc) for key, (fc, vddd) in measured.items() if key >> 9 == range_bit], target)
    except ValueError as error:
        raise SystemExit(f"no starting point for the code search: {error}")
    return start, measured, plane, slope


def sources(code, amp_table, trigs, awake=True):
    lines = [*decks.powered_up(), "* host pins through 100 ohm with 100 ps edges"]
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
    amps = " ".join(f"amp{index}" for index in range(decks.UNITS * decks.BITS))
    lines += [f"xtop vpwr 0 refhi reflo RFOUT clk rst_n en trig {codes} {amps} ready se_top",
              "rload RFOUT 0 50"]
    return lines


def pacer(windows):
    """A sine on a capacitor, on its own node, over each (start, stop) window: its charge gives
    ngspice a truncation error to hold, which bounds the time step there."""
    if not windows:
        return []
    terms = [f"((time > {start:.6e}) && (time < {stop:.6e}) ? sin({2 * np.pi * PACE_HZ:.6e}*time) : 0)"
             for start, stop in windows]
    return ["* time-step pacer, outside the circuit", "bpace pace 0 v = " + " + ".join(terms), "cpace pace 0 1p"]


def deck(code, amp_table, trigs, stop, saves, step="1n", awake=True, search=None, paced=()):
    # the print step bounds the largest time step; ngspice refines it around every edge
    lines = ["* sonedge transmitter", *decks.includes(with_sequencer=True),
             *sources(code, amp_table, trigs, awake), *pacer(paced),
             "* reltol 1e-3 runs 2.5 times faster than 1e-4 (the first 60 ns of a pulse at tt, 171 s against 422 s);\n"
             "* itl4=100 carries the power-up ramp at ss_cold, which stops with \"timestep too small\" at the default 10;\n"
             "* KLU ran a pulse at tt to the end of its burst in 405 s of CPU against 594 s with the default solver\n"
             ".option method=gear reltol=1e-3 itl4=100 klu",
             ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames"]
    if search is None:
        lines += [f"tran {step} {stop:.6g} uic"]
    else:
        lines += search_lines(code, step, stop, trigs[0], search)
    lines += ["wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


FIRE_LINE = "v(xtop.xcore.fire)"


def search_lines(code, step, stop, trig_at, search):
    """Control lines of the code search: up to TRIALS whole pulses, each at the code that the last
    one's chain fc asks for, ending on the best one's plot. Only the nine low code bits move."""
    plane, slope = search["plane"], search["slope"]
    vdd = decks.corner_parameter("vdd")
    vddd = f"({plane.offset:.6e} + {plane.per_coarse:.6e}*cc + {plane.per_fine:.6e}*ff)"
    low_bits = code & 511
    lines = [f"set code = {low_bits}",
             f"set vcur = {plane(low_bits >> 4, low_bits & 15):.6e}",
             "set best = 0", "set besterr = 1e30", "set trial = 0", "set more = 1",
             "while $more > 0",
             "let trialv = $trial + 1",
             'set trial = "$&trialv"',
             "let cv = $code"]
    for bit in range(9):
        lines += [f"let bit{bit} = floor(cv/{2 ** bit}) - 2*floor(cv/{2 ** (bit + 1)})",
                  f"alterparam cb{bit} = $&bit{bit}"]
    lines += ["reset",
              f"tran {step} {stop:.6g} uic",
              # the chain's fc from unit 1 to unit 31, each at half its own vddd when fire rises
              "let tfire = -1", "let vd1 = -1", "let vd31 = -1", "let t1 = -1", "let t31 = -1", "let fcv = 0",
              f"meas tran tfire when {FIRE_LINE}={vdd / 2:.4f} rise=1 from={trig_at:.6e}",
              "if tfire > 0",
              "meas tran vd1 find v(xtop.xcore.xchain.vddd1) at=$&tfire",
              "meas tran vd31 find v(xtop.xcore.xchain.vddd31) at=$&tfire",
              "let h1 = vd1/2", "let h31 = vd31/2",
              "meas tran t1 when v(xtop.xcore.xchain.e1)=$&h1 rise=1 from=$&tfire",
              "meas tran t31 when v(xtop.xcore.xchain.e31)=$&h31 rise=1 from=$&tfire",
              "end",
              "if t1 > 0", "if t31 > t1", "let fcv = 30/(2*(t31 - t1))", "end", "end",
              'echo "SEARCH $trial $code $&fcv"',
              "if fcv > 0",
              f"let errv = abs(fcv - {TARGET:.6e})",
              "if errv < $besterr", "set best = $trial", 'set besterr = "$&errv"', "end",
              # within half a fine step the code is the nearest one already
              f"if errv <= {0.5 * slope * plane.per_fine:.6e}", "set more = 0", "end",
              # the code whose vddd lies nearest the one that the slope asks for
              f"let vdes = $vcur + ({TARGET:.6e} - fcv)/{slope:.6e}",
              "let bestr = 1e9", "let nc = 0", "let nf = 0", "let cc = 0",
              "while cc < 32",
              f"let ff = floor((vdes - {plane.offset:.6e} - {plane.per_coarse:.6e}*cc)/{plane.per_fine:.6e} + 0.5)",
              "if ff < 0", "let ff = 0", "end",
              "if ff > 15", "let ff = 15", "end",
              f"let rr = abs({vddd} - vdes) + 1e-9*abs(ff - 7.5)",
              "if rr < bestr", "let bestr = rr", "let nc = cc", "let nf = ff", "end",
              "let cc = cc + 1",
              "end",
              "let ncode = 16*nc + nf",
              "let cc = nc", "let ff = nf", f"let nv = {vddd}",
              "if ncode = $code", "set more = 0", "end",
              'set code = "$&ncode"', 'set vcur = "$&nv"',
              "else", "set more = 0", "end",
              f"if $trial >= {TRIALS}", "set more = 0", "end",
              "end",
              'echo "CHOSEN $best"',
              "if $best > 0", "setplot tran$best", "end"]
    return lines


def simulate(code, amp_table, trigs, stop, saves, name, step="1n", awake=True, search=None, paced=()):
    """Runs one deck and reads its waves; with a search, also the trials as (code, chain fc) and the kept one."""
    saves = list(dict.fromkeys(saves))
    log = decks.run(deck(code, amp_table, trigs, stop, saves, step, awake, search, paced), name)
    waves = read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")
    if search is None:
        return waves
    high = code & 512
    trials = [(int(trial), high | int(float(low)), float(fc)) for trial, low, fc in re.findall(r"^SEARCH (\d+) (\S+) (\S+)", log, re.M)]
    chosen = re.findall(r"^CHOSEN (\d+)", log, re.M)
    if not trials or not chosen or int(chosen[-1]) == 0:
        raise SystemExit(f"the code search fired no chain edge in {len(trials)} trials")
    kept = int(chosen[-1])
    return waves, trials, next(trial for trial in trials if trial[0] == kept)


UNIT_NODES = [f"v(xtop.xcore.xchain.e{unit})" for unit in range(decks.UNITS)]
UNIT_SUPPLIES = [f"v(xtop.xcore.xchain.vddd{unit})" for unit in range(decks.UNITS)]
SUPPLIES = ["i(vdd)", "i(vrefh)", "i(vrefl)", "v(vrefh_src)", "v(vrefl_src)"]
# largest coarse node, and the fine node that settles last at ss_cold
COARSE_NODE = "v(xtop.xcore.xchain.xs0.xcoarse.node4)"
FINE_NODE = "v(xtop.xcore.xchain.xs0.xfine.node3)"


def settle_nodes(code):
    """Nodes that SLEEP holds on a reference, each with the reference it ends on."""
    bits = decks.code_bits(code)
    high = decks.corner_parameter("vrefh")
    low = decks.corner_parameter("vrefl")
    return {"v(refhi)": high, "v(reflo)": low,
            UNIT_SUPPLIES[0]: high if bits[9] else low,
            COARSE_NODE: high if bits[8] else low,
            FINE_NODE: high if bits[3] else low}


def check_settled(waves, code, at):
    worst = max(measure.residual(waves.t, waves[node], final, at) for node, final in settle_nodes(code).items())
    print(f"settle_residual_mv = {worst * 1e3:.4f}")
    if worst > SETTLE_LIMIT:
        raise SystemExit(f"the banks are {worst * 1e3:.3f} mV from their references at {at * 1e9:g} ns, "
                         f"more than {SETTLE_LIMIT * 1e3:g} mV")


def supply_sources(waves):
    return {"vdd": (decks.corner_parameter("vdd"), waves["i(vdd)"]),
            "vrefh": (waves["v(vrefh_src)"], waves["i(vrefh)"]),
            "vrefl": (waves["v(vrefl_src)"], waves["i(vrefl)"])}


def drawn(waves, start, stop):
    total, _ = measure.energy_drawn_total(waves.t, supply_sources(waves), start, stop)
    return total


def after(times, start):
    return times[times > start]


def pulse():
    start, measured, plane, slope = search_start()
    vdd = decks.corner_parameter("vdd")
    # energy per pulse is judged at tt alone, so only there does the run hold READY and RECHARGE
    full = os.environ.get("SIGNOFF_CORNER") == "tt"
    trig_at, stop = (TRIG_AT, PULSE_STOP) if full else (SHORT_TRIG_AT, SHORT_STOP)
    # bit 9 selects the reference of C0, so its line is closed in READY and opens for SHARE
    line = f"v(xtop.xcore.{'pre_hi9' if decks.code_bits(start)[9] else 'pre_lo9'})"
    saves = ["v(RFOUT)", "v(xtop.drain)", "v(clk)", FIRE_LINE, line, *SUPPLIES, *settle_nodes(start), *UNIT_NODES, *UNIT_SUPPLIES]
    waves, trials, kept = simulate(start, decks.GAUSSIAN, [trig_at], stop, saves, "pulse",
                                   search={"plane": plane, "slope": slope},
                                   paced=[(trig_at + PACE_FROM, trig_at + PACE_TO)])
    code = kept[1]
    for trial, key, fc in trials:
        print(f"trial_{trial}_code = {key}")
        print(f"trial_{trial}_chain_ghz = {fc / 1e9:.4f}")
    print(f"trials = {len(trials)}")
    check_settled(waves, code, EN_AT)
    if code not in measured:
        measured |= decks.parse_sweep(decks.run(decks.slice_deck([code]), "slice_kept"), [code])
    fc_slice = measured[code][0]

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
    # after it, so the trimmed fc runs from unit 1. The whole chain's figure is printed too.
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
        print(f"envelope_error_pct = {fit.error_pct:.3f}")
        print(f"envelope_fwhm_ns = {fit.fwhm * 1e9:.4f}")

    # drain half cycles, between crossings of the drain's running mean over one carrier period,
    # because the drain's level climbs from its parked 0 V during the burst
    try:
        widths = measure.half_cycle_widths(waves.t, waves["v(xtop.drain)"], t0, t0 + 40 * delays.mean(),
                                           period=2 * delays[1:].mean())
    except ValueError as error:
        print(f"# no drain half cycles: {error}")
    else:
        for index, width in enumerate(widths):
            print(f"drain_half_{index}_ps = {width * 1e12:.1f}")
        print(f"drain_halves = {widths.size}")
        print(f"drain_half_min_ps = {widths.min() * 1e12:.1f}")
        print(f"drain_half_max_ps = {widths.max() * 1e12:.1f}")
    if full:
        period_figures(waves, line, vdd)


def period_figures(waves, line, vdd):
    """Energy drawn over one 250 ns period and the current that the 0.6 V reference must sink.

    The pulse event runs from trig to the end of RECHARGE (SHARE and four more clock cycles), and
    READY fills the rest of the period at the power of a settled window before trig, where only
    the clock runs.
    """
    rises = measure.crossings(waves.t, waves["v(clk)"], 0.5 * vdd, "rise")
    opened = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "fall"), TRIG_AT)
    if opened.size == 0:
        raise SystemExit(f"the precharge line {line} did not open after trig")
    try:
        _, recharge_end = measure.clock_steps(rises, opened[0], 5)
    except ValueError as error:
        raise SystemExit(f"the run holds no whole pulse from SHARE to the end of RECHARGE: {error}")
    closed = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "rise"), opened[0])
    if closed.size == 0 or closed[0] > recharge_end:
        raise SystemExit(f"the precharge line {line} did not close before the end of RECHARGE")
    try:
        ready = measure.quiet_power(waves.t, supply_sources(waves), QUIET_AT, QUIET_AT + QUIET_WINDOW)
        period = measure.period_energy(drawn(waves, TRIG_AT, recharge_end), recharge_end - TRIG_AT, ready, PERIOD)
    except ValueError as error:
        raise SystemExit(f"no energy per pulse: {error}")
    print(f"event_ns = {(recharge_end - TRIG_AT) * 1e9:.3f}")
    print(f"event_pj = {period.event * 1e12:.3f}")
    print(f"ready_uw = {ready * 1e6:.4f}")
    print(f"ready_pj = {period.rest * 1e12:.3f}")
    print(f"drawn_pj = {period.total * 1e12:.3f}")

    # positive: the host must sink it
    quiet_t, quiet_sink = measure.window(waves.t, waves["i(vrefl)"], QUIET_AT, QUIET_AT + QUIET_WINDOW)
    event_t, event_sink = measure.window(waves.t, waves["i(vrefl)"], TRIG_AT, recharge_end)
    charge = (np.trapezoid(event_sink, event_t)
              + np.trapezoid(quiet_sink, quiet_t) / QUIET_WINDOW * (PERIOD - (recharge_end - TRIG_AT)))
    print(f"vrefl_sink_avg_ua = {charge / PERIOD * 1e6:.3f}")
    print(f"vrefl_sink_peak_ma = {max(event_sink.max(), quiet_sink.max()) * 1e3:.4f}")


def wake():
    code, _ = find_code()
    vdd = decks.corner_parameter("vdd")
    # 70 ns between trigs leaves the banks far less recharge time than 4 MHz does, so drift shows sooner
    spacing = 70e-9
    trigs = [EN_AT + n * spacing for n in range(5)]
    # a trig fires the chain at most 55 ns later, and the chain takes a few ns more
    stop = trigs[-1] + 65e-9
    saves = ["v(en)", UNIT_NODES[0], UNIT_NODES[-1], UNIT_SUPPLIES[0], UNIT_SUPPLIES[-1], *settle_nodes(code)]
    # Each pulse fires about 50.5 ns after its trig (50.3 to 50.7 ns at the four corners), and the
    # chain takes 2.3 ns. The two pulses that are compared run with the bounded time step.
    paced = [(trigs[n] + 49.8e-9, trigs[n] + 53.6e-9) for n in (0, 4)]
    waves = simulate(code, decks.GAUSSIAN, trigs, stop, saves, "wake", paced=paced)
    check_settled(waves, code, EN_AT)
    en_at = measure.crossings(waves.t, waves["v(en)"], 0.5 * vdd, "rise")
    if len(en_at) == 0:
        raise SystemExit("en never rose")
    t0 = after(measure.crossings(waves.t, waves[UNIT_NODES[0]], 0.5 * waves[UNIT_SUPPLIES[0]], "fall"), en_at[0])
    t31 = after(measure.crossings(waves.t, waves[UNIT_NODES[-1]], 0.5 * waves[UNIT_SUPPLIES[-1]], "rise"), en_at[0])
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
    saves = [*SUPPLIES, *settle_nodes(SLEEP_CODE)]
    waves = simulate(SLEEP_CODE, decks.GAUSSIAN, [], stop, saves, "sleep", step="1n", awake=False)
    check_settled(waves, SLEEP_CODE, SLEEP_FROM)
    try:
        power = measure.quiet_power(waves.t, supply_sources(waves), SLEEP_FROM, stop, tolerance=0.02)
    except ValueError as error:
        raise SystemExit(f"no power-down power: {error}")
    print(f"power_uw = {power * 1e6:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("pulse", "wake", "sleep"))
    {"pulse": pulse, "wake": wake, "sleep": sleep}[parser.parse_args().bench]()
