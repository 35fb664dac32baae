#!/usr/bin/env python3
"""Draws xschem/kp_colbit.sch (one column bit: Gray driver and current comparator) from the device
table below. Usage: python3 xschem/gen/kp_colbit.py OUTDIR  (make schematics writes xschem/).
Edit the table here, not the schematic; then export as usual (make netlists).
Each row is one instance, so every matched device gets its own mismatch draw."""
import os
import sys

OUT = os.path.join(sys.argv[1], 'kp_colbit.sch')

# name, model, W, L, D, G, S, B, reason for the size
DEV = [
    # --- Gray driver: clocked (tri-state) inverter, output stage on VDDB / VBL -----------------
    ('M1', 'pfet_01v8', 0.84, 0.15, 'GB', 'G', 'VDD', 'VDD', 'G inverter: GB drives both data devices of the output stack'),
    ('M2', 'nfet_01v8', 0.42, 0.15, 'GB', 'G', 'VSS', 'VSS', 'G inverter'),
    ('M3', 'pfet_01v8', 0.84, 0.15, 'ENB', 'ENW', 'VDD', 'VDD', 'ENW inverter: ENB gates the pull-up side'),
    ('M4', 'nfet_01v8', 0.42, 0.15, 'ENB', 'ENW', 'VSS', 'VSS', 'ENW inverter'),
    ('M5', 'pfet_01v8', 10.0, 0.15, 'NP', 'GB', 'VDDB', 'VDDB',
     'pull-up data device on VDDB; 2x the single-device width (stack of two): line settles in ~10 ns at ss'),
    ('M6', 'pfet_01v8', 10.0, 0.15, 'BUS', 'ENB', 'NP', 'VDDB',
     'pull-up enable device, next to BUS: off (ENB = VDD) it isolates the line from the data node'),
    ('M7', 'nfet_01v8', 5.0, 0.15, 'BUS', 'ENW', 'NN', 'VSS',
     'pull-down enable device, next to BUS; off it sees Vgs = -0.3 V (source near VBL)'),
    ('M8', 'nfet_01v8', 5.0, 0.15, 'NN', 'GB', 'VBL', 'VSS',
     'pull-down data device to VBL: ~0.3 kOhm with M7 at ss, in series with the 1 kOhm VBL source'),
    # --- current comparator, supplied from COLON: COLON = 0 leaves it no supply at all (R4) ----
    ('M9', 'pfet_01v8', 1.68, 4.0, 'T', 'VBP', 'COLON', 'VDD',
     'OTA tail I_T (~2 uA at tt) from VBP = VDD - 1.3 V: gm enough that GC follows a 1 in ~20 ns; long L, steady current'),
    ('M10', 'pfet_01v8', 2.0, 0.5, 'GC', 'BUS', 'T', 'T',
     'OTA input (BUS side), own well at T; regular Vt puts T ~0.9 V above BUS, so GC can rise to BUS + Vgs(M14)'),
    ('M11', 'pfet_01v8', 2.0, 0.5, 'ND', 'VCL', 'T', 'T',
     'OTA input (VCL side): BUS is held near VCL; VCL feeds a gate only (no current into VCL)'),
    ('M12', 'nfet_01v8', 2.0, 1.0, 'ND', 'ND', 'VSS', 'VSS',
     'VCL-side load, a diode carrying I_T/2: ND biases the reference M17 and the keep-alive M22'),
    ('M13', 'nfet_01v8_lvt', 0.42, 16.0, 'GC', 'GC', 'VSS', 'VSS',
     'BUS-side load, a diode (a mirror load rang): modest gain, low-impedance GC, the 1.5 pF bus is the one slow pole; lvt like M14; L = 16 sets GC ~ BUS + Vgs(M14) with headroom at sf for a COLON 30 mV low'),
    ('M14', 'nfet_01v8_lvt', 4.0, 0.5, 'D1', 'GC', 'BUS', 'VSS',
     'clamp device (common gate, gate regulated by the OTA): weak inversion up to the ~3 uA of a 1 at ff'),
    ('M22', 'nfet_01v8', 0.84, 2.0, 'BUS', 'ND', 'VSS', 'VSS',
     'keep-alive sink ~0.2 uA (~1/5 of M12): M14 never turns off, so a 1 moves GC ~0.1 V, not ~0.8 V; adds the same 0.2 uA to a 1 and a 0; sets the idle loop speed'),
    ('M15', 'pfet_01v8_lvt', 2.0, 1.0, 'D1', 'D1', 'COLON', 'VDD',
     'diode of the bus current (bit + keep-alive); lvt keeps D1 high enough for M14 at ss'),
    ('M16', 'pfet_01v8_lvt', 1.0, 1.0, 'X', 'D1', 'COLON', 'VDD', 'half copy of the bus current into X'),
    ('M17', 'nfet_01v8', 1.05, 1.5, 'X', 'ND', 'VSS', 'VSS',
     'reference sink at X (~1/4 of M12): OUT = 1 when the bit current exceeds Iref = 2 I(M17) - I(M22), ~0.3 uA at tt (0.15-0.7 uA over corners)'),
    ('M18', 'pfet_01v8', 0.84, 0.15, 'XB', 'X', 'COLON', 'VDD', 'output inverter 1 (on COLON: OUT = 0, no crowbar, while COLON = 0)'),
    ('M19', 'nfet_01v8', 0.42, 0.15, 'XB', 'X', 'VSS', 'VSS', 'output inverter 1'),
    ('M20', 'pfet_01v8', 0.84, 0.15, 'OUT', 'XB', 'COLON', 'VDD', 'output inverter 2: OUT = 1 for a stored 1'),
    ('M21', 'nfet_01v8', 0.42, 0.15, 'OUT', 'XB', 'VSS', 'VSS', 'output inverter 2'),
]
PORTS = [('iopin', 'VDD'), ('iopin', 'VDDB'), ('iopin', 'VSS'), ('iopin', 'VBL'), ('ipin', 'VCL'), ('ipin', 'VBP'),
         ('ipin', 'G'), ('ipin', 'ENW'), ('ipin', 'COLON'), ('iopin', 'BUS'), ('opin', 'OUT')]
