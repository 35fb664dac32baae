v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DI: weak inversion at 2-200 nA, DET = VBDI - 0.40..0.55 V;
L = 1 for output resistance over the 1 V swing} -560 180 0 0 0.2 0.2 {}
T {reset, p half: standard Vt, carries VRST near V_TOP and 0.95 V. Off at
1.6 V its gate is only 0.16 V above VRST: an lvt device leaked 5 nA into INT
there at ff 70 C, this one 89 pA at 0.45 V, 3 pA at 1.37 V (off_leak). W 1.26
in two short fingers, L 0.15: 0.95 V within 4.4 uV at ss (front_reset)} -740 -460 0 0 0.2 0.2 {}
T {reset, n half: lvt, carries 0.5-0.95 V, which the p half
alone cannot reach in 2 us at ss and sf; off, its gate is
0.45 V or more below INT} -560 380 0 0 0.2 0.2 {}
T {local inverter RST_N to RST;
L 0.35: the device held off
leaks little at ff 70 C} -740 -40 0 0 0.2 0.2 {}
T {C_MOS: pfet_hvt in accumulation, 59 um2, 420-490 fF;
C(V) within 14 % over 0.45-1.45 V at every corner.
No varactor: its model's inner node made the
operating point singular.} -20 150 0 0 0.2 0.2 {}
T {clamp trip inverter, supplied from VAB: conducts only
while INT < VAB - |Vtp|; 2:1 with M5 sets the trip,
INT settles at 0.31-0.40 V over corners.
L = 1: its gain with MC sets the loop's crossover} 20 -390 0 0 0.2 0.2 {}
T {MC: CG made the clamp loop's dominant pole; with the
keep-alive over 60 deg at any clamped current, and small
so that CG slews up fast on an over-range step} 200 -40 0 0 0.2 0.2 {}
T {keep-alive: MB, a 16:1 copy of M5 (two fingers about one
INT drain), diode-connected, switched to VSS by MS while CG
is up. M3 then carries at least 16 times the inverter's own
current, so INT's pole (M3's gm over C_INT) keeps its ratio
to the crossover (the inverter's gm over MC) at any clamped
current, none included. Off, MB floats and adds little
capacitance to INT; its diffusions leak about 2.3 pA at ff 70 C} 240 60 0 0 0.2 0.2 {}
T {MS: off (CG at VSS) while INT is above the trip. L 2: longer
leaks less from INT through MB, shorter dips less on an
over-range step; the loop's margin hardly moves with it} 240 260 0 0 0.2 0.2 {}
T {clamp follower: lvt, minimum, little charge on CG;
Vgs = -INT (off) above the trip} 420 -260 0 0 0.2 0.2 {}
T {C_S: 12.2 x 12.2 um, 264-307 fF; top plate c0 on VX} 560 -110 0 0 0.2 0.2 {}
C {iopin.sym} -760 -480 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -760 160 0 1 {name=p3 lab=DET}
C {ipin.sym} -760 100 0 0 {name=p4 lab=VBDI}
C {ipin.sym} -760 -160 0 0 {name=p5 lab=VRST}
C {ipin.sym} -760 -100 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -760 -340 0 0 {name=p7 lab=VAB}
C {iopin.sym} 760 0 0 0 {name=p8 lab=INT}
C {iopin.sym} 760 -60 0 0 {name=p9 lab=VX}
N -760 -480 760 -480 {lab=VDD}
N -760 360 760 360 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 100 0 1 {name=l1 lab=VSS}
N -760 100 -420 100 {lab=VBDI}
N -760 160 -380 160 {lab=DET}
N -380 160 -380 130 {lab=DET}
N -380 70 -380 0 {lab=INT}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M2 L=0.15 W=1.26 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -100 0 1 {name=l2 lab=VDD}
N -760 -160 -180 -160 {lab=VRST}
N -180 -160 -180 -130 {lab=VRST}
N -760 -100 -220 -100 {lab=RST_N}
N -180 -70 -180 0 {lab=INT}
N -380 0 -180 0 {lab=INT}
N -180 0 -60 0 {lab=INT}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=M6 L=8 W=7.4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N -60 0 -60 100 {lab=INT}
N -60 100 -20 100 {lab=INT}
N 20 70 20 100 {lab=VSS}
N 20 100 20 130 {lab=VSS}
N 20 130 20 360 {lab=VSS}
N -60 0 140 0 {lab=INT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M4 L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=l5 lab=VSS}
N -760 -340 220 -340 {lab=VAB}
N 220 -340 220 -250 {lab=VAB}
N 140 0 140 -100 {lab=INT}
N 140 -100 180 -100 {lab=INT}
N 140 -100 140 -220 {lab=INT}
N 140 -220 180 -220 {lab=INT}
N 220 -190 220 -160 {lab=CG}
N 220 -160 220 -130 {lab=CG}
N 220 -160 280 -160 {lab=CG}
N 280 -160 340 -160 {lab=CG}
N 280 -160 280 -60 {lab=CG}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MC L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 -90 320 -30 {lab=VSS}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 290 -160 0 0 {name=l7 lab=CG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -160 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -160 0 1 {name=l6 lab=VSS}
N 380 -190 380 -480 {lab=VDD}
N 380 -130 380 0 {lab=INT}
N 140 0 380 0 {lab=INT}
N 380 0 520 0 {lab=INT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -30 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
N 520 0 760 0 {lab=INT}
N 520 -60 760 -60 {lab=VX}
C {sky130_fd_pr/nfet_01v8.sym} 620 180 0 0 {name=MB L=1 W=6.72 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 150 0 1 {name=l9 lab=INT}
C {lab_pin.sym} 600 180 0 0 {name=l10 lab=INT}
C {lab_pin.sym} 640 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 640 210 0 1 {name=l12 lab=KQ}
C {sky130_fd_pr/nfet_01v8.sym} 620 300 0 0 {name=MS L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l13 lab=KQ}
C {lab_pin.sym} 600 300 0 0 {name=l14 lab=CG}
C {lab_pin.sym} 640 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 640 330 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -640 230 0 0 {name=M7 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -660 230 0 0 {name=l18 lab=RST_N}
C {lab_pin.sym} -620 230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -620 260 0 1 {name=l20 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} -640 320 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 290 0 1 {name=l21 lab=RST}
C {lab_pin.sym} -660 320 0 0 {name=l22 lab=RST_N}
C {lab_pin.sym} -620 320 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -620 350 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 290 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -440 260 0 1 {name=l25 lab=INT}
C {lab_pin.sym} -480 290 0 0 {name=l26 lab=RST}
C {lab_pin.sym} -440 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -440 320 0 1 {name=l28 lab=VRST}
