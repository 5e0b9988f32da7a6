#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# keiva_wake_gen.py -- types out keiva_wake.sch from its device list
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

OUT = Path(__file__).resolve().parent / "keiva_wake.sch"
P = {}  # tunable sizes
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = v

def p(key, default):
    return P.get(key, default)

devices = []   # (kind, name, pins dict, attrs)
notes = []     # (group, text)
groups = []    # ordered group names
cur_group = [None]

def group(title):
    cur_group[0] = title
    groups.append(title)

def nmos(name, d, g, s, w, l, ng=1, note=None):
    devices.append(("n", name, dict(d=d, g=g, s=s, b="VSS"), dict(w=w, l=l, ng=ng), cur_group[0], note))

def pmos(name, d, g, s, w, l, ng=1, note=None):
    devices.append(("p", name, dict(d=d, g=g, s=s, b="VDD"), dict(w=w, l=l, ng=ng), cur_group[0], note))

def nmos2(name, d, g, s, w, note=None):
    nmos(f"{name}1", d, g, f"{name}_s", w, "0.13u", 1, note)
    nmos(f"{name}2", f"{name}_s", g, s, w, "0.13u")

def cmim(name, top, w, l, bottom="VSS", note=None):
    devices.append(("c", name, dict(p=top, m=bottom), dict(w=w, l=l), cur_group[0], note))

def rppd(name, a, b, l, note=None):
    devices.append(("r", name, dict(p=a, m=b), dict(w="0.5", l=l), cur_group[0], note))

def wire(name, net, value):
    devices.append(("w", name, dict(p=net, m="VSS"), dict(value=value), cur_group[0], "wire load estimate"))

# Inverter whose output is high in power-down: the pull-down is a stack of two
# short NMOS, so the off path holds l=0.13u devices only.
def inv_hi(name, a, y, wn="0.3u", wp="0.3u", lp="0.13u", ngn=1, ngp=1, note=None):
    nmos(f"{name}N1", y, a, f"{name}_s", wn, "0.13u", ngn, note)
    nmos(f"{name}N2", f"{name}_s", a, "VSS", wn, "0.13u", ngn)
    pmos(f"{name}P", y, a, "VDD", wp, lp, ngp)

# Inverter whose output is low in power-down: the pull-up is a longer PMOS,
# which leaks far less than l=0.13u at ff and 85 C.
def inv_lo(name, a, y, wn="0.3u", wp="0.3u", lp="0.35u", ngn=1, ngp=1, note=None):
    nmos(f"{name}N", y, a, "VSS", wn, "0.13u", ngn)
    pmos(f"{name}P", y, a, "VDD", wp, lp, ngp, note)

def nand(name, ins, y, wn="0.3u", wp="0.3u", lp="0.13u", double=False):
    node = y
    for i, a in enumerate(ins):
        nxt = "VSS" if i == len(ins) - 1 else f"{name}_s{i}"
        if double:
            nmos2(f"{name}N{i+1}", node, a, nxt, wn)
        else:
            nmos(f"{name}N{i+1}", node, a, nxt, wn, "0.13u")
        node = nxt
    for i, a in enumerate(ins):
        pmos(f"{name}P{i+1}", y, a, "VDD", wp, lp)

def nor(name, ins, y, wn="0.3u", wp="0.3u", lp="0.35u"):
    node = "VDD"
    for i, a in enumerate(ins):
        nxt = y if i == len(ins) - 1 else f"{name}_s{i}"
        pmos(f"{name}P{i+1}", nxt, a, node, wp, lp)
        node = nxt
    for i, a in enumerate(ins):
        nmos2(f"{name}N{i+1}", y, a, "VSS", wn)

# ---------------------------------------------------------------------------
group("Enable input and buffers")
inv_hi("XI1", "EN", "enable_b")
inv_lo("XI2", "enable_b", "enable", wn="0.3u", wp="0.5u", lp="1u")
inv_hi("XB1", "enable", "eni_d", wn="1.2u", wp="2u", ngn=1)
inv_lo("XB2", "eni_d", "ENI", wn=p("eniwn", "2.2u"), wp=p("eniwp", "12u"), lp="0.5u", ngn=1, ngp=2,
       note="l=0.5u pull-up: off in power-down, low leakage")
inv_lo("XB3", "enable_b", "enib_d", wn="0.3u", wp="0.8u")
inv_hi("XB4", "enib_d", "ENIB", wn=p("enibwn", "4u"), wp=p("enibwp", "5u"), ngn=4, ngp=1,
       note="stacked pull-down: off in power-down")
wire("CW1", "enable", "5f")
wire("CW2", "enable_b", "5f")

