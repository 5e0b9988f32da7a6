#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# keiva_bias_gen.py -- writes keiva_bias.sch from its device list
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

# ============================================================================
# Parameters
# ============================================================================
PARAMS = dict(
    K=4,            # PTAT core ratio
    RS_L=76,        # RS length (um), PTAT term
    RV_L=197,       # RV length (um), VSG/R term
    RB_L=180,       # RB length (um)
    RK_L=650,       # RK length (um)
    CMP_UNITS=2,    # comparator N units sharing RK
    CAS_SERIES=2,   # cascodes in series in the VBNC and VBPC stacks
    KC=8,           # VBNC stack, series units
    KCP=8,          # VBPC stack, series units
    RN=5,           # VDTN series ratio
    RP=5,           # VDTP series ratio
    RT_L=670,       # RT length (um)
    CT_SIDE=36,     # CT side (um)
    RW=0.5,         # rppd width (um)
    STL="6u",       # start-up limiter length
)

# A JSON argument overrides parameters for sweeps
if len(sys.argv) > 1:
    PARAMS.update(json.loads(sys.argv[1]))

P = PARAMS
OUTPUT = Path(__file__).resolve().parent / "keiva_bias.sch"

UNIT_N = dict(w="2u", l="2u")
UNIT_P = dict(w="4u", l="2u")
CAS_N = dict(w="2u", l="0.5u")
CAS_P = dict(w="4u", l="0.5u")
SWITCH = dict(w="0.5u", l="0.13u")

PORTS = "VDD VSS ENI ENIB IBOK VBN VBNC VBP VBPC VB VDTN VDTP VNQ VPQ".split()

# ============================================================================
# Device list helpers
# ============================================================================
groups = []
current = None


def group(title, notes=()):
    global current
    current = []
    groups.append((title, current, list(notes)))


def nmos(name, d, g, s, w, l, ng=1, b="VSS", note=None):
    current.append(("n", name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))


def pmos(name, d, g, s, w, l, ng=1, b="VDD", note=None):
    current.append(("p", name, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))


def res(name, a, m, l, note=None):
    current.append(("r", name, dict(P=a, M=m), dict(w=P["RW"], l=l), note))


def wire(name, a, value="5f"):
    current.append(("c", name, dict(p=a, m="VSS"), dict(value=value), "wire load estimate"))


def mim(name, a, b, w, l, note=None):
    current.append(("cm", name, dict(P=a, M=b), dict(w=w, l=l), note))


def pchain(prefix, count, gate, top, bottom, size):
    # series P devices, source side first
    nodes = [top] + [f"n{prefix[1:]}{i}" for i in range(1, count)] + [bottom]
    for i in range(count):
        pmos(f"{prefix.upper()}{i + 1}", nodes[i + 1], gate, nodes[i], **size)


def nchain(prefix, count, gate, top, bottom, size):
    # series N devices, drain side first
    nodes = [top] + [f"n{prefix[1:]}{i}" for i in range(1, count)] + [bottom]
    for i in range(count):
        nmos(f"{prefix.upper()}{i + 1}", nodes[i], gate, nodes[i + 1], **size)


def inverter(suffix, out, inp, wp="0.5u", wn="0.3u", lp="0.13u"):
    pmos(f"MPI{suffix}", out, inp, "VDD", w=wp, l=lp)
    nmos(f"MNI{suffix}", out, inp, "VSS", w=wn, l="0.13u")


# ============================================================================
# Circuit
# ============================================================================
K = P["K"]
NCAS = P["CAS_SERIES"]

CORE_N = dict(w="8u", l="2u")
CORE_NC = dict(w="8u", l="0.5u")
CORE_P = dict(w="2u", l="4u")
CORE_PC = dict(w="2u", l="0.5u")

group("PTAT core", ["Beta multiplier in weak inversion, I1 = n UT ln(K) / RS, about 1.3 uA at tt",
      "Low-voltage cascodes on VBNC and VBPC keep I1 independent of VDD"])
