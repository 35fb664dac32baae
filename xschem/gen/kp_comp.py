#!/usr/bin/env python3
"""Write xschem/kp_comp.sch as text: devices on a grid, nets by labels on pin points.

Usage: python3 xschem/gen/kp_comp.py OUTDIR  (make schematics writes xschem/)."""
import os
import sys

OUT = os.path.join(sys.argv[1], "kp_comp.sch")

# (name, kind, W, L, D, G, S, B, comment)  kind: n = nfet_01v8, p = pfet_01v8
# Nets: S1 first-stage output (not fired = low), S2 second-stage output (not fired = high),
# SET latch set, Q/QB latch, DL1/DL2 delay nodes, QDB = not delayed Q, PK park (1 = parked), ON = not PK.
DEV = [
    # ---- first stage: PMOS pair, NMOS mirror, VX-gated tail, park switches
    ("MT", "p", 2.0, 0.5, "NS", "PK", "VDD", "VDD", "tail cut while parked; L=0.5 for low leakage at ff 70 C"),
    ("M5", "p", 0.42, 1.4, "NT", "VX", "NS", "VDD", "tail gated by VX: on only as VX nears VREF (Eq. 2); W/L sets ss delay vs tt energy"),
    ("M1", "p", 6.0, 3.0, "S1", "VX", "NT", "NT", "pair: 18 um2 each for offset sigma < 2.5 mV; moderate inversion"),
    ("M2", "p", 6.0, 3.0, "D2", "VREF", "NT", "NT", "pair, matched to M1; body to source for headroom"),
    ("M3", "n", 0.6, 16.0, "D2", "D2", "VSS", "VSS", "mirror diode; 9.6 um2, strong inversion: low referred mismatch"),
    ("M4", "n", 0.6, 16.0, "S1", "D2", "VSS", "VSS", "mirror out; holds S1 low (leakage) with tail off"),
    ("MK1", "n", 0.42, 0.15, "S1", "PK", "VSS", "VSS", "park S1 at not-fired low; no current path"),
    ("MK1B", "n", 0.42, 0.15, "S1", "RLAT", "VSS", "VSS", "holds S1 low while RLAT: the AZ state is the pre-crossing one"),
    # ---- second stage: inverter on S1, crowbar capped by M8 (VBC), cut by ON
    ("M8", "p", 2.0, 0.5, "N8", "VBC", "VDD", "VDD", "crowbar limit: the crossing peak, >= 15x tail"),
    ("M6", "pl", 0.84, 0.35, "S2", "S1", "N8", "VDD", "gain stage pull-up, lvt: stays on at S1 trip, M8 limits"),
    ("M7", "nl", 2.0, 0.5, "S2", "S1", "N7", "VSS", "gain stage pull-down, lvt: trips just above S1 balance (speed)"),
    ("MC", "n", 1.0, 0.15, "N7", "ON", "VSS", "VSS", "cut: opens stage 2 while parked"),
    ("MK2", "p", 0.42, 0.15, "S2", "ON", "VDD", "VDD", "park S2 at not-fired high"),
    # ---- S2 -> SET (latch set is active high)
    ("M9P", "p", 0.42, 0.5, "SET", "S2", "VDD", "VDD", "set driver; L=0.5 trims its crowbar"),
    ("M9N", "n", 0.42, 0.5, "SET", "S2", "VSS", "VSS", "set driver"),
    # ---- NOR RS latch: QB = NOR(SET, FORCE, Q), Q = NOR(RLAT, QB)
    ("ML1", "p", 0.84, 0.35, "LA", "SET", "VDD", "VDD", "NOR3 pull-up, stacked; L=0.35 for ff 70 C leakage"),
    ("ML2", "p", 0.84, 0.35, "LB", "FORCE", "LA", "VDD", "NOR3 pull-up, stacked"),
    ("ML3", "p", 0.84, 0.35, "QB", "Q", "LB", "VDD", "NOR3 pull-up, stacked"),
    ("ML4", "n", 0.42, 0.35, "QB", "SET", "VSS", "VSS", "NOR3 pull-down"),
    ("ML5", "n", 0.42, 0.35, "QB", "FORCE", "VSS", "VSS", "NOR3 pull-down"),
    ("ML6", "n", 0.42, 0.35, "QB", "Q", "VSS", "VSS", "NOR3 pull-down"),
    ("ML7", "p", 0.84, 0.35, "LC", "RLAT", "VDD", "VDD", "NOR2 pull-up; L=0.35: off-leakage 25 nA/um at ff 70 C for L=0.15"),
    ("ML8", "p", 0.84, 0.35, "Q", "QB", "LC", "VDD", "NOR2 pull-up, stacked"),
    ("ML9", "n", 0.42, 0.35, "Q", "RLAT", "VSS", "VSS", "NOR2 pull-down"),
    ("ML10", "n", 0.42, 0.35, "Q", "QB", "VSS", "VSS", "NOR2 pull-down"),
    # ---- one-shot delay: two slow inverters on MOS caps, then a fast one: QDB = not Q delayed
    ("MD1P", "p", 0.42, 1.0, "DL1", "Q", "VDD", "VDD", "delay inv 1 (its fall sets the width)"),
    ("MD1N", "n", 0.42, 8.0, "DL1", "Q", "VSS", "VSS", "delay inv 1 pull-down: long L, slow fall"),
    ("MCD1", "n", 3.0, 3.0, "VSS", "DL1", "VSS", "VSS", "delay cap on DL1 (MOS gate)"),
    ("MD2P", "p", 0.42, 4.0, "DL2", "DL1", "VDD", "VDD", "delay inv 2 pull-up: long L, slow rise"),
    ("MD2N", "n", 0.42, 1.0, "DL2", "DL1", "VSS", "VSS", "delay inv 2"),
    ("MCD2", "n", 3.0, 3.0, "VSS", "DL2", "VSS", "VSS", "delay cap on DL2 (MOS gate)"),
    ("MD3P", "p", 0.42, 0.35, "QDB", "DL2", "VDD", "VDD", "squares the delayed edge; L=0.35: ff leakage"),
    ("MD3N", "n", 0.42, 0.35, "QDB", "DL2", "VSS", "VSS", "squares the delayed edge; L=0.35: ff leakage"),
    # ---- WRT = Q AND QDB
    ("MW1P", "p", 0.42, 0.35, "WB", "Q", "VDD", "VDD", "NAND(Q, QDB)"),
    ("MW2P", "p", 0.42, 0.35, "WB", "QDB", "VDD", "VDD", "NAND(Q, QDB)"),
    ("MW1N", "n", 0.42, 0.35, "WB", "Q", "WN", "VSS", "NAND(Q, QDB)"),
    ("MW2N", "n", 0.42, 0.35, "WN", "QDB", "VSS", "VSS", "NAND(Q, QDB)"),
    ("MW3P", "p", 1.0, 0.35, "WRT", "WB", "VDD", "VDD", "WRT driver: 12 write gates + wire; L=0.35 cuts ff leakage"),
    ("MW3N", "n", 0.5, 0.35, "WRT", "WB", "VSS", "VSS", "WRT driver"),
    # ---- PK = NAND(EN, QDB): park while EN = 0 or after firing; ON = not PK
    ("MP1P", "p", 0.42, 0.35, "PK", "EN", "VDD", "VDD", "NAND(EN, QDB)"),
    ("MP2P", "p", 0.42, 0.35, "PK", "QDB", "VDD", "VDD", "NAND(EN, QDB)"),
    ("MP1N", "n", 0.42, 0.35, "PK", "EN", "PN", "VSS", "NAND(EN, QDB)"),
    ("MP2N", "n", 0.42, 0.35, "PN", "QDB", "VSS", "VSS", "NAND(EN, QDB)"),
    ("MO1P", "p", 0.42, 0.35, "ON", "PK", "VDD", "VDD", "ON = not PK"),
    ("MO1N", "n", 0.42, 0.35, "ON", "PK", "VSS", "VSS", "ON = not PK"),
]

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VX"), ("ipin", "VREF"), ("ipin", "VBC"),
         ("ipin", "EN"), ("ipin", "RLAT"), ("ipin", "FORCE"), ("opin", "WRT")]

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
for k, t in enumerate([
    "kp_comp: power-self-adaptive pulse comparator (bench: VREF = VDD - 1.2 V, VBC = VDD - 1.2 V, each through 1 kOhm).",
    "Stage 1: PMOS pair VX/VREF, NMOS mirror, tail M5 gated by VX (on only as VX nears VREF). S1 not fired = low.",
    "Stage 2: inverter on S1, crowbar capped by M8 (VBC): the crossing peak. S2 not fired = high; M9 makes SET.",
    "NOR RS latch (RLAT clears, FORCE sets). WRT = Q and not delayed Q (one-shot, 20-60 ns).",
    "PK = not(EN and not delayed Q): parks S1 low, S2 high, cuts the tail and stage 2 (EN = 0, or after firing).",
    "RLAT = 1 also holds S1 low (MK1B): at AZ the pair sits as just before a crossing, whatever its offset sign.",
    "VREFDROP 1.2 V: the standard pfet pair needs |Vgs| ~1.0 V at ss 0 C; pfet_01v8_lvt matches 2.4x worse.",
]):
    lines.append(f"T {{{t}}} 0 {-520 + 40 * k} 0 0 0.35 0.35 {{}}")
