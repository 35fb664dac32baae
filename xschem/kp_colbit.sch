v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kp_colbit: one column bit, 22 transistors. Drawn by xschem/gen/kp_colbit.py (make schematics): edit the script, not this file.} -400 -700 0 0 0.3 0.3 {}
T {ENW = 1: clocked-inverter Gray driver (M1-M8), BUS = VDDB for G = 1, VBL for G = 0; ENW = 0: both stacks off, BUS free.} -400 -670 0 0 0.3 0.3 {}
T {COLON = 1: current comparator, supplied from COLON itself (a switched rail: drive it from a low-impedance buffer or header).} -400 -640 0 0 0.3 0.3 {}
T {A 5-transistor OTA with diode loads (M9-M13) compares BUS with VCL and drives the gate GC of the clamp M14: low gain, fast GC,} -400 -610 0 0 0.3 0.3 {}
T {so the 1.5 pF bus is the loop's one slow pole; BUS stays within ~0.1 V above VCL and moves < 50 mV when a 1 is read.} -400 -580 0 0 0.3 0.3 {}
T {Only a ~0.2 uA keep-alive (M22) stands beside the bit current in M14 and the diode M15; M16 copies half into X against M17,} -400 -550 0 0 0.3 0.3 {}
T {a fixed fraction of the OTA half-current (I_T from VBP = VDD - 1.3 V). OUT = 1 when I_bit > Iref = 2 I(M17) - I(M22): one small} -400 -520 0 0 0.3 0.3 {}
T {reference against the bit current, no difference of large currents. COLON = 0: no supply, no current (R4), OUT held low.} -400 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=l2 lab=GB}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=G}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VDD}
T {M1 W=0.84 L=0.15: G inverter: GB drives both data devices of the output stack} 80 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l5 lab=GB}
C {lab_pin.sym} 920 130 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l7 lab=G}
C {lab_pin.sym} 920 100 0 1 {name=l8 lab=VSS}
T {M2 W=0.42 L=0.15: G inverter} 980 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1820 130 0 1 {name=l10 lab=ENB}
C {lab_pin.sym} 1780 100 0 0 {name=l11 lab=ENW}
C {lab_pin.sym} 1820 100 0 1 {name=l12 lab=VDD}
T {M3 W=0.84 L=0.15: ENW inverter: ENB gates the pull-up side} 1880 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 0 1 {name=l13 lab=ENB}
C {lab_pin.sym} 2720 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2680 100 0 0 {name=l15 lab=ENW}
C {lab_pin.sym} 2720 100 0 1 {name=l16 lab=VSS}
T {M4 W=0.42 L=0.15: ENW inverter} 2780 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=10.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=VDDB}
C {lab_pin.sym} 20 430 0 1 {name=l18 lab=NP}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=GB}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VDDB}
T {M5 W=10 L=0.15: pull-up data device on VDDB; 2x the single-device width (stack of two): line settles in ~10 ns at ss} 80 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M6 L=0.15 W=10.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l21 lab=NP}
C {lab_pin.sym} 920 430 0 1 {name=l22 lab=BUS}
C {lab_pin.sym} 880 400 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 920 400 0 1 {name=l24 lab=VDDB}
T {M6 W=10 L=0.15: pull-up enable device, next to BUS: off (ENB = VDD) it isolates the line from the data node} 980 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M7 L=0.15 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l25 lab=BUS}
C {lab_pin.sym} 1820 430 0 1 {name=l26 lab=NN}
C {lab_pin.sym} 1780 400 0 0 {name=l27 lab=ENW}
C {lab_pin.sym} 1820 400 0 1 {name=l28 lab=VSS}
T {M7 W=5 L=0.15: pull-down enable device, next to BUS; off it sees Vgs = -0.3 V (source near VBL)} 1880 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M8 L=0.15 W=5.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l29 lab=NN}
C {lab_pin.sym} 2720 430 0 1 {name=l30 lab=VBL}
C {lab_pin.sym} 2680 400 0 0 {name=l31 lab=GB}
C {lab_pin.sym} 2720 400 0 1 {name=l32 lab=VSS}
T {M8 W=5 L=0.15: pull-down data device to VBL: ~0.3 kOhm with M7 at ss, in series with the 1 kOhm VBL source} 2780 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M9 L=4.0 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=COLON}
C {lab_pin.sym} 20 730 0 1 {name=l34 lab=T}
C {lab_pin.sym} -20 700 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=VDD}
T {M9 W=1.68 L=4: OTA tail I_T (~2 uA at tt) from VBP = VDD - 1.3 V: gm enough that GC follows a 1 in ~20 ns; long L, steady current} 80 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M10 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l37 lab=T}
C {lab_pin.sym} 920 730 0 1 {name=l38 lab=GC}
C {lab_pin.sym} 880 700 0 0 {name=l39 lab=BUS}
C {lab_pin.sym} 920 700 0 1 {name=l40 lab=T}
T {M10 W=2 L=0.5: OTA input (BUS side), own well at T; regular Vt puts T ~0.9 V above BUS, so GC can rise to BUS + Vgs(M14)} 980 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M11 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l41 lab=T}
C {lab_pin.sym} 1820 730 0 1 {name=l42 lab=ND}
C {lab_pin.sym} 1780 700 0 0 {name=l43 lab=VCL}
C {lab_pin.sym} 1820 700 0 1 {name=l44 lab=T}
T {M11 W=2 L=0.5: OTA input (VCL side): BUS is held near VCL; VCL feeds a gate only (no current into VCL)} 1880 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=M12 L=1.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 670 0 1 {name=l45 lab=ND}
C {lab_pin.sym} 2720 730 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2680 700 0 0 {name=l47 lab=ND}
C {lab_pin.sym} 2720 700 0 1 {name=l48 lab=VSS}
T {M12 W=2 L=1: VCL-side load, a diode carrying I_T/2: ND biases the reference M17 and the keep-alive M22} 2780 740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M13 L=16.0 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=GC}
C {lab_pin.sym} 20 1030 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l51 lab=GC}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=VSS}
T {M13 W=0.42 L=16: BUS-side load, a diode (a mirror load rang): modest gain, low-impedance GC, the 1.5 pF bus is the one slow pole; lvt like M14; L = 16 sets GC ~ BUS + Vgs(M14) with headroom at sf for a COLON 30 mV low} 80 1040 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=M14 L=0.5 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 920 1030 0 1 {name=l54 lab=BUS}
C {lab_pin.sym} 880 1000 0 0 {name=l55 lab=GC}
C {lab_pin.sym} 920 1000 0 1 {name=l56 lab=VSS}
T {M14 W=4 L=0.5: clamp device (common gate, gate regulated by the OTA): weak inversion up to the ~3 uA of a 1 at ff} 980 1040 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M22 L=2.0 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l57 lab=BUS}
C {lab_pin.sym} 1820 1030 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l59 lab=ND}
C {lab_pin.sym} 1820 1000 0 1 {name=l60 lab=VSS}
T {M22 W=0.84 L=2: keep-alive sink ~0.2 uA (~1/5 of M12): M14 never turns off, so a 1 moves GC ~0.1 V, not ~0.8 V; adds the same 0.2 uA to a 1 and a 0; sets the idle loop speed} 1880 1040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1000 0 0 {name=M15 L=1.0 W=2.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l61 lab=COLON}
C {lab_pin.sym} 2720 1030 0 1 {name=l62 lab=D1}
C {lab_pin.sym} 2680 1000 0 0 {name=l63 lab=D1}
C {lab_pin.sym} 2720 1000 0 1 {name=l64 lab=VDD}
T {M15 W=2 L=1: diode of the bus current (bit + keep-alive); lvt keeps D1 high enough for M14 at ss} 2780 1040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M16 L=1.0 W=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=COLON}
C {lab_pin.sym} 20 1330 0 1 {name=l66 lab=X}
C {lab_pin.sym} -20 1300 0 0 {name=l67 lab=D1}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=VDD}
T {M16 W=1 L=1: half copy of the bus current into X} 80 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M17 L=1.5 W=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l69 lab=X}
C {lab_pin.sym} 920 1330 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=l71 lab=ND}
C {lab_pin.sym} 920 1300 0 1 {name=l72 lab=VSS}
T {M17 W=1.05 L=1.5: reference sink at X (~1/4 of M12): OUT = 1 when the bit current exceeds Iref = 2 I(M17) - I(M22), ~0.3 uA at tt (0.15-0.7 uA over corners)} 980 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l73 lab=COLON}
C {lab_pin.sym} 1820 1330 0 1 {name=l74 lab=XB}
C {lab_pin.sym} 1780 1300 0 0 {name=l75 lab=X}
C {lab_pin.sym} 1820 1300 0 1 {name=l76 lab=VDD}
T {M18 W=0.84 L=0.15: output inverter 1 (on COLON: OUT = 0, no crowbar, while COLON = 0)} 1880 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1300 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1270 0 1 {name=l77 lab=XB}
C {lab_pin.sym} 2720 1330 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2680 1300 0 0 {name=l79 lab=X}
C {lab_pin.sym} 2720 1300 0 1 {name=l80 lab=VSS}
T {M19 W=0.42 L=0.15: output inverter 1} 2780 1340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l81 lab=COLON}
C {lab_pin.sym} 20 1630 0 1 {name=l82 lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=l83 lab=XB}
C {lab_pin.sym} 20 1600 0 1 {name=l84 lab=VDD}
T {M20 W=0.84 L=0.15: output inverter 2: OUT = 1 for a stored 1} 80 1640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 920 1630 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 880 1600 0 0 {name=l87 lab=XB}
C {lab_pin.sym} 920 1600 0 1 {name=l88 lab=VSS}
T {M21 W=0.42 L=0.15: output inverter 2} 980 1640 0 0 0.18 0.18 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p2 lab=VDDB}
C {iopin.sym} -400 -20 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 20 0 0 {name=p4 lab=VBL}
C {ipin.sym} -400 60 0 0 {name=p5 lab=VCL}
C {ipin.sym} -400 100 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 140 0 0 {name=p7 lab=G}
C {ipin.sym} -400 180 0 0 {name=p8 lab=ENW}
C {ipin.sym} -400 220 0 0 {name=p9 lab=COLON}
C {iopin.sym} -400 260 0 0 {name=p10 lab=BUS}
C {opin.sym} -400 300 0 0 {name=p11 lab=OUT}