pmos("MPA", "npa", "vbp1", "VDD", **CORE_P)
pmos("MPAC", "vbn1", "VBPC", "npa", **CORE_PC)
nmos("MNAC", "vbn1", "VBNC", "nna", **CORE_NC)
nmos("MNA", "nna", "vbn1", "VSS", **CORE_N)
pmos("MPB", "npb", "vbp1", "VDD", **CORE_P)
pmos("MPBC", "vbp1", "VBPC", "npb", **CORE_PC)
nmos("MNBC", "vbp1", "VBNC", "nnb", w=f"{8 * K}u", l="0.5u", ng=K)
nmos("MNB", "nnb", "vbn1", "nrs", w=f"{8 * K}u", l="2u", ng=K, note=f"K = {K}")
res("RS", "nrs", "nrsw", P["RS_L"], note="about 40 kOhm")
nmos("MNSS", "nrsw", "ENI", "VSS", w="2u", l="0.13u", note="opens the path in power-down")

group("VSG/R branch", ["I2 = VSG(MV1) / RV falls with temperature and cancels the rise of I1",
      "MV1 runs at I1 from MNV. MV2 closes the loop and feeds I2 into VBN"])
res("RV", "VDD", "nrv", P["RV_L"], note="about 100 kOhm")
pmos("MV1", "nvg", "nrv", "VDD", w="20u", l="2u", ng=2)
nmos("MNV", "nvs", "vbn1", "VSS", **CORE_N)
nmos("MNVS", "nvg", "ENI", "nvs", **SWITCH)
pmos("MPVS", "nv2", "ENIB", "nrv", w="4u", l="0.13u", note="stacks with MV2 to cut leakage in power-down")
pmos("MV2", "VBN", "nvg", "nv2", w="20u", l="0.5u", ng=2)

group("Unit references", ["VBN carries I1 + I2 = IB. Both references are low-voltage cascoded,",
      "so every unit sees the same drain"])
pmos("MPL", "npl", "vbp1", "VDD", **CORE_P)
pmos("MPLC", "VBN", "VBPC", "npl", **CORE_PC)
nmos("MNLC", "VBN", "VBNC", "nl", **CAS_N)
nmos("MNL", "nl", "VBN", "VSS", **UNIT_N)
nmos("MNR", "nr", "VBN", "VSS", **UNIT_N)
nmos("MNRS", "nrc", "ENI", "nr", w="2u", l="0.13u")
nmos("MNRC", "VBP", "VBNC", "nrc", **CAS_N)
pmos("MPRC", "VBP", "VBPC", "npr", **CAS_P)
pmos("MPR", "npr", "VBP", "VDD", **UNIT_P)

group("Start-up", ["Feeds vbn1 while the comparator reads a low IB.",
      "VBPC is held low and VBNC high meanwhile, else VBP runs away before the cascode biases exist",
      "start is low in power-down, so its inverter has a 0.5 um PMOS (2 nA less at ff_hot)"])
pmos("MST1", "nst", "startb", "VDD", w="0.3u", l="0.13u")
pmos("MST2", "vbn1", "startb", "nst", w="0.3u", l=P["STL"], note="long, limits the kick")
pmos("MSTP1", "startb", "okb", "VDD", **SWITCH)
pmos("MSTP2", "startb", "ENI", "VDD", **SWITCH)
nmos("MSTN1", "startb", "okb", "nsn", **SWITCH)
nmos("MSTN2", "nsn", "ENI", "VSS", **SWITCH)
nmos("MSTBPC", "VBPC", "start", "VSS", w="0.3u", l="0.13u")
pmos("MSTBNC", "VBNC", "startb", "VDD", w="0.3u", l="0.13u")
inverter("S", "start", "startb", lp="0.5u")
wire("CW4", "startb", value="8f")

group("Current comparator", ["Two N units over RK against IB/4. The N side wins at low current, so ok stays low at zero bias",
      "ok has no keeper. Start-up fades as ok rises, which is negative feedback, and the trip",
      "point sits below IB, so ok crosses once per wake-up",
      "COK holds ok low while VDD ramps with ENI tied high"])
pchain("mpk", 4, "VBP", "VDD", "npkc", UNIT_P)
pmos("MPKC", "ok", "VBPC", "npkc", **CAS_P)
nmos("MNK", "ok", "VBN", "nkr", w=f"{2 * P['CMP_UNITS']}u", l="2u", ng=P["CMP_UNITS"])
res("RK", "nkr", "VSS", P["RK_L"])
nmos("MNOKD", "ok", "ENIB", "VSS", **SWITCH)
mim("COK", "ok", "VSS", 8, 8, note="about 100 fF")
inverter("1", "okb", "ok")

