#!/usr/bin/env python3
"""Whole-transmitter benches: pulse, wake and sleep, with the sequencer as standard cells."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sonedge import decks, measure  # noqa: E402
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
            measured[code] = decks.parse_sweep(log, [code])[code][0]
        return measured[code]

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
    if measured[best] <= 0:
        raise SystemExit("the search found no code that fires the slice")
    return best, measured[best]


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
    for bit, value in enumerate(decks.code_bits(code)):
        lines.append(f"rcode{bit} {'host_hi' if value else '0'} code{bit} 1k")
    for index, value in enumerate(decks.amp_bits(amp_table)):
        lines.append(f"ramp{index} {'host_hi' if value else '0'} amp{index} 1k")
    codes = " ".join(f"code{bit}" for bit in range(10))
    amps = " ".join(f"amp{index}" for index in range(decks.UNITS * decks.BITS))
    lines += [f"xtop vpwr 0 refhi reflo RFOUT clk rst_n en trig {codes} {amps} ready se_top",
              "rload RFOUT 0 50"]
    return lines


def deck(code, amp_table, trigs, stop, saves, step="1n", awake=True):
    # the print step bounds the largest time step; ngspice refines it around every edge
    lines = ["* sonedge transmitter", *decks.includes(with_sequencer=True),
             *sources(code, amp_table, trigs, awake),
             "* reltol 1e-3 runs 2.5 times faster than 1e-4 (the first 60 ns of a pulse at tt, 171 s against 422 s);\n"
             "* itl4=100 carries the power-up ramp at ss_cold, which stops with \"timestep too small\" at the default 10\n"
             ".option method=gear reltol=1e-3 itl4=100",
             f".tran {step} {stop:.6g} uic",
             ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(code, amp_table, trigs, stop, saves, name, step="1n", awake=True):
    saves = list(dict.fromkeys(saves))
    decks.run(deck(code, amp_table, trigs, stop, saves, step, awake), name)
    return read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")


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
    code, fc_slice = find_code()
    vdd = decks.corner_parameter("vdd")
    # bit 9 selects the reference of C0, so its line is closed in READY and opens for SHARE
    line = f"v(xtop.xcore.{'pre_hi9' if decks.code_bits(code)[9] else 'pre_lo9'})"
    saves = ["v(RFOUT)", "v(xtop.drain)", "v(clk)", line, *SUPPLIES, *settle_nodes(code), *UNIT_NODES, *UNIT_SUPPLIES]
    waves = simulate(code, decks.GAUSSIAN, [TRIG_AT], PULSE_STOP, saves, "pulse")
    check_settled(waves, code, EN_AT)

    # SHARE to the end of RECHARGE, five clock cycles
    rises = measure.crossings(waves.t, waves["v(clk)"], 0.5 * vdd, "rise")
    opened = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "fall"), TRIG_AT)
    if opened.size == 0:
        raise SystemExit(f"the precharge line {line} did not open after trig")
    try:
        share_at, recharge_end = measure.clock_steps(rises, opened[0], 5)
    except ValueError as error:
        raise SystemExit(f"the run holds no whole pulse from SHARE to the end of RECHARGE: {error}")
    closed = after(measure.crossings(waves.t, waves[line], 0.5 * vdd, "rise"), opened[0])
    if closed.size == 0 or closed[0] > recharge_end:
        raise SystemExit(f"the precharge line {line} did not close before the end of RECHARGE")

    rf = waves["v(RFOUT)"]
    edges = [waves[node] for node in UNIT_NODES]
    levels = [0.5 * waves[node] for node in UNIT_SUPPLIES]
    try:
        delays = measure.unit_delays(waves.t, edges, levels, start=TRIG_AT)
    except ValueError as error:
        raise SystemExit(f"the fire edge did not run down the chain: {error}")
    t0 = after(measure.crossings(waves.t, edges[0], levels[0], "fall"), TRIG_AT)[0]
    fc_chain = 31 / (2 * delays.sum())
    print(f"code = {code}")
    print(f"slice_fc_ghz = {fc_slice / 1e9:.4f}")
    print(f"chain_fc_ghz = {fc_chain / 1e9:.4f}")
    print(f"chain_slice_error_pct = {100 * (fc_chain - fc_slice) / fc_slice:.3f}")
    print(f"delay_even_ps = {delays[0::2].mean() * 1e12:.2f}")
    print(f"delay_odd_ps = {delays[1::2].mean() * 1e12:.2f}")
    print(f"energy_pj = {measure.energy_into(waves.t, rf, 50.0, TRIG_AT, recharge_end) * 1e12:.4f}")
    print(f"first_edge_ns = {(t0 - TRIG_AT) * 1e9:.3f}")

    # One period at 4 MHz: the pulse from trig to the end of RECHARGE, then READY for the rest.
    # READY is taken before trig, where the banks are settled and only the clock runs.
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

    # A pulse too weak or misshapen for these figures leaves them out, and its rows fail as missing.
    try:
        pulse_t, pulse_rf = measure.window(waves.t, rf, TRIG_AT, recharge_end)
        fit = measure.gaussian_fit(pulse_t, pulse_rf)
        fc_rf = measure.rf_fc(pulse_t, pulse_rf)
    except ValueError as error:
        print(f"# no envelope or carrier at RFOUT: {error}")
    else:
        print(f"rf_fc_ghz = {fc_rf / 1e9:.4f}")
        print(f"fc_error_pct = {100 * abs(fc_rf - TARGET) / TARGET:.3f}")
        print(f"envelope_error_pct = {fit.error_pct:.3f}")
        print(f"envelope_fwhm_ns = {fit.fwhm * 1e9:.4f}")

    # drain half cycles, between crossings of the drain's mean level while the chain runs
    try:
        widths = measure.half_cycle_widths(waves.t, waves["v(xtop.drain)"], t0, t0 + 40 * delays.mean())
    except ValueError as error:
        print(f"# no drain half cycles: {error}")
    else:
        for index, width in enumerate(widths):
            print(f"drain_half_{index}_ps = {width * 1e12:.1f}")
        print(f"drain_halves = {widths.size}")
        print(f"drain_half_min_ps = {widths.min() * 1e12:.1f}")
        print(f"drain_half_max_ps = {widths.max() * 1e12:.1f}")

    # current pushed into the 0.6 V reference (positive: the host must sink it), over one period as above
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
    waves = simulate(code, decks.GAUSSIAN, trigs, stop, saves, "wake")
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