# ---------------------------------------------------------------------------
group("Supply detector")
pmos("MDC", "det_c", "det_c", "VDD", "2u", "1u", note="reference, 2 uA at 1.2 V")
rppd("RDC", "det_c", "det_cs", p("detr", "770"))
nmos2("MDCS", "det_cs", "enable", "VSS", "1u")
pmos("MDP", "det_p", "det_p", "VDD", "2u", "1u", note="replica of MP1 at full scale")
rppd("RDP", "det_p", "det_ps", p("detr", "770"))
nmos2("MDPS", "det_ps", "enable", "det_n", "1u")
nmos("MDN", "det_n", "det_n", "VSS", "1u", "2u", note="replica of MN1 at full scale")
pmos("MDX", "det_x", "det_c", "VDD", p("detwx", "0.6u"), "1u", note="sets the trip margin")
nmos("MDY", "det_x", "det_n", "VSS", "1u", "2u")
nmos("MDH", "det_x", "det_n", "det_h", p("hysw", "0.3u"), "2u", note="hysteresis, on once tripped")
nmos("MDK", "det_h", "det", "VSS", "0.3u", "0.13u")
nmos("MDR", "det_x", "enable_b", "VSS", "0.3u", "0.13u")
inv_hi("XD1", "det_x", "det")
wire("CW3", "det", "5f")
wire("CW9", "det_x", "5f")

# ---------------------------------------------------------------------------
group("Supply-settled hold")
cmim("CR", "VDD", p("crw", "25.8u"), p("crw", "25.8u"), bottom="ramp_d", note="1 pF from VDD")
nmos("MRC", "ramp_d", "enable_b", "VSS", "0.3u", "0.13u")
nmos("MRD", "ramp_d", "ramp_d", "VSS", "0.5u", "1u")
nmos("MRM", "ramp_q", "ramp_d", "ramp_s", p("rampw", "2u"), "1u", note="four times the ramp current")
nmos2("MRS", "ramp_s", "enable", "VSS", "0.3u")
pmos("MRP", "ramp_q", "det_c", "VDD", "0.15u", "1u", note="threshold, 1/13 of the reference")
pmos("MRU", "ramp_q", "enable", "VDD", "0.3u", "0.13u")
wire("CW10", "ramp_q", "5f")
inv_lo("XR3", "ramp_q", "ramp_1", note="three stages sharpen the slow compare edge")
inv_hi("XR5", "ramp_1", "ramp_2")
inv_lo("XR6", "ramp_2", "ramp")
nand("XR4", ["ramp", "rsts_i"], "hold_ok", wn="0.15u", double=True)

# ---------------------------------------------------------------------------
group("Timer current")
pmos("MTS", "tim_s", "enable_b", "VDD", "1u", "1u")
pmos("MTU", "tim_g", "VBP", "tim_s", "1u", "2u", note="quarter of the bias unit, 1.25 uA")
nmos("MTD", "tim_g", "tim_g", "VSS", "2u", "2u", ng=2, note="two 1u fingers, 0.63 uA each")
nmos("MTK", "tim_g", "enable_b", "VSS", "0.3u", "0.13u", note="empties the rise sample at power-down")
wire("CW4", "tim_g", "5f")

# ---------------------------------------------------------------------------
group("Supply-rise detector")
cmim("CX", "VDD", p("cxw", "12.9u"), p("cxw", "12.9u"), bottom="rise_x", note="0.25 pF from VDD")
nmos("MXS1", "rise_x", "rsts_i", "rise_s", "0.3u", "0.13u", note="samples tim_g during reset")
nmos("MXS2", "rise_s", "tim_c", "tim_g", "0.3u", "0.13u", note="and only while the timer is precharged")
nmos("MXN", "rise_q", "rise_x", "VSS", "2u", "2u", ng=2, note="two timer fingers")
pmos("MXP", "rise_q", "VBP", "VDD", p("risewp", "1.5u"), "2u", note="1.5 times their current")
nmos("MXD", "rise_q", "enable_b", "VSS", "0.3u", "0.13u", note="low in power-down: long NMOS leak most at ff and 85 C")
wire("CW11", "rise_q", "5f")
pmos("MDE1", "det_e", "rsts_i", "VDD", "0.3u", "1u", note="after release")
pmos("MDE2", "det_e", "tim_c", "VDD", "0.3u", "1u", note="or until the timer is precharged again")
pmos("MDB", "det_x", "rise_q", "det_e", p("detbw", "1u"), "1u", note="a rise pulls DET low, which repeats the reset")

# ---------------------------------------------------------------------------
group("Minimum timer")
nand("XR1", ["enable", "det", "hold_ok"], "run_b", wn="0.15u", double=True)
inv_lo("XR2", "run_b", "run", lp="1u")
pmos("MTP", "tim_c", "run", "VDD", "2u", "0.13u", note="precharges CT before a repeated reset lets DET rise")
nmos2("MTR", "tim_c", "run", "tim_m", "0.15u")
nmos("MTB", "tim_m", "tim_g", "VSS", "1u", "2u", note="one finger")
cmim("CT", "tim_c", p("ctw", "22.5u"), p("ctw", "22.5u"), note="0.76 pF: a repeated reset must last as long as the first")
inv_lo("XT1", "tim_c", "tdone", note="threshold near 0.55 V at every corner")
wire("CW7", "tdone", "5f")

