#!/usr/bin/env python3
"""Frontend testbenches"""

import sys
from pathlib import Path

ROOT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1]
refs = " ".join(f"r{2*j}" for j in range(20))
outs = (" ".join(f"outp{k}" for k in range(1, 32)), " ".join(f"outn{k}" for k in range(1, 32)))
ladder_nodes = " ".join(f"r{j}" for j in range(1, 38))

def dut(bias_in="bias_out"):
    return [
        "* place the ladder and frontend",
        f"xladder r38 r0 {ladder_nodes} 0 ladder",
        f"xfront avdd 0 lp vinp vinn {refs} r19 bias_out {bias_in}",
        "+ " + outs[0],
        "+ " + outs[1] + " frontend",
    ]

COMMON = [
    ".include ../build/netlist/ladder.spice",
    ".include ../spice/frontend.spice",
    ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
    "",
    ".param vdd=1.8",
    ".param lowpower=0",
    "",
    "* feed the supplies and references",
    "vavdd avdd 0 {vdd}",
    "vlp lp 0 {lowpower*vdd}",
    "vtop top 0 1.3375",
    "vbot bot 0 0.8625",
    "rtop top r38 10",
    "rbot bot r0 10",
]

def frontend_dc():
    L = ["frontend DC thresholds and gain", ""] + COMMON + [
        "",
        "* sweep the differential input at 1.1 V common mode",
        "vdiff diff 0 0",
        "ep sp 0 value={1.1 + v(diff)/2}",
        "en sn 0 value={1.1 - v(diff)/2}",
        "rp sp vinp 50",
        "rn sn vinn 50",
        "",
    ] + dut() + ["", ".option num_threads=1", "", ".control", "save " + " ".join(
        f"outp{k} outn{k}" for k in range(1, 32)) + " r0 r38",
        "dc vdiff -0.45 0.45 4m",
        "let worst = 0",
        "let gmin = 100",
        ]
    for k in range(1, 32):
        L += [
            f"let o{k} = v(outp{k}) - v(outn{k})",
            f"meas dc x{k} when o{k}=0 cross=1",
            f"let g{k} = deriv(o{k})",
            f"meas dc gain{k} find g{k} when o{k}=0 cross=1",
            f"let e{k} = abs(x{k} - ({2*k-32}/38)*(v(r38)[0] - v(r0)[0]))/0.025",
            f"if e{k} > worst",
            f"  let worst = e{k}",
            "end",
            f"if gain{k} < gmin",
            f"  let gmin = gain{k}",
            "end",
        ]
    L += [
        "let threshold_error_lsb = worst",
        "let gain_min = gmin",
        "print threshold_error_lsb",
        "print gain_min",
        ".endc",
        "",
        ".end",
    ]
    return L

LOADS = ["", "* load the outputs with comparators, clock held low", "vdvdd dvdd 0 {vdd}"] + [
    f"xcmp{k} dvdd 0 0 outp{k} outn{k} t{k} tb{k} comparator" for k in range(1, 32)]


def frontend_ac():
    L = ["frontend small-signal bandwidth, gain and delay match", ""] + COMMON[:2] + [
        ".include ../spice/comparator.spice"] + COMMON[2:] + [
        "",
        "* drive the input at midscale",
        "vp sp 0 dc 1.1 ac 0.5",
        "vn sn 0 dc 1.1 ac -0.5",
        "rp sp vinp 50",
        "rn sn vinn 50",
        "",
    ] + dut() + LOADS + ["", ".option num_threads=1", "", ".control",
        "save outp15 outn15 outp16 outn16 outp17 outn17 lp avdd",
        "op",
        "let fdelay = 1e8/(1 + 3*v(lp)/v(avdd))",
        "set fdelay = \"$&fdelay\"",
        "ac dec 40 1e6 1e10",
    ]
    for k in (15, 16, 17):
        L += [
            f"let o{k} = v(outp{k}) - v(outn{k})",
            f"let m{k} = mag(o{k})",
            f"let p{k} = cph(o{k})",
            f"meas ac g{k} find m{k} at=1e6",
            f"meas ac ph{k} find p{k} at=$fdelay",
            f"let d{k} = -ph{k}/(2*pi*$fdelay)",
        ]
    L += [
        "let mn15 = m15/g15",
        "meas ac bw when mn15=0.70710678 fall=1",
        "let bandwidth_mhz = bw/1e6",
        "let delay_match_ps = 1e12*max(abs(d16 - d15), abs(d17 - d16))",
        "let gain = min(g15, g16)",
        "print bandwidth_mhz",
        "print delay_match_ps",
        "print gain",
        ".endc",
        "",
        ".end",
    ]
    return L


