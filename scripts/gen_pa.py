#!/usr/bin/env python3
"""Writes the PA level and the PA and driver benches; scripts/gen_circuits.py calls generate()."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
UNITS = 32
BITS = 4


def pa_level():
    inputs = " ".join([f"x{phase}" for phase in range(6)] + [f"y{phase}_{bit}" for phase in range(6) for bit in range(BITS)])
    lines = ["* sonedge PA: drivers, 90 weight-1 stacks and park; every input is a combiner's complement output",
             f".subckt se_pa {inputs} park drain vpwr vss",
             "xpark park drain vss se_pa_park"]
    for phase in range(6):
        alpha = phase % 2 == 0
        closer = (phase + 1) % 6
        lines.append(f"* phase {phase}, {'pull-down' if alpha else 'pull-up'}, closed by X{closer}")
        for bit in range(BITS):
            lines.append(f"xdy{phase}_{bit} y{phase}_{bit} gy{phase}_{bit} vpwr vss {'se_drive_y_alpha' if alpha else 'se_drive_y_beta'}")
        for bit in range(BITS):
            for index in range(2 ** bit):
                if alpha:
                    lines.append(f"xs{phase}_{bit}_{index} drain gy{phase}_{bit} gx{closer} vss se_pa_n")
                else:
                    lines.append(f"xs{phase}_{bit}_{index} drain gy{phase}_{bit} gx{closer} vpwr se_pa_p")
        lines.append("* dummy stacks, so every Y driver sees eight stack gates")
        for bit in range(BITS - 1):
            for index in range(8 - 2 ** bit):
                if alpha:
                    lines.append(f"xl{phase}_{bit}_{index} vss gy{phase}_{bit} vss vss se_pa_n")
                else:
                    lines.append(f"xl{phase}_{bit}_{index} vpwr gy{phase}_{bit} vpwr vpwr se_pa_p")
    lines.append("* closing drivers; X of each phase closes the stacks of the phase before")
    for phase in range(6):
        lines.append(f"xdx{phase} x{phase} gx{phase} vpwr vss {'se_drive_x_alpha' if phase % 2 else 'se_drive_x_beta'}")
    lines.append(".ends se_pa")
    return lines



def pa_bench():
    """PA and network on their own, fed with the windows of a 7.0 GHz Gaussian pulse."""
    delta, start, edge = 71.43, 2500.0, 30.0
    table = [1, 1, 1, 2, 2, 3, 4, 5, 7, 8, 10, 11, 13, 14, 15, 15, 15, 15, 14, 13, 11, 10, 8, 7, 5, 4, 3, 2, 2, 1, 1, 1]
    stop, settle = 8500, 6985
    lines = ["* sonedge PA drivers, stacks and matching network, Gaussian pulse at 7.0 GHz into 50 ohms",
             ".include ../circuits/levels/se_pa.spice",
             ".include ../circuits/levels/se_rf.spice",
             "vdd vdd 0 {vdd}",
             "vcomb vcomb 0 {vdd}",
             "rl rfout 0 50",
             "xpa " + " ".join([f"x{phase}" for phase in range(6)] + [f"y{phase}_{bit}" for phase in range(6) for bit in range(BITS)])
             + " park drain vdd 0 se_pa",
             "xrf drain rfout 0 se_rf",
             "* park released 2 ns before the first window and set 2 ns after the last",
             f"vpark park 0 pwl(0 {{vdd}} 485p {{vdd}} 515p 0 {settle}p 0 {settle + 30}p {{vdd}})",
             "* combiner outputs as inverters on their own supply, low for each window; the PWL is their input"]
    for phase in range(6):
        for bit in (None, 0, 1, 2, 3):
            units = [unit for unit in range(UNITS) if unit % 6 == phase and (bit is None or (table[unit] >> bit) & 1)]
            if phase == 2 and bit is None:
                units.append(32)
            name = f"x{phase}" if bit is None else f"y{phase}_{bit}"
            points = ["0 0"]
            for unit in units:
                begin, end = start + unit * delta, start + (unit + 3) * delta
                points += [f"{begin - edge / 2:.1f}p 0", f"{begin + edge / 2:.1f}p {{vdd}}", f"{end - edge / 2:.1f}p {{vdd}}", f"{end + edge / 2:.1f}p 0"]
            lines += [f"vs_{name} s_{name} 0 pwl({' '.join(points)})",
                      f"xmp_{name} {name} s_{name} vcomb vcomb sg13_lv_pmos w=1.0u l=0.13u",
                      f"xmn_{name} {name} s_{name} 0 0 sg13_lv_nmos w=0.5u l=0.13u"]
    gates = " ".join(f"v(xpa.gy{phase}_3) v(xpa.gx{phase})" for phase in range(6))
    lines += [".option method=gear reltol=1e-4",
              f".save v(rfout) v(drain) v(vdd) i(vdd) {gates}",
              f".tran 0.5p {stop}p 0 2p",
              ".control", "run",
              "* drawn_pj is the drivers', stacks' and park's energy from VDD; the combiner stand-ins sit on vcomb",
              "* a source that absorbs counts as zero",
              "let p_out = v(rfout)*v(rfout)/50",
              "let p_vdd = -v(vdd)*i(vdd)",
              "let p_drawn = (p_vdd + abs(p_vdd))/2",
              f"meas tran e_out integ p_out from=515p to={stop}p",
              f"meas tran e_drawn integ p_drawn from=515p to={stop}p",
              f"meas tran rf_max max v(rfout) from=515p to={stop}p",
              f"meas tran rf_min min v(rfout) from=515p to={stop}p",
              f"meas tran drain_max max v(drain) from=515p to={settle}p",
              f"meas tran drain_min min v(drain) from=515p to={settle}p",
              f"meas tran drain_mean avg v(drain) from={start + 10 * delta:.0f}p to={start + 22 * delta:.0f}p",
              "let energy_pj = e_out*1e12",
              "let drawn_pj = e_drawn*1e12",
              "let rfout_peak_v = max(rf_max, -rf_min)",
              "let drain_mean_v = drain_mean",
              "print energy_pj drawn_pj rfout_peak_v drain_mean_v",
              "* overlap of a pull-down and a pull-up of neighbouring phases, both gates 0.4 V past threshold",
              "linearize v(vdd) " + gates,
              "let vsup = v(vdd)[0]",
              "let both = 0*time"]
    for phase in range(0, 6, 2):
        up = phase + 1
        lines.append(f"let both = both + (v(xpa.gy{phase}_3) gt 0.4)*(v(xpa.gx{up}) gt 0.4)"
                     f"*(v(xpa.gy{up}_3) lt vsup-0.4)*(v(xpa.gx{(up + 1) % 6}) lt vsup-0.4)")
    lines += ["let overlap_ps = mean(both gt 0)*(time[length(time)-1] - time[0])*1e12",
              "print overlap_ps",
              ".endc", ".end"]
    return lines



def driver_bench():
    """One path of each kind from a three-unit window into its real stacks, drain held at mid-supply."""
    start, width, edge = 1000.0, 200.0, 30.0
    paths = {"alpha_y": ("se_drive_y_alpha", "rise"), "beta_y": ("se_drive_y_beta", "fall"),
             "alpha_x": ("se_drive_x_beta", "rise"), "beta_x": ("se_drive_x_alpha", "fall")}
    lines = ["* sonedge PA driver paths, a 200 ps window (three unit delays at 7.5 GHz) into real stacks",
             "vdd vdd 0 {vdd}",
             "vcomb vcomb 0 {vdd}",
             "vdrain drain 0 {vdd/2}",
             "vmid mid 0 {vdd/2}",
             "* combiner output as an inverter, low for the window",
             f"vs s 0 pwl(0 0 {start - edge / 2:.0f}p 0 {start + edge / 2:.0f}p {{vdd}} {start + width - edge / 2:.0f}p {{vdd}} {start + width + edge / 2:.0f}p 0)",
             "xmp win s vcomb vcomb sg13_lv_pmos w=4u l=0.13u",
             "xmn win s 0 0 sg13_lv_nmos w=2u l=0.13u"]
    for name, (cell, _) in paths.items():
        lines.append(f"xd_{name} win g_{name} vdd 0 {cell}")
    lines += [f"xl_alpha_y{index} drain g_alpha_y vdd 0 se_pa_n" for index in range(8)]
    lines += [f"xl_beta_y{index} drain g_beta_y 0 vdd se_pa_p" for index in range(8)]
    lines += [f"xl_alpha_x{index} drain 0 g_alpha_x vdd se_pa_p" for index in range(15)]
    lines += [f"xl_beta_x{index} drain vdd g_beta_x 0 se_pa_n" for index in range(15)]
    lines += [".option method=gear reltol=1e-4",
              ".save v(win) v(mid) " + " ".join(f"v(g_{name})" for name in paths),
              ".tran 0.2p 1700p",
              ".control", "run",
              "meas tran in_start when v(win)=v(mid) fall=1",
              "meas tran in_end when v(win)=v(mid) rise=1"]
    for name, (_, edge_dir) in paths.items():
        back = "fall" if edge_dir == "rise" else "rise"
        lines += [f"meas tran {name}_s when v(g_{name})=v(mid) {edge_dir}=1",
                  f"meas tran {name}_e when v(g_{name})=v(mid) {back}=1",
                  f"let latency_{name}_ps = ({name}_s - in_start)*1e12",
                  f"let window_{name}_ps = ({name}_e - {name}_s)*1e12",
                  f"print latency_{name}_ps window_{name}_ps"]
    lines += ["* 20 to 80 % edges at the gates",
              "let edge_low = v(mid)[0]*0.4",
              "let edge_high = v(mid)[0]*1.6"]
    for name, (_, edge_dir) in paths.items():
        first, last = ("edge_low", "edge_high") if edge_dir == "rise" else ("edge_high", "edge_low")
        lines += [f"meas tran {name}_a when v(g_{name})=$&{first} {edge_dir}=1",
                  f"meas tran {name}_b when v(g_{name})=$&{last} {edge_dir}=1",
                  f"let edge_{name}_ps = ({name}_b - {name}_a)*1e12"]
    lines += ["print " + " ".join(f"edge_{name}_ps" for name in paths)]
    lines += ["let gap_after_pullup_ps = latency_alpha_y_ps - latency_alpha_x_ps",
              "let gap_after_pulldown_ps = latency_beta_y_ps - latency_beta_x_ps",
              "let duty_skew_ps = latency_beta_x_ps + latency_beta_y_ps - latency_alpha_x_ps - latency_alpha_y_ps",
              "print gap_after_pullup_ps gap_after_pulldown_ps duty_skew_ps",
              ".endc", ".end"]
    return lines



def generate(write):
    for lines, path in ((pa_level(), CIRCUITS / "levels" / "se_pa.spice"), (pa_bench(), ROOT / "benches" / "pa.sp"),
                        (driver_bench(), ROOT / "benches" / "driver.sp")):
        write(path, lines)
