v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kp_comp: power-self-adaptive pulse comparator (bench: VREF = VDD - 1.2 V, VBC = VDD - 1.2 V, each through 1 kOhm).} 0 -520 0 0 0.35 0.35 {}
T {Stage 1: PMOS pair VX/VREF, NMOS mirror, tail M5 gated by VX (on only as VX nears VREF). S1 not fired = low.} 0 -480 0 0 0.35 0.35 {}
T {Stage 2: inverter on S1, crowbar capped by M8 (VBC): the crossing peak. S2 not fired = high; M9 makes SET.} 0 -440 0 0 0.35 0.35 {}
T {NOR RS latch (RLAT clears, FORCE sets). WRT = Q and not delayed Q (one-shot, 20-60 ns).} 0 -400 0 0 0.35 0.35 {}
T {PK = not(EN and not delayed Q): parks S1 low, S2 high, cuts the tail and stage 2 (EN = 0, or after firing).} 0 -360 0 0 0.35 0.35 {}
T {RLAT = 1 also holds S1 low (MK1B): at AZ the pair sits as just before a crossing, whatever its offset sign.} 0 -320 0 0 0.35 0.35 {}
T {VREFDROP 1.2 V: the standard pfet pair needs |Vgs| ~1.0 V at ss 0 C; pfet_01v8_lvt matches 2.4x worse.} 0 -280 0 0 0.35 0.35 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VX}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=VBC}
C {ipin.sym} -400 0 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 40 0 0 {name=p7 lab=RLAT}
C {ipin.sym} -400 80 0 0 {name=p8 lab=FORCE}
C {opin.sym} -400 120 0 0 {name=p9 lab=WRT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail cut while parked; L=0.5 for low leakage at ff 70 C} 80 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=1.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 lab=NT}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=VX}
C {lab_pin.sym} 620 -30 0 1 {name=l7 lab=NS}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {tail gated by VX: on only as VX nears VREF (Eq. 2); W/L sets ss delay vs tt energy} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1 L=3.0 W=6.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=VX}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=NT}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=NT}
T {pair: 18 um2 each for offset sigma < 2.5 mV; moderate inversion} 1280 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M2 L=3.0 W=6.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 lab=NT}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=NT}
T {pair, matched to M1; body to source for headroom} 1880 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M3 L=16.0 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 2380 0 0 0 {name=l18 lab=D2}
C {lab_pin.sym} 2420 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {mirror diode; 9.6 um2, strong inversion: low referred mismatch} 2480 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M4 L=16.0 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l21 lab=S1}
C {lab_pin.sym} 2980 0 0 0 {name=l22 lab=D2}
C {lab_pin.sym} 3020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l24 lab=VSS}
T {mirror out; holds S1 low (leakage) with tail off} 3080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=S1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=PK}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {park S1 at not-fired low; no current path} 80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MK1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=S1}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=RLAT}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
T {holds S1 low while RLAT: the AZ state is the pre-crossing one} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=N8}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=VBC}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VDD}
T {crowbar limit: the crossing peak, >= 15x tail} 1280 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=M6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l37 lab=S2}
C {lab_pin.sym} 1780 300 0 0 {name=l38 lab=S1}
C {lab_pin.sym} 1820 270 0 1 {name=l39 lab=N8}
C {lab_pin.sym} 1820 300 0 1 {name=l40 lab=VDD}
T {gain stage pull-up, lvt: stays on at S1 trip, M8 limits} 1880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=M7 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l41 lab=S2}
C {lab_pin.sym} 2380 300 0 0 {name=l42 lab=S1}
C {lab_pin.sym} 2420 330 0 1 {name=l43 lab=N7}
C {lab_pin.sym} 2420 300 0 1 {name=l44 lab=VSS}
T {gain stage pull-down, lvt: trips just above S1 balance (speed)} 2480 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MC L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l45 lab=N7}
C {lab_pin.sym} 2980 300 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 3020 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 3020 300 0 1 {name=l48 lab=VSS}
T {cut: opens stage 2 while parked} 3080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=S2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ON}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {park S2 at not-fired high} 80 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M9P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l53 lab=SET}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=S2}
C {lab_pin.sym} 620 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=VDD}
T {set driver; L=0.5 trims its crowbar} 680 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M9N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 lab=SET}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=S2}
C {lab_pin.sym} 1220 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=VSS}
T {set driver} 1280 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=ML1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l61 lab=LA}
C {lab_pin.sym} 1780 600 0 0 {name=l62 lab=SET}
C {lab_pin.sym} 1820 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1820 600 0 1 {name=l64 lab=VDD}
T {NOR3 pull-up, stacked; L=0.35 for ff 70 C leakage} 1880 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=ML2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l65 lab=LB}
C {lab_pin.sym} 2380 600 0 0 {name=l66 lab=FORCE}
C {lab_pin.sym} 2420 570 0 1 {name=l67 lab=LA}
C {lab_pin.sym} 2420 600 0 1 {name=l68 lab=VDD}
T {NOR3 pull-up, stacked} 2480 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=ML3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 2980 600 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 3020 570 0 1 {name=l71 lab=LB}
C {lab_pin.sym} 3020 600 0 1 {name=l72 lab=VDD}
T {NOR3 pull-up, stacked} 3080 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=ML4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=QB}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=SET}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {NOR3 pull-down} 80 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=ML5 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=FORCE}
C {lab_pin.sym} 620 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l80 lab=VSS}
T {NOR3 pull-down} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=ML6 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=VSS}
T {NOR3 pull-down} 1280 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=ML7 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l85 lab=LC}
C {lab_pin.sym} 1780 900 0 0 {name=l86 lab=RLAT}
C {lab_pin.sym} 1820 870 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1820 900 0 1 {name=l88 lab=VDD}
T {NOR2 pull-up; L=0.35: off-leakage 25 nA/um at ff 70 C for L=0.15} 1880 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=ML8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 2380 900 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2420 870 0 1 {name=l91 lab=LC}
C {lab_pin.sym} 2420 900 0 1 {name=l92 lab=VDD}
T {NOR2 pull-up, stacked} 2480 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=ML9 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 2980 900 0 0 {name=l94 lab=RLAT}
C {lab_pin.sym} 3020 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 900 0 1 {name=l96 lab=VSS}
T {NOR2 pull-down} 3080 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML10 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=Q}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {NOR2 pull-down} 80 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MD1P L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l101 lab=DL1}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 620 1170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 620 1200 0 1 {name=l104 lab=VDD}
T {delay inv 1 (its fall sets the width)} 680 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MD1N L=8.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 lab=DL1}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 lab=VSS}
T {delay inv 1 pull-down: long L, slow fall} 1280 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MCD1 L=3.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=DL1}
C {lab_pin.sym} 1820 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l112 lab=VSS}
T {delay cap on DL1 (MOS gate)} 1880 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MD2P L=4.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l113 lab=DL2}
C {lab_pin.sym} 2380 1200 0 0 {name=l114 lab=DL1}
C {lab_pin.sym} 2420 1170 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2420 1200 0 1 {name=l116 lab=VDD}
T {delay inv 2 pull-up: long L, slow rise} 2480 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MD2N L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l117 lab=DL2}
C {lab_pin.sym} 2980 1200 0 0 {name=l118 lab=DL1}
C {lab_pin.sym} 3020 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3020 1200 0 1 {name=l120 lab=VSS}
T {delay inv 2} 3080 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MCD2 L=3.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=DL2}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VSS}
T {delay cap on DL2 (MOS gate)} 80 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MD3P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l125 lab=QDB}
C {lab_pin.sym} 580 1500 0 0 {name=l126 lab=DL2}
C {lab_pin.sym} 620 1470 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 620 1500 0 1 {name=l128 lab=VDD}
T {squares the delayed edge; L=0.35: ff leakage} 680 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MD3N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l129 lab=QDB}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 lab=DL2}
C {lab_pin.sym} 1220 1530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l132 lab=VSS}
T {squares the delayed edge; L=0.35: ff leakage} 1280 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MW1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l133 lab=WB}
C {lab_pin.sym} 1780 1500 0 0 {name=l134 lab=Q}
C {lab_pin.sym} 1820 1470 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1820 1500 0 1 {name=l136 lab=VDD}
T {NAND(Q, QDB)} 1880 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MW2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l137 lab=WB}
C {lab_pin.sym} 2380 1500 0 0 {name=l138 lab=QDB}
C {lab_pin.sym} 2420 1470 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2420 1500 0 1 {name=l140 lab=VDD}
T {NAND(Q, QDB)} 2480 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MW1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l141 lab=WB}
C {lab_pin.sym} 2980 1500 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 3020 1530 0 1 {name=l143 lab=WN}
C {lab_pin.sym} 3020 1500 0 1 {name=l144 lab=VSS}
T {NAND(Q, QDB)} 3080 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MW2N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=WN}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=QDB}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VSS}
T {NAND(Q, QDB)} 80 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MW3P L=0.35 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=l149 lab=WRT}
C {lab_pin.sym} 580 1800 0 0 {name=l150 lab=WB}
C {lab_pin.sym} 620 1770 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 620 1800 0 1 {name=l152 lab=VDD}
T {WRT driver: 12 write gates + wire; L=0.35 cuts ff leakage} 680 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MW3N L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l153 lab=WRT}
C {lab_pin.sym} 1180 1800 0 0 {name=l154 lab=WB}
C {lab_pin.sym} 1220 1830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l156 lab=VSS}
T {WRT driver} 1280 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MP1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l157 lab=PK}
C {lab_pin.sym} 1780 1800 0 0 {name=l158 lab=EN}
C {lab_pin.sym} 1820 1770 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1820 1800 0 1 {name=l160 lab=VDD}
T {NAND(EN, QDB)} 1880 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1800 0 0 {name=MP2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l161 lab=PK}
C {lab_pin.sym} 2380 1800 0 0 {name=l162 lab=QDB}
C {lab_pin.sym} 2420 1770 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2420 1800 0 1 {name=l164 lab=VDD}
T {NAND(EN, QDB)} 2480 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MP1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l165 lab=PK}
C {lab_pin.sym} 2980 1800 0 0 {name=l166 lab=EN}
C {lab_pin.sym} 3020 1830 0 1 {name=l167 lab=PN}
C {lab_pin.sym} 3020 1800 0 1 {name=l168 lab=VSS}
T {NAND(EN, QDB)} 3080 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MP2N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l169 lab=PN}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=QDB}
C {lab_pin.sym} 20 2130 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=VSS}
T {NAND(EN, QDB)} 80 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MO1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l173 lab=ON}
C {lab_pin.sym} 580 2100 0 0 {name=l174 lab=PK}
C {lab_pin.sym} 620 2070 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 620 2100 0 1 {name=l176 lab=VDD}
T {ON = not PK} 680 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MO1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l177 lab=ON}
C {lab_pin.sym} 1180 2100 0 0 {name=l178 lab=PK}
C {lab_pin.sym} 1220 2130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l180 lab=VSS}
T {ON = not PK} 1280 2050 0 0 0.2 0.2 {}
T {Drawn by xschem/gen/kp_comp.py (make schematics): edit the script, not this file.} -400 -1000 0 0 0.3 0.3 {}