for i, (kind, lab) in enumerate(PORTS):
    lines.append(f"C {{{kind}.sym}} {-400} {-200 + 40 * i} 0 0 {{name=p{i + 1} lab={lab}}}")

lab_n = 0
def lab(x, y, net, flip):
    global lab_n
    lab_n += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab_n} lab={net}}}")

COLS = 6
for k, (name, kind, w, l, d, g, s, b, why) in enumerate(DEV):
    x = (k % COLS) * 600
    y = (k // COLS) * 300
    sym = {"n": "nfet_01v8", "p": "pfet_01v8", "pl": "pfet_01v8_lvt", "nl": "nfet_01v8_lvt"}[kind]
    lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 "
                 f"model={sym} spiceprefix=X}}")
    if kind[0] == "n":
        dp, sp = (x + 20, y - 30), (x + 20, y + 30)
    else:
        sp, dp = (x + 20, y - 30), (x + 20, y + 30)
    lab(dp[0], dp[1], d, 1)
    lab(x - 20, y, g, 0)
    lab(sp[0], sp[1], s, 1)
    lab(x + 20, y, b, 1)
    lines.append(f"T {{{why}}} {x + 80} {y - 50} 0 0 0.2 0.2 {{}}")

lines.append("T {Drawn by xschem/gen/kp_comp.py (make schematics): edit the script, not this file.} -400 -1000 0 0 0.3 0.3 {}")
open(OUT, "w").write("\n".join(lines) + "\n")
print("wrote", OUT, len(DEV), "devices")
