#!/usr/bin/env python3
"""Write the kp_front and kp_sample xschem leaves as text (labels on pin points).

Usage: python3 xschem/gen/kp_front_sample.py OUTDIR  (make schematics writes xschem/)."""
import sys
HDR = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {  # pin offsets at rotation 0, no flip
 'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
 'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
 'mim':  {'c0': (0, -30), 'c1': (0, 30)},
 'var':  {'c0': (0, -30), 'c1': (0, 30), 'b': (-40, 20)},
}
class Sch:
    def __init__(s): s.lines = [HDR.rstrip('\n')]; s.nl = 0
    def lab(s, x, y, net, right):
        s.nl += 1
        s.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{s.nl} lab={net}}}")
    def dev(s, sym, kind, x, y, attrs, nets, note):
        s.lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            s.lab(x + dx, y + dy, net, dx > 0 or (dx == 0 and dy > 0))
        s.lines.append(f"T {{{note}}} {x + 70} {y - 20} 0 0 0.2 0.2 {{}}")
    def ports(s, order, kinds):
        for i, p in enumerate(order):
            sym = {'i': 'ipin', 'o': 'opin', 'b': 'iopin'}[kinds[p]]
            s.lines.append(f"C {{{sym}.sym}} -400 {-300 - 40 * (len(order) - i)} 0 0 {{name=p{i+1} lab={p}}}")
    def text(s, x, y, t): s.lines.append(f"T {{{t}}} {x} {y} 0 0 0.25 0.25 {{}}")
    def write(s, path):
        s.text(-400, -940, "Drawn by xschem/gen/kp_front_sample.py (make schematics): edit the script, not this file.")
        open(path, 'w').write('\n'.join(s.lines) + '\n')

def mos(model, W, L):
    return f"name=NAME L={L} W={W} nf=1 mult=1 model={model} spiceprefix=X"

def front(path):
    s = Sch()
    s.text(-400, -900, "kp_front: direct-injection input, reset, over-range clamp, C_MOS and C_S (Kaipix pixel)")
    s.text(-400, -860, "Clamp: M4/M5 form an inverter powered from VAB; while INT is above VAB - |Vtp| nothing flows and CG = 0.")
    s.text(-400, -830, "Below its trip CG rises and the follower M3 feeds INT from VDD; VAB = 1.15 V holds INT at 0.33-0.44 V over corners.")
    s.text(-400, -800, "C_INT = C_MOS + C_S (VX held at VREF): 720-785 fF at tt over 0.45-1.45 V, >= 694 fF at ff.")
    s.ports("VDD VSS DET VBDI VRST RST_N VAB INT VX".split(),
            dict(VDD='b', VSS='b', DET='b', VBDI='i', VRST='i', RST_N='i', VAB='i', INT='b', VX='b'))
    d = []
    d.append(('nfet_01v8', 'nfet', 0, 0, 'M1', mos('nfet_01v8', 2, 1),
              dict(D='INT', G='VBDI', S='DET', B='VSS'),
              "DI: weak inversion at 2-200 nA, so DET = VBDI - 0.40..0.55 V (0.10-0.20 V with VBDI 0.6 V) and INT keeps > 4 UT over DET down to 0.45 V; L = 1 for output resistance over the 1 V swing"))
    d.append(('pfet_01v8_lvt', 'pfet', 0, 300, 'M2', mos('pfet_01v8_lvt', 0.42, 0.35),
              dict(S='VRST', G='RST_N', D='INT', B='VDD'),
              "reset: lvt pfet, settles INT to any VRST from 0.95 to 1.44 V within 1 mV in a 2 us reset at every corner (standard pfet: 10-71 mV short at 0.95 V); off its gate is at VDD, above the source, so lvt leaks nothing"))
    d.append(('nfet_01v8_lvt', 'nfet', 0, 600, 'M3', mos('nfet_01v8_lvt', 0.42, 0.15),
              dict(D='VDD', G='CG', S='INT', B='VSS'),
              "clamp follower: sources the over-range current (to 2 uA and more) from VDD once CG rises; lvt, minimum, for little gate charge on CG; Vgs = -INT (off) above the trip"))
    d.append(('pfet_01v8', 'pfet', 0, 900, 'M4', mos('pfet_01v8', 0.84, 0.5),
              dict(S='VAB', G='INT', D='CG', B='VDD'),
              "trip inverter, pull-up from VAB: conducts only while INT < VAB - |Vtp| (about 0.6 V), so nothing flows in most of the swing; L = 0.5 keeps CG fast enough that the loop does not ring at 1.5x over-range (L = 1 and 4 ring); the first dip at 10x is 30-135 mV below the settled level"))
    d.append(('nfet_01v8', 'nfet', 0, 1200, 'M5', mos('nfet_01v8', 0.42, 0.5),
              dict(D='CG', G='INT', S='VSS', B='VSS'),
              "trip inverter, pull-down: 2:1 with M4 sets the trip; with VAB = 1.15 V INT settles at 0.33-0.44 V over corners (ss/ff Vt shifts cancel, sf/fs do not)"))
    d.append(('pfet_01v8_hvt', 'pfet', 600, 0, 'M6', mos('pfet_01v8_hvt', 5, 8),
              dict(S='VSS', G='INT', D='VSS', B='VSS'),
              "C_MOS part 1: pMOS as accumulation capacitor (gate INT, n-well and p+ at VSS), 40 um2, about 330 fF; its C(V) falls most at ff"))
    d.append(('cap_var_hvt', 'var', 600, 300, 'C1',
              "name=NAME model=cap_var_hvt W=4.2 L=4.2 VM=1 spiceprefix=X",
              dict(c0='INT', c1='VSS', b='VSS'),
              "C_MOS part 2: hvt accumulation varactor (c0 gate on INT, c1 n-well on VSS), 17.6 um2, about 145 fF; its C(V) falls most at ss, so the pair stays within 9-15 % over 0.45-1.45 V at all corners (R13)"))
    d.append(('cap_mim_m3_1', 'mim', 600, 600, 'C2',
              "name=NAME model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X",
              dict(c0='VX', c1='INT'),
              "C_S: c0 = capm top plate (the kit's Magic extracts *mimcap first) on VX, c1 = met3 bottom plate on INT; 12.2 x 12.2 um: 264 fF at cap low, 307 typ; C_MOS/C_S about 1.55 sets VX sampling noise <= 108 uV at 70 C"))
    for sym, kind, x, y, name, attrs, nets, note in d:
        s.dev(sym, kind, x, y, attrs.replace('NAME', name), nets, note)
    s.write(path)

