#!/usr/bin/env python3
"""Writes the PA level and the PA and driver benches; scripts/gen_circuits.py calls generate()."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BITS = 4
Y_PHASES = (0, 2, 4)
X_PHASES = (1, 3, 5)
# weight-1 stacks opened by each bit
STACKS = {0: 1, 1: 2, 2: 4, 3: 8}
# stack gates on every Y path, dummies included
PATH_GATES = 4
# stacks of one even phase, all closed by the X driver of the next phase
PHASE_STACKS = sum(STACKS.values())
# the last even unit with legs is 30; units 32 to 34 close the chain and open no window
UNITS = 32
SPAN = 3
# Gaussian table at full amplitude, one entry per carrier cycle (the pull-down after unit 2c)
GAUSSIAN16 = [1, 1, 3, 5, 8, 11, 13, 15, 15, 13, 11, 8, 5, 3, 1, 1]
# design drain resistance of the matching network
DRAIN_OHM = 50
# estimated wire on the drain, as in se_top
DRAIN_WIRE = "20f"
BOND_OHM = 0.5
BOND_HENRY = "1n"
# edge of a router's start step into its shifter
STEP_EDGE = 50.0


def inputs():
    return [f"x{phase}" for phase in X_PHASES] + [f"y{phase}_{bit}" for phase in Y_PHASES for bit in range(BITS)]


def y_paths(phase, bit):
    """Gate nets of the Y paths of one combiner."""
    count = -(-STACKS[bit] // PATH_GATES)
    if count == 1:
        return [f"gy{phase}_{bit}"]
    return [f"gy{phase}_{bit}{chr(ord('a') + index)}" for index in range(count)]


def pa_level():
    lines = [f"* sonedge PA: drivers, {3 * PHASE_STACKS} pull-down stacks and their dummies; every input is a combiner's complement output",
             f".subckt se_pa {' '.join(inputs())} drain vpwr vss"]
    for phase in Y_PHASES:
        closer = phase + 1
        lines.append(f"* phase {phase}, closed by X{closer}")
        for bit in range(BITS):
            paths = y_paths(phase, bit)
            for gate in paths:
                lines.append(f"xd{gate[1:]} y{phase}_{bit} {gate} vpwr vss se_drive_y")
            if len(paths) == 1:
                lines.append(f"xdd_y{phase}_{bit} y{phase}_{bit} vpwr vss se_drive_dummy")
            # a bit's stacks are spread evenly over its paths
            for number, gate in enumerate(paths):
                real = STACKS[bit] // len(paths) + (number < STACKS[bit] % len(paths))
                for index in range(real):
                    lines.append(f"xs{gate[2:]}_{index} drain {gate} gx{closer} vss se_pa_n")
                # dummy stacks give every path the Y gate load of a full one
                for index in range(real, PATH_GATES):
                    lines.append(f"xl{gate[2:]}_{index} vss {gate} vss vss se_pa_n")
    lines.append(f"* closing drivers; X of each odd phase closes the {PHASE_STACKS} stacks of the phase before")
    for phase in X_PHASES:
        lines += [f"xdx{phase} x{phase} gx{phase} vpwr vss se_drive_x",
                  f"xdd_x{phase} x{phase} vpwr vss se_drive_dummy"]
    lines.append("* estimated wiring")
    for phase in Y_PHASES:
        for bit in range(BITS):
            lines += [f"cw_{gate} {gate} vss 5f" for gate in y_paths(phase, bit)]
    lines += [f"cw_gx{phase} gx{phase} vss 15f" for phase in X_PHASES]
    lines.append(".ends se_pa")
    return lines


def windows(delta, start):
    """Window list per combiner: (open, close) in ps for the GAUSSIAN16 burst."""
    table = {name: [] for name in inputs()}
    for unit in range(UNITS):
        begin, end = start + unit * delta, start + (unit + SPAN) * delta
        phase = unit % 6
        if unit % 2:
            table[f"x{phase}"].append((begin, end))
        else:
            amplitude = GAUSSIAN16[unit // 2]
            for bit in range(BITS):
                if amplitude >> bit & 1:
                    table[f"y{phase}_{bit}"].append((begin, end))
    return table


def pa_bench():
    """Drivers, stacks, network and bias feed, fed with the windows of the GAUSSIAN16 burst at 7.0 GHz."""
    delta, start, edge = 1e12 / 14e9, 1000.0, 30.0
    burst_end = start + (UNITS + SPAN) * delta
    ring_from, ring_to = burst_end + 3000, burst_end + 10000
    stop = ring_to
    cycles = [(start + 2 * cycle * delta, start + (2 * cycle + 2) * delta) for cycle in range(len(GAUSSIAN16))]
    lines = ["* sonedge PA drivers, stacks, matching network and VPA feed, GAUSSIAN16 burst at 7.0 GHz into 50 ohms",
             ".include ../circuits/levels/se_pa.spice",
             ".include ../circuits/levels/se_rf.spice",
             "vdd vdd 0 {vdd}",
             "vcomb vcomb 0 {vdd}",
             "vpa vpa_src 0 {vrefl}",
             "vhalf half 0 {vrefl}",
             "* bond wire of VPA",
             f"rbond vpa_src vpa_wire {BOND_OHM}",
             f"lbond vpa_wire vpa {BOND_HENRY}",
             "rl rfout 0 50",
             f"xpa {' '.join(inputs())} drain vdd 0 se_pa",
             "xrf drain rfout vpa 0 se_rf",
             f"cw_drain drain 0 {DRAIN_WIRE}",
             "* combiner outputs as inverters on their own supply, low for each window; the PWL is their input"]
    for name, spans in windows(delta, start).items():
        points = ["0 0"]
        for begin, end in spans:
            points += [f"{begin - edge / 2:.1f}p 0", f"{begin + edge / 2:.1f}p {{vdd}}", f"{end - edge / 2:.1f}p {{vdd}}", f"{end + edge / 2:.1f}p 0"]
        lines += [f"vs_{name} s_{name} 0 pwl({' '.join(points)})",
                  f"xmp_{name} {name} s_{name} vcomb vcomb sg13_lv_pmos w=2.4u l=0.13u",
                  f"xmn_{name} {name} s_{name} 0 0 sg13_lv_nmos w=1.2u l=0.13u"]
    lines += [".option method=gear reltol=1e-4",
              ".save v(rfout) v(drain) v(vpa) v(vpa_src) v(half) v(vdd) i(vdd) i(vpa)",
              f".tran 0.5p {stop:.0f}p 0 2p",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt v(rfout) v(drain) v(vpa)",
              "* energy from each source, counting only the instants at which it delivers; what it absorbs is printed apart",
              "let p_out = v(rfout)*v(rfout)/50",
              "let p_vdd = -v(vdd)*i(vdd)",
              "let p_vpa = -v(vpa_src)*i(vpa)",
              "let p_vdd_in = (p_vdd + abs(p_vdd))/2",
              "let p_vdd_back = (abs(p_vdd) - p_vdd)/2",
              "let p_vpa_in = (p_vpa + abs(p_vpa))/2",
              "let p_vpa_back = (abs(p_vpa) - p_vpa)/2",
              "let e_out = 0", "let e_vdd = 0", "let e_vdd_back = 0", "let e_vpa = 0", "let e_vpa_back = 0",
              f"meas tran e_out integ p_out from={start - 500:.0f}p to={stop:.0f}p",
              f"meas tran e_vdd integ p_vdd_in from={start - 500:.0f}p to={stop:.0f}p",
              f"meas tran e_vdd_back integ p_vdd_back from={start - 500:.0f}p to={stop:.0f}p",
              f"meas tran e_vpa integ p_vpa_in from={start - 500:.0f}p to={stop:.0f}p",
              f"meas tran e_vpa_back integ p_vpa_back from={start - 500:.0f}p to={stop:.0f}p",
              "if e_out > 0 and e_vdd > 0 and e_vpa > 0",
              "let energy_pj = e_out*1e12",
              "let vdd_delivered_pj = e_vdd*1e12",
              "let vdd_absorbed_pj = e_vdd_back*1e12",
              "let vpa_delivered_pj = e_vpa*1e12",
              "let vpa_absorbed_pj = e_vpa_back*1e12",
              "print energy_pj vdd_delivered_pj vdd_absorbed_pj vpa_delivered_pj vpa_absorbed_pj",
              "end",
              "* drain and output during the burst",
              "let rf_max = 0", "let rf_min = 0", "let d_max = 0", "let d_min = 1",
              f"meas tran rf_max max v(rfout) from={start:.0f}p to={stop:.0f}p",
              f"meas tran rf_min min v(rfout) from={start:.0f}p to={stop:.0f}p",
              f"meas tran d_max max v(drain) from={start:.0f}p to={burst_end + 1000:.0f}p",
              f"meas tran d_min min v(drain) from={start:.0f}p to={burst_end + 1000:.0f}p",
              "if rf_max > 0 and rf_min < 0 and d_max > d_min",
              "let rfout_peak_v = max(rf_max, -rf_min)",
              "let drain_max_v = d_max",
              "let drain_min_v = d_min",
              "print rfout_peak_v drain_min_v drain_max_v",
              "end",
              "* bias node: dip below its starting level over the burst, ring well after it, and the coils' mean drop over cycles 6 to 9",
              "let b_start = 0", "let b_min = 0", "let b_top = 0", "let b_bottom = 1", "let d_mean = 0", "let b_mean = 0",
              f"meas tran b_start find v(vpa) at={start - 100:.0f}p",
              f"meas tran b_min min v(vpa) from={start:.0f}p to={ring_from:.0f}p",
              f"meas tran b_top max v(vpa) from={ring_from:.0f}p to={ring_to:.0f}p",
              f"meas tran b_bottom min v(vpa) from={ring_from:.0f}p to={ring_to:.0f}p",
              f"meas tran d_mean avg v(drain) from={cycles[6][0]:.1f}p to={cycles[9][1]:.1f}p",
              f"meas tran b_mean avg v(vpa) from={cycles[6][0]:.1f}p to={cycles[9][1]:.1f}p",
              "if b_start > 0 and b_min > 0 and b_top >= b_bottom and d_mean > 0",
              "let bias_droop_mv = (b_start - b_min)*1e3",
              "let bias_ring_mv = (b_top - b_bottom)*1e3",
              "let coil_drop_mv = (b_mean - d_mean)*1e3",
              "let bias_total_mv = bias_droop_mv + coil_drop_mv",
              "print bias_droop_mv bias_ring_mv coil_drop_mv bias_total_mv",
              "end",
              "* time the drain spends below VPA in each carrier cycle of the strong part (cycles 4 to 11)",
              "let level = v(drain) - v(half)",
              "let fell = 0", "let width_min = 1", "let width_max = 0", "let width_count = 0",
              "let i = 1",
              "while i < length(time)",
              f"if time[i] > {cycles[4][0]:.1f}e-12 and time[i] < {cycles[11][1] + 400:.1f}e-12",
              "if level[i-1] > 0 and level[i] <= 0",
              "let fell = time[i-1] + (time[i] - time[i-1])*level[i-1]/(level[i-1] - level[i])",
              "end",
              "if level[i-1] < 0 and level[i] >= 0 and fell > 0",
              "let crossing = time[i-1] + (time[i] - time[i-1])*level[i-1]/(level[i-1] - level[i])",
              "let width_min = min(width_min, crossing - fell)",
              "let width_max = max(width_max, crossing - fell)",
              "let width_count = width_count + 1",
              "let fell = 0",
              "end",
              "end",
              "let i = i + 1",
              "end",
              "if width_count >= 7",
              "let half_width_min_ps = width_min*1e12",
              "let half_width_max_ps = width_max*1e12",
              "let half_width_spread_ps = (width_max - width_min)*1e12",
              "print width_count half_width_min_ps half_width_max_ps half_width_spread_ps",
              "end",
              ".endc", ".end"]
    return lines


def driver_bench():
    """Each PA path from a real combiner into its real stacks, windows of 200 and 214 ps."""
    starts, widths, edge = (1000.0, 2700.0), (200.0, 214.0), 30.0
    stop = 4400
    # a Y combiner of bit 3 feeds two paths; one of bit 0 feeds a path and a dummy input
    combiners = {"y": ["xd_y_a wn_y gy vpwr 0 se_drive_y", "xd_y_b wn_y gy_b vpwr 0 se_drive_y"],
                 "y0": ["xd_y0 wn_y0 gy0 vpwr 0 se_drive_y", "xdd_y0 wn_y0 vpwr 0 se_drive_dummy"],
                 "x": ["xd_x wn_x gx vpwr 0 se_drive_x", "xdd_x wn_x vpwr 0 se_drive_dummy"]}
    lines = ["* sonedge PA driver paths from real combiners into real stacks, windows of 200 and 214 ps (three unit delays at 7.5 and 7.0 GHz)",
             "vdd vpwr 0 {vdd}",
             "* router steps at the unit supply of the 7.0 GHz code (ss_cold takes the ss_hot value), through real step shifters",
             ".param vstep={vdd > 1.3 ? 0.845 : (vdd < 1.17 ? 0.985 : 0.906)}",
             "varm arm 0 pwl(0 0 500p 0 550p {vdd})",
             "vbias bias 0 {vrefl}",
             "vmid mid 0 {vdd/2}",
             "* drains held at VPA through the network's drain resistance and shunt capacitance"]
    for path in combiners:
        lines += [f"rdrain_{path} bias drain_{path} {DRAIN_OHM}", f"cdrain_{path} drain_{path} 0 400f"]
    lines.append("* each window opens when one shifter's node falls and closes when another's step rises, as in the chain")
    for path in combiners:
        for index, (begin, width) in enumerate(zip(starts, widths)):
            leg = f"{path}{index}"
            lines += [f"vopen_{leg} open_{leg} 0 pwl(0 0 {begin - STEP_EDGE:.0f}p 0 {begin:.0f}p {{vstep}})",
                      f"vclose_{leg} close_{leg} 0 pwl(0 0 {begin + width - STEP_EDGE:.0f}p 0 {begin + width:.0f}p {{vstep}})",
                      f"xshift_open_{leg} open_{leg} 0 s_open_{leg} d_{leg} arm vpwr 0 se_shift",
                      f"xshift_close_{leg} close_{leg} 0 s_{leg} d_close_{leg} arm vpwr 0 se_shift",
                      f"xleg_{leg} w_{leg} d_{leg} s_{leg} vpwr 0 se_leg",
                      f"xamp_{leg} g_{leg} w_{leg} vpwr vpwr 0 se_amp"]
            # the leg's other three amplitude gates feed other combiners
            lines += [f"xamp_{leg}_{bit} g_{leg}_{bit} w_{leg} vpwr vpwr 0 se_amp" for bit in range(1, BITS)]
        lines += [f"xpts_{path} g_{path}0 g_{path}1 vpwr vpwr vpwr vpwr wn_{path} vpwr 0 se_pts", f"cw_wn_{path} wn_{path} 0 2f"]
        lines += combiners[path]
    lines.append("* stacks: a window opens the Y devices with the closing devices on, and closes them with the Y devices on")
    for gate, real in (("gy", STACKS[3] // 2), ("gy_b", STACKS[3] - STACKS[3] // 2), ("gy0", STACKS[0])):
        drain = "drain_y0" if gate == "gy0" else "drain_y"
        lines += [f"xs_{gate}_{index} {drain} {gate} vpwr 0 se_pa_n" for index in range(real)]
        lines += [f"xl_{gate}_{index} 0 {gate} 0 0 se_pa_n" for index in range(real, PATH_GATES)]
    lines += [f"xs_x{index} drain_x vpwr gx 0 se_pa_n" for index in range(PHASE_STACKS)]
    lines += ["* estimated wiring, as in se_pa", "cw_gy gy 0 5f", "cw_gy_b gy_b 0 5f", "cw_gy0 gy0 0 5f", "cw_gx gx 0 15f"]
    lines += [".option method=gear reltol=1e-4",
              ".save v(mid) v(wn_y) v(wn_y0) v(wn_x) v(gy) v(gy0) v(gx)",
              f".tran 0.2p {stop}p",
              ".control", "run",
              "let edge_low = v(mid)[0]*0.4",
              "let edge_high = v(mid)[0]*1.6"]
    gates = {"y": ("gy", "rise"), "y0": ("gy0", "rise"), "x": ("gx", "fall")}
    edges = {"edge_y_open": ("gy", "rise"), "edge_y_close": ("gy", "fall"), "edge_x_open": ("gx", "fall"), "edge_x_close": ("gx", "rise")}
    for index, width in enumerate(widths):
        span = f"from={starts[index] - 300:.0f}p to={starts[index] + 1500:.0f}p"
        suffix = "" if index == 0 else f"_{width:.0f}"
        for path, (gate, opening) in gates.items():
            closing = "fall" if opening == "rise" else "rise"
            tag = f"{path}{index}"
            lines += [f"let {name}_{tag} = 0" for name in ("in_open", "in_close", "open", "close")]
            lines += [f"meas tran in_open_{tag} when v(wn_{path})=v(mid) fall=1 {span}",
                      f"meas tran in_close_{tag} when v(wn_{path})=v(mid) rise=1 {span}",
                      f"meas tran open_{tag} when v({gate})=v(mid) {opening}=1 {span}",
                      f"meas tran close_{tag} when v({gate})=v(mid) {closing}=1 {span}"]
        check = " and ".join(f"close_{path}{index} > open_{path}{index} and open_{path}{index} > in_open_{path}{index}"
                             f" and in_close_{path}{index} > in_open_{path}{index}" for path in gates)
        lines += [f"if {check}"]
        lines += [f"let y_latency{suffix}_ps = (open_y{index} - in_open_y{index})*1e12",
                  f"let x_latency{suffix}_ps = (open_x{index} - in_open_x{index})*1e12",
                  f"let y_x_skew{suffix}_ps = y_latency{suffix}_ps - x_latency{suffix}_ps",
                  f"let y_bit0_latency{suffix}_ps = (open_y0{index} - in_open_y0{index})*1e12",
                  f"let y_bit_skew{suffix}_ps = y_bit0_latency{suffix}_ps - y_latency{suffix}_ps",
                  f"print y_latency{suffix}_ps x_latency{suffix}_ps y_x_skew{suffix}_ps y_bit0_latency{suffix}_ps y_bit_skew{suffix}_ps"]
        lines += [f"let window_y{suffix}_pct = 100*(close_y{index} - open_y{index})/(in_close_y{index} - in_open_y{index})",
                  f"let window_x{suffix}_pct = 100*(close_x{index} - open_x{index})/(in_close_x{index} - in_open_x{index})",
                  f"let combiner_window{suffix}_ps = (in_close_y{index} - in_open_y{index})*1e12",
                  f"print window_y{suffix}_pct window_x{suffix}_pct combiner_window{suffix}_ps",
                  "end"]
        lines.append(f"* 20 to 80 % edges at the gates, window {index}")
        for edge_name, (gate, direction) in edges.items():
            name = f"{edge_name}{suffix}"
            first, last = ("edge_low", "edge_high") if direction == "rise" else ("edge_high", "edge_low")
            lines += [f"let {name}_a = 0", f"let {name}_b = 0",
                      f"meas tran {name}_a when v({gate})=$&{first} {direction}=1 {span}",
                      f"meas tran {name}_b when v({gate})=$&{last} {direction}=1 {span}",
                      f"if {name}_b > {name}_a and {name}_a > 0",
                      f"let {name}_ps = ({name}_b - {name}_a)*1e12",
                      f"print {name}_ps",
                      "end"]
    lines += [".endc", ".end"]
    return lines


def generate(write):
    for lines, path in ((pa_level(), CIRCUITS / "levels" / "se_pa.spice"), (pa_bench(), ROOT / "benches" / "pa.sp"),
                        (driver_bench(), ROOT / "benches" / "driver.sp")):
        write(path, lines)
