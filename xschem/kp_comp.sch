v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail cut while parked;
L 0.5: low leakage at ff 70 C} 40 -330 0 0 0.2 0.2 {}
T {tail gated by VX: on only as VX
nears VREF; W/L sets ss delay
against tt energy} 40 -230 0 0 0.2 0.2 {}
T {input pair, 18 um2 each: offset sigma
under 2.5 mV; body to the tail for headroom} 180 -190 0 0 0.2 0.2 {}
T {mirror, L 16, strong inversion:
low mismatch; M4 holds S1 low
with the tail off} 480 20 0 0 0.2 0.2 {}
T {park S1 low (PK); RLAT also holds it
low, so the pair sits at AZ as just
before a crossing} 60 240 0 0 0.2 0.2 {}
T {crowbar limit (VBC): the crossing
peak, at least 15x the tail} 860 -240 0 0 0.2 0.2 {}
T {gain stage, lvt: M7 trips just above
the first stage's balance (speed)} 860 -120 0 0 0.2 0.2 {}
T {cut (ON) and park S2 high} 860 180 0 0 0.2 0.2 {}
T {set driver, L 0.5} 1120 80 0 0 0.2 0.2 {}
T {NOR RS latch, L 0.35 for ff 70 C leakage;
RLAT clears, FORCE sets} 1320 140 0 0 0.2 0.2 {}
T {delay: long-L halves and MOS
gate capacitors set the pulse,
20-60 ns at every corner once
extracted (drawn wiring adds 25 %)} 2080 140 0 0 0.2 0.2 {}
T {WRT = Q and not delayed Q;
driver for twelve write gates} 2780 220 0 0 0.2 0.2 {}
T {PK = not (EN and QDB): parks and cuts
both stages while EN = 0 or after firing} 60 700 0 0 0.2 0.2 {}
C {iopin.sym} -300 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 760 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=VX}
C {ipin.sym} 560 -80 0 1 {name=p4 lab=VREF}
C {ipin.sym} 640 -200 0 0 {name=p5 lab=VBC}
C {ipin.sym} -300 400 0 0 {name=p6 lab=EN}
C {ipin.sym} -300 260 0 0 {name=p7 lab=RLAT}
C {ipin.sym} -300 300 0 0 {name=p8 lab=FORCE}
C {opin.sym} 3200 0 0 0 {name=p9 lab=WRT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MT L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=PK}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M5 L=1.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
N 20 -270 20 -230 {lab=NS}
C {lab_wire.sym} 20 -250 0 0 {name=l5 lab=NS}
N -300 -200 -60 -200 {lab=VX}
N -60 -200 -20 -200 {lab=VX}
N -60 -200 -60 -80 {lab=VX}
N -60 -80 180 -80 {lab=VX}
N 20 -170 20 -140 {lab=NT}
N 20 -140 220 -140 {lab=NT}
C {lab_wire.sym} 120 -140 0 0 {name=l6 lab=NT}
N 220 -140 400 -140 {lab=NT}
N 220 -140 220 -110 {lab=NT}
N 400 -140 400 -110 {lab=NT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=M1 L=3 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 220 -110 220 -80 {lab=NT}
C {sky130_fd_pr/pfet_01v8.sym} 420 -80 0 1 {name=M2 L=3 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 -110 400 -80 {lab=NT}
N 560 -80 440 -80 {lab=VREF}
N 400 -50 400 0 {lab=D2}
N 400 0 400 30 {lab=D2}
N 400 0 460 0 {lab=D2}
N 460 0 460 60 {lab=D2}
N 460 60 440 60 {lab=D2}
N 300 0 400 0 {lab=D2}
C {lab_wire.sym} 340 0 0 0 {name=l7 lab=D2}
N 300 0 300 60 {lab=D2}
N 300 60 260 60 {lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 1 {name=M3 L=16 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 400 90 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 1 {name=M4 L=16 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l11 lab=VSS}
N 220 -50 220 0 {lab=S1}
N 220 0 220 30 {lab=S1}
N 220 0 160 0 {lab=S1}
N 160 0 160 140 {lab=S1}
N 120 140 160 140 {lab=S1}
N 160 140 320 140 {lab=S1}
C {lab_wire.sym} 560 140 0 0 {name=l12 lab=S1}
N 320 140 720 140 {lab=S1}
N 120 140 120 170 {lab=S1}
N 320 140 320 170 {lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l13 lab=PK}
C {lab_pin.sym} 120 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MK1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=RLAT}
C {lab_pin.sym} 320 200 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=VDD}
N 640 -200 780 -200 {lab=VBC}
N 820 -170 820 -110 {lab=N8}
C {lab_wire.sym} 820 -140 0 0 {name=l21 lab=N8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -80 0 0 {name=M6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l23 lab=VSS}
N 720 140 720 60 {lab=S1}
N 720 60 780 60 {lab=S1}
N 720 60 720 -80 {lab=S1}
N 720 -80 780 -80 {lab=S1}
N 820 90 820 150 {lab=N7}
C {lab_wire.sym} 820 120 0 0 {name=l24 lab=N7}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=MC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 180 0 0 {name=l25 lab=ON}
C {lab_pin.sym} 820 180 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 210 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MK2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1020 -80 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -80 0 0 {name=l30 lab=ON}
N 820 -50 820 -10 {lab=S2}
N 820 -10 820 30 {lab=S2}
N 820 -10 1020 -10 {lab=S2}
C {lab_wire.sym} 920 -10 0 0 {name=l31 lab=S2}
N 1020 -50 1020 -10 {lab=S2}
N 1020 -10 1100 -10 {lab=S2}
N 1100 -10 1100 -60 {lab=S2}
N 1100 -60 1140 -60 {lab=S2}
N 1100 -10 1100 40 {lab=S2}
N 1100 40 1140 40 {lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -60 0 0 {name=M9P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -90 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1180 -60 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 40 0 0 {name=M9N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 40 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 70 0 1 {name=l35 lab=VSS}
N 1180 -30 1180 -10 {lab=SET}
N 1180 -10 1180 10 {lab=SET}
N 1180 -10 1260 -10 {lab=SET}
C {lab_wire.sym} 1220 -10 0 0 {name=l36 lab=SET}
N 1260 -10 1260 -300 {lab=SET}
N 1260 -300 1300 -300 {lab=SET}
N 1260 -10 1260 40 {lab=SET}
N 1260 40 1300 40 {lab=SET}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -300 0 0 {name=ML1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1340 -300 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=ML2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1300 -200 0 0 {name=l40 lab=FORCE}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=ML3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -100 0 1 {name=l41 lab=VDD}
N 1340 -270 1340 -230 {lab=LA}
C {lab_wire.sym} 1340 -250 0 0 {name=l42 lab=LA}
N 1340 -170 1340 -130 {lab=LB}
C {lab_wire.sym} 1340 -150 0 0 {name=l43 lab=LB}
C {sky130_fd_pr/nfet_01v8.sym} 1320 40 0 0 {name=ML4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 40 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1340 70 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=ML5 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 40 0 0 {name=l46 lab=FORCE}
C {lab_pin.sym} 1480 40 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1480 70 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 40 0 0 {name=ML6 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 40 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 70 0 1 {name=l50 lab=VSS}
N 1340 -70 1340 -20 {lab=QB}
N 1340 -20 1340 10 {lab=QB}
N 1340 -20 1480 -20 {lab=QB}
N 1480 -20 1480 10 {lab=QB}
N 1480 -20 1620 -20 {lab=QB}
N 1620 -20 1620 10 {lab=QB}
N 1620 -20 1720 -20 {lab=QB}
C {lab_wire.sym} 1680 -20 0 0 {name=l51 lab=QB}
N 1720 -20 1720 -100 {lab=QB}
N 1720 -100 1740 -100 {lab=QB}
N 1720 -20 1720 100 {lab=QB}
N 1720 100 1860 100 {lab=QB}
N 1860 100 1860 40 {lab=QB}
N 1860 40 1880 40 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=ML7 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1780 -200 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1740 -200 0 0 {name=l54 lab=RLAT}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -100 0 0 {name=ML8 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 1 {name=l55 lab=VDD}
N 1780 -170 1780 -130 {lab=LC}
C {lab_wire.sym} 1780 -150 0 0 {name=l56 lab=LC}
C {sky130_fd_pr/nfet_01v8.sym} 1760 40 0 0 {name=ML9 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 40 0 0 {name=l57 lab=RLAT}
C {lab_pin.sym} 1780 40 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 70 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 40 0 0 {name=ML10 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 40 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1920 70 0 1 {name=l61 lab=VSS}
N 1780 -70 1780 -20 {lab=Q}
N 1780 -20 1780 10 {lab=Q}
N 1780 -20 1920 -20 {lab=Q}
N 1920 -20 1920 10 {lab=Q}
N 1920 -20 2000 -20 {lab=Q}
C {lab_wire.sym} 1960 -20 0 0 {name=l62 lab=Q}
N 2000 -20 2000 -380 {lab=Q}
N 2000 -380 1540 -380 {lab=Q}
N 1540 -380 1280 -380 {lab=Q}
N 1280 -380 1280 -100 {lab=Q}
N 1280 -100 1300 -100 {lab=Q}
N 1540 -380 1540 40 {lab=Q}
N 1540 40 1580 40 {lab=Q}
N 2000 -20 2040 -20 {lab=Q}
N 2040 -20 2040 -100 {lab=Q}
N 2040 -100 2080 -100 {lab=Q}
N 2040 -20 2040 40 {lab=Q}
N 2040 40 2080 40 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MD1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 -100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 40 0 0 {name=MD1N L=6.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 40 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 70 0 1 {name=l66 lab=VSS}
N 2120 -70 2120 -20 {lab=DL1}
N 2120 -20 2120 10 {lab=DL1}
N 2120 -20 2200 -20 {lab=DL1}
C {lab_wire.sym} 2160 -20 0 0 {name=l67 lab=DL1}
N 2200 -20 2300 -20 {lab=DL1}
N 2200 -20 2200 100 {lab=DL1}
N 2200 100 2240 100 {lab=DL1}
C {sky130_fd_pr/nfet_01v8.sym} 2260 100 0 0 {name=MCD1 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 70 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2280 100 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2280 130 0 1 {name=l70 lab=VSS}
N 2300 -20 2300 -100 {lab=DL1}
N 2300 -100 2340 -100 {lab=DL1}
N 2300 -20 2300 40 {lab=DL1}
N 2300 40 2340 40 {lab=DL1}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -100 0 0 {name=MD2P L=3.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -130 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2380 -100 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2360 40 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 40 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2380 70 0 1 {name=l74 lab=VSS}
N 2380 -70 2380 -20 {lab=DL2}
N 2380 -20 2380 10 {lab=DL2}
N 2380 -20 2460 -20 {lab=DL2}
C {lab_wire.sym} 2420 -20 0 0 {name=l75 lab=DL2}
N 2460 -20 2560 -20 {lab=DL2}
N 2460 -20 2460 100 {lab=DL2}
N 2460 100 2500 100 {lab=DL2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MCD2 L=3 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 70 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2540 100 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2540 130 0 1 {name=l78 lab=VSS}
N 2560 -20 2560 -100 {lab=DL2}
N 2560 -100 2600 -100 {lab=DL2}
N 2560 -20 2560 40 {lab=DL2}
N 2560 40 2600 40 {lab=DL2}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -100 0 0 {name=MD3P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -130 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2640 -100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2620 40 0 0 {name=MD3N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 40 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2640 70 0 1 {name=l82 lab=VSS}
N 2640 -70 2640 -20 {lab=QDB}
N 2640 -20 2640 10 {lab=QDB}
N 2640 -20 2720 -20 {lab=QDB}
C {lab_wire.sym} 2680 -20 0 0 {name=l83 lab=QDB}
N 2720 -20 2720 160 {lab=QDB}
N 2720 160 2780 160 {lab=QDB}
N 2720 -20 2720 -160 {lab=QDB}
N 2720 -160 2880 -160 {lab=QDB}
N 2880 -160 2880 -100 {lab=QDB}
N 2880 -100 2900 -100 {lab=QDB}
N 2000 -380 2740 -380 {lab=Q}
N 2740 -380 2740 -100 {lab=Q}
N 2740 -100 2780 -100 {lab=Q}
N 2740 -100 2740 60 {lab=Q}
N 2740 60 2780 60 {lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -100 0 0 {name=MW1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2820 -100 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -100 0 0 {name=MW2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2940 -130 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 2940 -100 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MW1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 60 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MW2N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 160 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2820 190 0 1 {name=l90 lab=VSS}
N 2820 90 2820 130 {lab=WN}
C {lab_wire.sym} 2820 110 0 0 {name=l91 lab=WN}
N 2820 -70 2820 -20 {lab=WB}
N 2820 -20 2820 30 {lab=WB}
N 2820 -20 2940 -20 {lab=WB}
N 2940 -70 2940 -20 {lab=WB}
N 2940 -20 3020 -20 {lab=WB}
C {lab_wire.sym} 2980 -20 0 0 {name=l92 lab=WB}
N 3020 -20 3020 -60 {lab=WB}
N 3020 -60 3060 -60 {lab=WB}
N 3020 -20 3020 60 {lab=WB}
N 3020 60 3060 60 {lab=WB}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -60 0 0 {name=MW3P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 -90 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 3100 -60 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3080 60 0 0 {name=MW3N L=0.35 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 60 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3100 90 0 1 {name=l96 lab=VSS}
N 3100 -30 3100 0 {lab=WRT}
N 3100 0 3100 30 {lab=WRT}
N 3100 0 3200 0 {lab=WRT}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=MP2P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 180 400 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=l101 lab=QDB}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MP1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MP2N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l103 lab=QDB}
C {lab_pin.sym} 20 640 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 20 670 0 1 {name=l105 lab=VSS}
N -300 400 -60 400 {lab=EN}
N -60 400 -20 400 {lab=EN}
N -60 400 -60 520 {lab=EN}
N -60 520 -20 520 {lab=EN}
N 20 430 20 460 {lab=PK}
N 20 460 20 490 {lab=PK}
N 20 460 180 460 {lab=PK}
N 180 430 180 460 {lab=PK}
N 180 460 280 460 {lab=PK}
C {lab_wire.sym} 230 460 0 0 {name=l106 lab=PK}
N 20 550 20 610 {lab=PN}
C {lab_wire.sym} 20 580 0 0 {name=l107 lab=PN}
N 280 460 280 400 {lab=PK}
N 280 400 320 400 {lab=PK}
N 280 460 280 520 {lab=PK}
N 280 520 320 520 {lab=PK}
C {sky130_fd_pr/pfet_01v8.sym} 340 400 0 0 {name=MO1P L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 370 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 360 400 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MO1N L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 520 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 360 550 0 1 {name=l111 lab=VSS}
N 360 430 360 460 {lab=ON}
N 360 460 360 490 {lab=ON}
N 360 460 440 460 {lab=ON}
C {lab_pin.sym} 440 460 0 1 {name=l112 lab=ON}
