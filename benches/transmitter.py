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
EN_AT = 5e-9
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
    lines = ["vdd vpwr 0 {vdd}",
             "rrefh vrefh_src refhi 100", "vrefh vrefh_src 0 {vrefh}",
             "rrefl vrefl_src reflo 100", "vrefl vrefl_src 0 {vrefl}",
             "* host pins through 100 ohm with 100 ps edges"]
    if awake:
        # the host starts clk with en; its first rising edge comes 5 ns after en
        lines += [f"ven en_src 0 pwl(0 0 {EN_AT} 0 {EN_AT + 1e-10} {{vdd}})",
                  f"vclk clk_src 0 pulse(0 {{vdd}} {EN_AT + 5e-9} 50p 50p 4.95n 10n)"]
    else:
        lines += ["ven en_src 0 0", "vclk clk_src 0 0"]
    lines += ["ren en_src en 100", "rclk clk_src clk 100",
              "vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})", "rrst rst_src rst_n 100"]
    points = ["0 0"]
    for start in trigs:
        points += [f"{start} 0", f"{start + 1e-10} {{vdd}}", f"{start + 20e-9} {{vdd}}", f"{start + 20.1e-9} 0"]
    lines += [f"vtrig trig_src 0 pwl({' '.join(points)})", "rtrig trig_src trig 100"]
    lines += ["vhi host_hi 0 {vdd}"]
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
             "* 2.5 times faster than at 1e-4 (the first 60 ns of a pulse at tt, 171 s against 422 s)\n.option method=gear reltol=1e-3",
             f".tran {step} {stop}",
             ".save " + " ".join(saves),
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


UNIT_NODES = [f"v(xtop.xcore.xchain.e{unit})" for unit in range(decks.UNITS)]
UNIT_SUPPLIES = [f"v(xtop.xcore.xchain.vddd{unit})" for unit in range(decks.UNITS)]
SUPPLIES = ["i(vdd)", "i(vrefh)", "i(vrefl)", "v(vrefh_src)", "v(vrefl_src)"]


def drawn(waves, start, stop):
    total, _ = measure.energy_drawn_total(waves.t, {
        "vdd": (decks.corner_parameter("vdd"), waves["i(vdd)"]),
        "vrefh": (waves["v(vrefh_src)"], waves["i(vrefh)"]),
        "vrefl": (waves["v(vrefl_src)"], waves["i(vrefl)"]),
    }, start, stop)
    return total


def pulse():
    code, fc_slice = find_code()
    trig = EN_AT
    stop = EN_AT + PERIOD
    saves = ["v(RFOUT)", "v(xtop.drain)", "v(en)", *SUPPLIES, *UNIT_NODES, *UNIT_SUPPLIES]
    decks.run(deck(code, decks.GAUSSIAN, [trig], stop, saves), "pulse")
    waves = read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")
    rf = waves["v(RFOUT)"]
    edges = [waves[node] for node in UNIT_NODES]
    levels = [0.5 * waves[node] for node in UNIT_SUPPLIES]
    try:
        delays = measure.unit_delays(waves.t, edges, levels, start=EN_AT)
    except ValueError as error:
        raise SystemExit(f"the fire edge did not run down the chain: {error}")
    t0 = measure.crossings(waves.t, edges[0], levels[0], "fall")[0]
    fc_chain = 31 / (2 * delays.sum())
    print(f"code = {code}")
    print(f"slice_fc_ghz = {fc_slice / 1e9:.4f}")
    print(f"chain_fc_ghz = {fc_chain / 1e9:.4f}")
    print(f"chain_slice_error_pct = {100 * (fc_chain - fc_slice) / fc_slice:.3f}")
    print(f"delay_even_ps = {delays[0::2].mean() * 1e12:.2f}")
    print(f"delay_odd_ps = {delays[1::2].mean() * 1e12:.2f}")
    print(f"energy_pj = {measure.energy_into(waves.t, rf, 50.0) * 1e12:.4f}")
    print(f"drawn_pj = {drawn(waves, EN_AT, stop) * 1e12:.3f}")
    print(f"first_edge_ns = {(t0 - EN_AT) * 1e9:.3f}")

    # A pulse too weak or misshapen for these figures leaves them out, and its rows fail as missing.
    try:
        fit = measure.gaussian_fit(waves.t, rf)
        fc_rf = measure.rf_fc(waves.t, rf)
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

    # current pushed into the 0.6 V reference (positive: the host must sink it)
    sink = measure.window(waves.t, waves["i(vrefl)"], EN_AT, stop)
    print(f"vrefl_sink_avg_ua = {np.trapezoid(sink[1], sink[0]) / (stop - EN_AT) * 1e6:.3f}")
    print(f"vrefl_sink_peak_ma = {sink[1].max() * 1e3:.4f}")


def wake():
    code, _ = find_code()
    # 70 ns between trigs leaves the banks far less recharge time than 4 MHz does, so drift shows sooner
    spacing = 70e-9
    trigs = [EN_AT + n * spacing for n in range(5)]
    stop = trigs[-1] + 100e-9
    saves = ["v(en)", UNIT_NODES[0], UNIT_NODES[-1], UNIT_SUPPLIES[0], UNIT_SUPPLIES[-1]]
    decks.run(deck(code, decks.GAUSSIAN, trigs, stop, saves), "wake")
    waves = read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")
    en_at = measure.crossings(waves.t, waves["v(en)"], 0.5 * decks.corner_parameter("vdd"), "rise")
    t0 = measure.crossings(waves.t, waves[UNIT_NODES[0]], 0.5 * waves[UNIT_SUPPLIES[0]], "fall")
    t31 = measure.crossings(waves.t, waves[UNIT_NODES[-1]], 0.5 * waves[UNIT_SUPPLIES[-1]], "rise")
    if len(en_at) == 0 or len(t0) < 5 or len(t31) < 5:
        raise SystemExit(f"expected five pulses, saw {len(t0)} first-unit and {len(t31)} last-unit edges")
    fc = [31 / (2 * (t31[n] - t0[n])) for n in range(5)]
    print(f"first_pulse_ns = {(t0[0] - en_at[0]) * 1e9:.3f}")
    print(f"fc_drift_mhz = {abs(fc[0] - fc[4]) / 1e6:.3f}")
    print(f"fc_first_ghz = {fc[0] / 1e9:.4f}")
    print(f"fc_fifth_ghz = {fc[4] / 1e9:.4f}")


def sleep():
    # power-down from the start, clock stopped; the banks settle on their references first
    stop = 1e-6
    saves = SUPPLIES
    decks.run(deck(SLEEP_CODE, decks.GAUSSIAN, [], stop, saves, step="1n", awake=False), "sleep")
    waves = read_wrdata(decks.environment()["SIGNOFF_DIR"] / "waves.txt")
    start = 0.5e-6
    energy = drawn(waves, start, stop)
    print(f"power_uw = {energy / (stop - start) * 1e6:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("pulse", "wake", "sleep"))
    {"pulse": pulse, "wake": wake, "sleep": sleep}[parser.parse_args().bench]()