group("IBOK timer", ["RT charges CT while ok is high, and IBOK rises when tmr crosses the",
      "inverter threshold. tmr has no keeper, because a regenerative keeper there stopped",
      "ngspice at the IBOK edge. An RC delay varies less over the corners than a copy of IB would",
      "IBOK is low in power-down, so its inverter has a 0.5 um PMOS (4 nA less at ff_hot)"])
pmos("MPTS", "ntc", "okb", "VDD", w="0.3u", l="0.5u", note="long, cuts leakage in power-down")
res("RT", "ntc", "tmr", P["RT_L"], note="about 350 kOhm")
nmos("MNTR", "tmr", "okb", "VSS", **SWITCH)
mim("CT", "tmr", "VSS", P["CT_SIDE"], P["CT_SIDE"], note="about 2 pF")
inverter("2", "tmrb", "tmr")
inverter("3", "IBOK", "tmrb", wp="1u", wn="0.5u", lp="0.5u")
wire("CW5", "IBOK", value="20f")

group("VB replica of MP7", ["2 I1 in w=4u matches MP7 density (7.5 uA per 12u finger) at tt",
      "V(IN) = VB + VSG. VB = 2 I1 RB is PTAT and VSG is CTAT, as before"])
pmos("MPB1", "npb1", "vbp1", "VDD", **CORE_P)
pmos("MPB2", "npb1", "vbp1", "VDD", **CORE_P)
pmos("MPB1C", "vir", "VBPC", "npb1", **CORE_PC)
pmos("MPB2C", "vir", "VBPC", "npb1", **CORE_PC)
pmos("MPBR", "VB", "VB", "vir", w="4u", l="0.5u")
wire("CW1", "vir")
res("RB", "VB", "nrb", P["RB_L"], note="about 0.20 V at tt")
nmos("MNBS", "nrb", "ENI", "VSS", w="2u", l="0.13u")

group("VBNC low-voltage cascode bias", [f"{NCAS} cascodes and {P['KC']} units in series at IB/{NCAS} act as",
      f"one cascode over a unit of ratio 1/{P['KC'] // NCAS} at IB, so the unit drain sits near VDsat + 50 mV"])
pchain("mpc", NCAS, "VBP", "VDD", "VBNC", UNIT_P)
nchain("mncc", NCAS, "VBNC", "VBNC", "xn", CAS_N)
nchain("mncu", P["KC"], "VBNC", "xn", "VSS", UNIT_N)

group("VBPC low-voltage cascode bias", ["Same stack for PMOS",
      "At IB/2 with half the devices the stack settles four times faster than at IB/4"])
pchain("mpcu", P["KCP"], "VBPC", "VDD", "xp", UNIT_P)
pchain("mpcc", NCAS, "VBPC", "xp", "VBPC", CAS_P)
nchain("mnc", NCAS, "VBN", "VBPC", "ncs", UNIT_N)
nmos("MNCS", "ncs", "ENI", "VSS", **SWITCH)

group("VDTN set point", ["Top device at MN1 density (0.63 uA/um)",
      f"Series ratio r = {P['RN']} from the inversion level of MN1 (IC near 5).",
      "Strong inversion would give r = 3 and VDTN 40 mV low, weak inversion r = 54"])
pchain("mpd", 4, "VBP", "VDD", "gtn", UNIT_P)
nmos("MNDT", "gtn", "gtn", "VDTN", w="2u", l="2u")
wire("CW2", "gtn")
nchain("mndb", P["RN"], "gtn", "VDTN", "VSS", dict(w="2u", l="2u"))

group("VDTP set point", [f"Top device at MP1 density (0.31 uA/um), r = {P['RP']} as for VDTN"])
pchain("mpdb", P["RP"], "gtp", "VDD", "VDTP", dict(w="4u", l="1u"))
pmos("MPDT", "gtp", "gtp", "VDTP", w="4u", l="1u")
wire("CW3", "gtp")
nchain("mnd", 4, "VBN", "gtp", "nds", UNIT_N)
nmos("MNDS", "nds", "ENI", "VSS", **SWITCH)

group("VNQ replica of MN1", ["IB/2 in four MN1 fingers.",
      "While start is high, 2 IB and 16 more fingers at the same density are added"])