HEAD = [
    'kp_colbit: one column bit, %d transistors. Drawn by xschem/gen/kp_colbit.py (make schematics): edit the script, not this file.' % len(DEV),
    'ENW = 1: clocked-inverter Gray driver (M1-M8), BUS = VDDB for G = 1, VBL for G = 0; ENW = 0: both stacks off, BUS free.',
    'COLON = 1: current comparator, supplied from COLON itself (a switched rail: drive it from a low-impedance buffer or header).',
    'A 5-transistor OTA with diode loads (M9-M13) compares BUS with VCL and drives the gate GC of the clamp M14: low gain, fast GC,',
    'so the 1.5 pF bus is the loop\'s one slow pole; BUS stays within ~0.1 V above VCL and moves < 50 mV when a 1 is read.',
    'Only a ~0.2 uA keep-alive (M22) stands beside the bit current in M14 and the diode M15; M16 copies half into X against M17,',
    'a fixed fraction of the OTA half-current (I_T from VBP = VDD - 1.3 V). OUT = 1 when I_bit > Iref = 2 I(M17) - I(M22): one small',
    'reference against the bit current, no difference of large currents. COLON = 0: no supply, no current (R4), OUT held low.',
]


def write(dev=DEV, out=OUT, head=HEAD):
    o = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for k, h in enumerate(head):
        o.append('T {%s} -400 %d 0 0 0.3 0.3 {}' % (h, -700 + 30 * k))
    n = [0]

    def lab(x, y, name, right=True):
        n[0] += 1
        o.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, n[0], name))

    for i, (nm, mod, w, l, d, g, s, b, why) in enumerate(dev):
        x = (i % 4) * 900
        y = (i // 4) * 300 + 100
        o.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1 model=%s spiceprefix=X}'
                 % (mod, x, y, nm, l, w, mod))
        if mod.startswith('n'):
            lab(x + 20, y - 30, d)
            lab(x + 20, y + 30, s)
        else:
            lab(x + 20, y - 30, s)
            lab(x + 20, y + 30, d)
        lab(x - 20, y, g, False)
        lab(x + 20, y, b)
        o.append('T {%s W=%g L=%g: %s} %d %d 0 0 0.18 0.18 {}' % (nm, w, l, why, x + 80, y + 40))
    for k, (t, p) in enumerate(PORTS):
        o.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (t, -400, -100 + 40 * k, k + 1, p))
    with open(out, 'w') as f:
        f.write('\n'.join(o) + '\n')


if __name__ == '__main__':
    write()