def bias_loop():
    L = ["replica bias loop gain and operating point", ""] + COMMON[:2] + [
        ".include ../spice/comparator.spice"] + COMMON[2:] + [
        "",
        "* hold the input at common mode",
        "vp sp 0 1.1",
        "vn sn 0 1.1",
        "rp sp vinp 50",
        "rn sn vinn 50",
        "",
        "* open the loop for AC only",
        "vinj bias_in bias_out dc 0 ac 1",
        "",
    ] + dut("bias_in") + LOADS + ["", ".option num_threads=1", "", ".control",
        "op",
        "let drop = v(avdd) - v(xfront.sense)",
        "let target = 2*v(avdd)/7",
        "let drop_error_pct = 100*abs(drop - target)/target",
        "let nfet_margin = v(bias_out) - v(xfront.xbias.cs) - abs(@m.xfront.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])",
        "let pfet_margin = v(avdd) - v(bias_out) - abs(@m.xfront.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])",
        "let ota_headroom_mv = 1000*min(nfet_margin, pfet_margin)",
        "print drop_error_pct",
        "print ota_headroom_mv",
        "let frontend_power_mw = -1000*v(avdd)*i(vavdd)",
        "print frontend_power_mw",
        "ac dec 40 1e3 1e9",
        "let loop = -v(bias_out)/v(bias_in)",
        "let loop_mag = mag(loop)",
        "let loop_phase = 180*cph(loop)/pi",
        "meas ac ugf when loop_mag=1 fall=1",
        "meas ac phase_ugf find loop_phase at=ugf",
        "let phase_margin_deg = 180 + phase_ugf",
        "let ugf_mhz = ugf/1e6",
        "print ugf_mhz",
        "print phase_margin_deg",
        ".endc",
        "",
        ".end",
    ]
    return L


def startup():
    ramp = "pwl(0 0 100n {%s})"
    L = ["bias start-up from a supply ramp", ""] + COMMON[:2] + [
        ".include ../spice/comparator.spice", COMMON[2], "",
        ".param vdd=1.8",
        ".param lowpower=0",
        "",
        "* ramp supplies, references and input from zero",
        "vavdd avdd 0 " + ramp % "vdd",
        "vdvdd dvdd 0 " + ramp % "vdd",
        "vlp lp 0 " + ramp % "lowpower*vdd",
        "vtop top 0 " + ramp % "1.3375",
        "vbot bot 0 " + ramp % "0.8625",
        "rtop top r38 10",
        "rbot bot r0 10",
        "vp sp 0 " + ramp % "1.1",
        "vn sn 0 " + ramp % "1.1",
        "rp sp vinp 50",
        "rn sn vinn 50",
        "",
    ] + dut() + ["", "* load the outputs with comparators, clock held low"] + [
        f"xcmp{k} dvdd 0 0 outp{k} outn{k} t{k} tb{k} comparator" for k in range(1, 32)] + [
        "", ".option num_threads=1", "", ".control",
        "save xfront.tail",
        "tran 2n 3u",
        "meas tran final avg v(xfront.tail) from=2.8u to=3u",
        "let error = abs(v(xfront.tail) - final)/final",
        "meas tran last when error=0.01 cross=last",
        "let settle_ns = (last - 90e-9)*1e9",
        "print settle_ns",
        ".endc",
        "",
        ".end",
    ]
    return L


for name, body in (("frontend_dc", frontend_dc), ("frontend_ac", frontend_ac),
                   ("bias_loop", bias_loop), ("startup", startup)):
    lines = body()
    lines.insert(1, "* Generated by scripts/write_frontend_benches.py, do not edit")
    open(ROOT / f"benches/{name}.sp", "w").write("\n".join(lines) + "\n")
    print(f"wrote benches/{name}.sp")