pchain("mpqn", 2, "VBP", "VDD", "npqn", UNIT_P)
pmos("MPQNC", "VNQ", "VBPC", "npqn", **CAS_P)
nmos("MNQ", "VNQ", "VNQ", "VSS", w="40u", l="2u", ng=4)
pmos("MPQNB", "npqb", "VBP", "VDD", w="8u", l="2u", ng=2)
pmos("MPQNBS", "VNQ", "startb", "npqb", w="1u", l="0.13u")
nmos("MNQBS", "VNQ", "start", "nnqb", w="2u", l="0.13u")
nmos("MNQB", "nnqb", "VNQ", "VSS", w="160u", l="2u", ng=16)

group("VPQ replica of MP1", ["IB/2 in eight MP1 fingers.",
      "While start is high, 2 IB and 32 more fingers at the same density are added"])
pmos("MPQ", "VPQ", "VPQ", "VDD", w="80u", l="1u", ng=8)
nmos("MNQPC", "VPQ", "VBNC", "nnqp", **CAS_N)
nchain("mnqp", 2, "VBN", "nnqp", "nqs", UNIT_N)
nmos("MNQS", "nqs", "ENI", "VSS", **SWITCH)
nmos("MNQPB", "nnpb", "VBN", "VSS", w="4u", l="2u", ng=2)
nmos("MNQPBS", "VPQ", "start", "nnpb", w="1u", l="0.13u")
pmos("MPQBS", "VPQ", "startb", "npqb2", w="2u", l="0.13u")
pmos("MPQB", "npqb2", "VPQ", "VDD", w="320u", l="1u", ng=32)

group("Power-down", ["VB is pulled to VSS, because on VDD it leaked 4 nA",
      "through RB into the off MNBS at ff_hot"])
for net in ["VBN", "VBNC", "VB", "VNQ", "VDTN", "gtn", "vbn1"]:
    nmos(f"MNPD_{net}", net, "ENIB", "VSS", **SWITCH)
for net in ["VBP", "VBPC", "VPQ", "VDTP", "gtp", "vbp1", "nvg"]:
    pmos(f"MPPD_{net}", net, "ENI", "VDD", **SWITCH)

# ============================================================================
# Schematic text
# ============================================================================
lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def label(x, y, net, right):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label_count} lab={net}}}")


lines.append("L 4 -420 -560 600 -560 {}")
lines.append("T {keiva_bias.sch   bias reference, generated by keiva_bias_gen.py} -420 -545 0 0 0.4 0.4 {}")
lines.append("L 4 -420 -500 600 -500 {}")
for i, net in enumerate(PORTS):
    lines.append(f"C {{iopin.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{i + 1} lab={net}}}")

for index, (title, items, notes) in enumerate(groups):
    x0 = index * 700
    lines.append(f"T {{{title}}} {x0 - 40} -120 0 0 0.4 0.4 {{}}")
    lines.append(f"L 4 {x0 - 40} -80 {x0 + 560} -80 {{}}")
    for k, note in enumerate(notes):
        lines.append(f"T {{{note}}} {x0 - 40} {-70 + 20 * k} 0 0 0.2 0.2 {{}}")
    x = x0 + 100
    y = 60 + 20 * len(notes)
    for kind, name, pins, size, note in items:
        if kind in "np":
            symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
            lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} l={size['l']} w={size['w']} "
                         f"ng={size['ng']} m=1 model={symbol} spiceprefix=X}}")
            dy = -30 if kind == "n" else 30
            label(x + 20, y + dy, pins["D"], True)
            label(x + 20, y - dy, pins["S"], True)
            label(x - 20, y, pins["G"], False)
            label(x + 20, y, pins["B"], True)
        elif kind == "r":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={size['w']}e-6 l={size['l']}e-6 "
                         f"model=rppd body=VSS spiceprefix=X b=0 m=1}}")
            label(x, y - 30, pins["P"], True)
            label(x, y + 30, pins["M"], True)
        elif kind == "cm":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                         f"w={size['w']}e-6 l={size['l']}e-6 m=1 spiceprefix=X}}")
            label(x, y - 30, pins["P"], True)
            label(x, y + 30, pins["M"], True)
        elif kind == "c":
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={size['value']} footprint=1206 "
                         f"device=\"ceramic capacitor\"}}")
            label(x, y - 30, pins["p"], True)
            label(x, y + 30, pins["m"], True)
        if note:
            lines.append(f"T {{{note}}} {x + 120} {y - 10} 0 0 0.2 0.2 {{}}")
        y += 120

OUTPUT.write_text("\n".join(lines) + "\n")
