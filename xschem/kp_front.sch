v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kp_front: direct-injection input, reset, over-range clamp, C_MOS and C_S (Kaipix pixel)} -400 -900 0 0 0.25 0.25 {}
T {Clamp: M4/M5 form an inverter powered from VAB; while INT is above VAB - |Vtp| nothing flows and CG = 0.} -400 -860 0 0 0.25 0.25 {}
T {Below its trip CG rises and the follower M3 feeds INT from VDD; VAB = 1.15 V holds INT at 0.33-0.44 V over corners.} -400 -830 0 0 0.25 0.25 {}
T {C_INT = C_MOS + C_S (VX held at VREF): 720-785 fF at tt over 0.45-1.45 V, >= 694 fF at ff.} -400 -800 0 0 0.25 0.25 {}
C {iopin.sym} -400 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -580 0 0 {name=p3 lab=DET}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=VBDI}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=VRST}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=VAB}
C {iopin.sym} -400 -380 0 0 {name=p8 lab=INT}
C {iopin.sym} -400 -340 0 0 {name=p9 lab=VX}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBDI}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DET}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {DI: weak inversion at 2-200 nA, so DET = VBDI - 0.40..0.55 V (0.10-0.20 V with VBDI 0.6 V) and INT keeps > 4 UT over DET down to 0.45 V; L = 1 for output resistance over the 1 V swing} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=VRST}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=RST_N}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=INT}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VDD}
T {reset: lvt pfet, settles INT to any VRST from 0.95 to 1.44 V within 1 mV in a 2 us reset at every corner (standard pfet: 10-71 mV short at 0.95 V); off its gate is at VDD, above the source, so lvt leaks nothing} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=CG}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=INT}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VSS}
T {clamp follower: sources the over-range current (to 2 uA and more) from VDD once CG rises; lvt, minimum, for little gate charge on CG; Vgs = -INT (off) above the trip} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M4 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l13 lab=VAB}
C {lab_pin.sym} -20 900 0 0 {name=l14 lab=INT}
C {lab_pin.sym} 20 930 0 1 {name=l15 lab=CG}
C {lab_pin.sym} 20 900 0 1 {name=l16 lab=VDD}
T {trip inverter, pull-up from VAB: conducts only while INT < VAB - |Vtp| (about 0.6 V), so nothing flows in most of the swing; L = 0.5 keeps CG fast enough that the loop does not ring at 1.5x over-range (L = 1 and 4 ring); the first dip at 10x is 30-135 mV below the settled level} 70 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l17 lab=CG}
C {lab_pin.sym} -20 1200 0 0 {name=l18 lab=INT}
C {lab_pin.sym} 20 1230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l20 lab=VSS}
T {trip inverter, pull-down: 2:1 with M4 sets the trip; with VAB = 1.15 V INT settles at 0.33-0.44 V over corners (ss/ff Vt shifts cancel, sf/fs do not)} 70 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M6 L=8 W=5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=INT}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
T {C_MOS part 1: pMOS as accumulation capacitor (gate INT, n-well and p+ at VSS), 40 um2, about 330 fF; its C(V) falls most at ff} 670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 600 300 0 0 {name=C1 model=cap_var_hvt W=4.2 L=4.2 VM=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=INT}
C {lab_pin.sym} 600 330 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 560 320 0 0 {name=l27 lab=VSS}
T {C_MOS part 2: hvt accumulation varactor (c0 gate on INT, c1 n-well on VSS), 17.6 um2, about 145 fF; its C(V) falls most at ss, so the pair stays within 9-15 % over 0.45-1.45 V at all corners (R13)} 670 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l28 lab=VX}
C {lab_pin.sym} 600 630 0 1 {name=l29 lab=INT}
T {C_S: c0 = capm top plate (the kit's Magic extracts *mimcap first) on VX, c1 = met3 bottom plate on INT; 12.2 x 12.2 um: 264 fF at cap low, 307 typ; C_MOS/C_S about 1.55 sets VX sampling noise <= 108 uV at 70 C} 670 580 0 0 0.2 0.2 {}
T {Drawn by xschem/gen/kp_front_sample.py (make schematics): edit the script, not this file.} -400 -940 0 0 0.25 0.25 {}