def sample(path):
    s = Sch()
    s.text(-400, -900, "kp_sample: bottom-plate sampling (AD transmission gate RAMP-INT, AZ nfet VX-VREF)")
    s.text(-400, -860, "AZ opens first: VX keeps V_INT - VREF on C_S; then AD drives INT with the ramp, VX = VREF + g (V_RAMP - V_INT), g = 0.93-0.94.")
    s.ports("VDD VSS RAMP INT VX VREF AZ AD".split(),
            dict(VDD='b', VSS='b', RAMP='i', INT='b', VX='b', VREF='i', AZ='i', AD='i'))
    d = []
    d.append(('nfet_01v8_lvt', 'nfet', 0, 0, 'M1', mos('nfet_01v8_lvt', 1, 0.15),
              dict(D='RAMP', G='AD', S='INT', B='VSS'),
              "AD gate n half, lvt: at VDD 1.6 V a standard pair reaches 140 kOhm at 0.9 V (both halves weak); lvt keeps R_on <= 11 kOhm over 0.45-1.45 V, so I_det x R_on < 0.5 LSB"))
    d.append(('pfet_01v8_lvt', 'pfet', 0, 300, 'M2', mos('pfet_01v8_lvt', 2, 0.35),
              dict(S='RAMP', G='ADB', D='INT', B='VDD'),
              "AD gate p half, lvt (L min 0.35): carries 0.8-1.5 V; off during integration with Vsg = V_TOP - VDD <= -0.15 V"))
    d.append(('nfet_01v8', 'nfet', 0, 600, 'M3', mos('nfet_01v8', 0.42, 0.15),
              dict(D='ADB', G='AD', S='VSS', B='VSS'),
              "local inverter AD -> ADB, minimum"))
    d.append(('pfet_01v8', 'pfet', 0, 900, 'M4', mos('pfet_01v8', 0.42, 0.15),
              dict(S='VDD', G='AD', D='ADB', B='VDD'),
              "local inverter AD -> ADB, minimum"))
    d.append(('nfet_01v8_lvt', 'nfet', 600, 0, 'M5', mos('nfet_01v8_lvt', 0.42, 0.15),
              dict(D='VX', G='AZ', S='VREF', B='VSS'),
              "AZ: nfet only (no p+ on VX, which rises to VREF + 0.9 V); lvt, since a standard nfet with Vgs 0.75 V and VREF's body effect is off at ss 0 C; minimum: -0.64 mV injection at tt; its n+ drain leaks 75 fA at ff 70 C"))
    for sym, kind, x, y, name, attrs, nets, note in d:
        s.dev(sym, kind, x, y, attrs.replace('NAME', name), nets, note)
    s.write(path)

if __name__ == '__main__':
    front(sys.argv[1] + '/kp_front.sch'); sample(sys.argv[1] + '/kp_sample.sch')
