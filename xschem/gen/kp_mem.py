"""Write kp_mem.sch, twelve 3T bits, as xschem text (labels on pin points).

Usage: python3 xschem/gen/kp_mem.py OUTDIR  (make schematics writes xschem/)."""
import os
import sys
WW, WL = 0.42, 0.5     # write device
SW, SL = 0.42, 6.0      # storage device
RW, RL = 0.42, 1.0    # read device
out = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
lab = [0]
def L(x, y, name, right=True):
    lab[0] += 1
    out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, lab[0], name))
def nfet(name, x, y, w, l, d, g, s, b='VSS'):
    out.append('C {sky130_fd_pr/nfet_01v8.sym} %d %d 0 0 {name=%s L=%s W=%s nf=1 mult=1 model=nfet_01v8 spiceprefix=X}' % (x, y, name, l, w))
    L(x + 20, y - 30, d); L(x - 20, y, g, False); L(x + 20, y + 30, s); L(x + 20, y, b)
out.append('T {kp_mem: twelve 3T dynamic bits, one Gray bus line each (BUS0 = LSB). Per bit: write device BUS->SN (gate WRT),}'
           ' -200 -360 0 0 0.3 0.3 {}')
out.append('T {read device BUS->RN (gate RD), storage device RN->VSS (gate SN). The read device sits on the bus side so that SN}'
           ' -200 -330 0 0 0.3 0.3 {}')
out.append('T {sees only its channel at VSS, not the bus swings of the conversion (no Gray kick into SN during the hold).}'
           ' -200 -300 0 0 0.3 0.3 {}')
out.append('T {Write W=%g L=%g: long channel (R7); off it sees Vgs <= -0.3 V (bus low VBL = 0.3 V, WRT low 0 V): ~10 fA at\n'
           'ff 70 C, below the SN diffusion leakage (~60 fA); L = 0.5 still writes a 1 to VDD - Vt in a 20 ns WRT at ss.} -200 -260 0 0 0.25 0.25 {}' % (WW, WL))
out.append('T {Storage W=%g L=%g: its gate is C_SN (2.5 um2, ~20 fF in inversion; R7 asks >= 10 fF), twice R7 for retention;\n'
           'W/L = 0.07 keeps the 1 read current near 2 uA at tt (0.8 uA at ss) at a 0.3 V bus: column energy and bus swing.} -200 -200 0 0 0.25 0.25 {}' % (SW, SL))
out.append('T {Read W=%g L=%g: series switch, L = 1 adds little to the storage resistance and keeps RD kick on RN small.} -200 -140 0 0 0.25 0.25 {}' % (RW, RL))
n = 0
for i in range(12):
    x = (i % 6) * 600
    y = (i // 6) * 400 + 100
    nfet('M%d' % (n + 1), x, y, WW, WL, 'BUS%d' % i, 'WRT', 'SN%d' % i); n += 1
    nfet('M%d' % (n + 1), x + 200, y, RW, RL, 'BUS%d' % i, 'RD', 'RN%d' % i); n += 1
    nfet('M%d' % (n + 1), x + 200, y + 200, SW, SL, 'RN%d' % i, 'SN%d' % i, 'VSS'); n += 1
ports = [('iopin', 'VSS'), ('ipin', 'WRT'), ('ipin', 'RD')] + [('iopin', 'BUS%d' % i) for i in range(12)]
for k, (t, p) in enumerate(ports):
    out.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (t, -400, -100 + 40 * k, k + 1, p))
out.append('T {Drawn by xschem/gen/kp_mem.py (make schematics): edit the script, not this file.} -200 -400 0 0 0.3 0.3 {}')
open(os.path.join(sys.argv[1], 'kp_mem.sch'), 'w').write('\n'.join(out) + '\n')