# ---------------------------------------------------------------------------
group("Release of RSTF")
nand("XN1", ["enable", "IBOK", "det", "tdone"], "rel_0")
inv_lo("XN2", "rel_0", "rel", wn="0.3u", wp="0.5u")
inv_hi("XN3", "rel", "rel_b", wn="0.4u", wp="0.6u")
inv_hi("XO1", "rel", "RSTF", wn=p("rstwn", "2u"), wp=p("rstwp", "2.5u"), ngn=2, ngp=1,
       note="stacked pull-down: off in power-down")
inv_lo("XO2", "rel_b", "RSTFB", wn=p("rstbwn", "1.2u"), wp=p("rstbwp", "6.5u"), lp="0.5u", ngn=1, ngp=1,
       note="l=0.5u pull-up: off in power-down")
wire("CW5", "rel", "5f")

# ---------------------------------------------------------------------------
group("RSTS delay and RDY")
pmos("MSP", "sd_c", "rel", "VDD", "0.3u", "0.13u")
nmos2("MSR", "sd_c", "rel", "sd_a", "0.15u")
nmos("MSB", "sd_a", "tim_g", "VSS", "1u", "2u", note="one finger")
cmim("CS", "sd_c", p("csw", "8.2u"), p("csw", "8.2u"))
inv_lo("XS1", "sd_c", "sdone")
wire("CW8", "sdone", "5f")
nand("XS2", ["rel", "sdone"], "rsts_0")
inv_lo("XS3", "rsts_0", "ready", wn="0.3u", wp="0.5u")
inv_hi("XS4", "ready", "rsts_i", wn="0.4u", wp="0.6u")
inv_hi("XO3", "ready", "RSTS", wn=p("rstwn", "2u"), wp=p("rstwp", "2.5u"), ngn=2)
inv_lo("XO4", "rsts_i", "RSTSB", wn=p("rstbwn", "1.2u"), wp=p("rstbwp", "6.5u"), lp="0.5u")
inv_lo("XO5", "RSTS", "RDY", wn="0.5u", wp="0.5u", lp="1u",
       note="senses RSTS itself, so RDY follows its fall")
wire("CW6", "ready", "5f")

# ---------------------------------------------------------------------------
# Schematic writer
nets = {n for d in devices for n in d[2].values()}
folded = {}
for n in nets:
    folded.setdefault(n.lower(), set()).add(n)
clash = [v for v in folded.values() if len(v) > 1]
assert not clash, clash
PORTS = ["VDD", "VSS", "EN", "IBOK", "VBP", "ENI", "ENIB", "RSTF", "RSTFB", "RSTS", "RSTSB", "RDY"]
lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {---------------------------------------------------------------\n"
             "keiva_wake.sch\n"
             "Wake-up sequencer of the KEIVA follower, generated by keiva_wake_gen.py\n"
             "---------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}")
lines.append("T {Outputs that are high in power-down pull down through two stacked l=0.13u NMOS.\n"
             "Outputs that are low in power-down pull up through a PMOS of l=0.35u or longer.\n"
             "Both keep the leakage at ff and 85 C low.} -400 -480 0 0 0.25 0.25 {}")
pin = 0
def lab(x, y, net, flip=0):
    global pin
    pin += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{pin} lab={net}}}"

for i, port in enumerate(PORTS):
    pin += 1
    lines.append(f"C {{iopin.sym}} -300 {-500 + 20 * i} 0 0 {{name=p{pin} lab={port}}}")

col_w, row_h = 260, 140
gx = 0
for gi, title in enumerate(groups):
    items = [d for d in devices if d[4] == title]
    x0 = gi * 1200
    lines.append(f"T {{{title}}} {x0} -200 0 0 0.5 0.5 {{}}")
    for k, (kind, name, pins, attrs, _, note) in enumerate(items):
        x = x0 + (k % 4) * col_w
        y = (k // 4) * row_h
        if kind in "np":
            model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                         f"{{name={name} l={attrs['l']} w={attrs['w']} ng={attrs['ng']} m=1 model={model} spiceprefix=X}}")
            # PMOS symbol has S on top and D below, NMOS the reverse
            top, bottom = ("d", "s") if kind == "n" else ("s", "d")
            lines.append(lab(x + 20, y - 30, pins[top], 1))
            lines.append(lab(x - 20, y, pins["g"], 0))
            lines.append(lab(x + 20, y + 30, pins[bottom], 1))
            lines.append(lab(x + 20, y, pins["b"], 1))
        elif kind == "c":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                         f"{{name={name} model=cap_cmim w={attrs['w']} l={attrs['l']} m=1 spiceprefix=X}}")
            lines.append(lab(x, y - 30, pins["p"], 0))
            lines.append(lab(x, y + 30, pins["m"], 0))
        elif kind == "r":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
                         f"{{name={name} w={attrs['w']}e-6 l={attrs['l']}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}")
            lines.append(lab(x, y - 30, pins["p"], 0))
            lines.append(lab(x, y + 30, pins["m"], 0))
        elif kind == "w":
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 "
                         f"{{name={name} m=1 value={attrs['value']} footprint=1206 device=\"ceramic capacitor\"}}")
            lines.append(lab(x, y - 30, pins["p"], 0))
            lines.append(lab(x, y + 30, pins["m"], 0))
        if note:
            lines.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

open(OUT, "w").write("\n".join(lines) + "\n")
