v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kp_mem: twelve 3T dynamic bits, one Gray bus line each (BUS0 = LSB). Per bit: write device BUS->SN (gate WRT),} -200 -360 0 0 0.3 0.3 {}
T {read device BUS->RN (gate RD), storage device RN->VSS (gate SN). The read device sits on the bus side so that SN} -200 -330 0 0 0.3 0.3 {}
T {sees only its channel at VSS, not the bus swings of the conversion (no Gray kick into SN during the hold).} -200 -300 0 0 0.3 0.3 {}
T {Write W=0.42 L=0.5: long channel (R7); off it sees Vgs <= -0.3 V (bus low VBL = 0.3 V, WRT low 0 V): ~10 fA at
ff 70 C, below the SN diffusion leakage (~60 fA); L = 0.5 still writes a 1 to VDD - Vt in a 20 ns WRT at ss.} -200 -260 0 0 0.25 0.25 {}
T {Storage W=0.42 L=6: its gate is C_SN (2.5 um2, ~20 fF in inversion; R7 asks >= 10 fF), twice R7 for retention;
W/L = 0.07 keeps the 1 read current near 2 uA at tt (0.8 uA at ss) at a 0.3 V bus: column energy and bus swing.} -200 -200 0 0 0.25 0.25 {}
T {Read W=0.42 L=1: series switch, L = 1 adds little to the storage resistance and keeps RD kick on RN small.} -200 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=BUS0}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=WRT}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=SN0}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=BUS0}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=RD}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=RN0}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=RN0}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=SN0}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=BUS1}
C {lab_pin.sym} 580 100 0 0 {name=l14 lab=WRT}
C {lab_pin.sym} 620 130 0 1 {name=l15 lab=SN1}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M5 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l17 lab=BUS1}
C {lab_pin.sym} 780 100 0 0 {name=l18 lab=RD}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=RN1}
C {lab_pin.sym} 820 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=RN1}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=SN1}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l25 lab=BUS2}
C {lab_pin.sym} 1180 100 0 0 {name=l26 lab=WRT}
C {lab_pin.sym} 1220 130 0 1 {name=l27 lab=SN2}
C {lab_pin.sym} 1220 100 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M8 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l29 lab=BUS2}
C {lab_pin.sym} 1380 100 0 0 {name=l30 lab=RD}
C {lab_pin.sym} 1420 130 0 1 {name=l31 lab=RN2}
C {lab_pin.sym} 1420 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M9 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l33 lab=RN2}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=SN2}
C {lab_pin.sym} 1420 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1420 300 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l37 lab=BUS3}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=WRT}
C {lab_pin.sym} 1820 130 0 1 {name=l39 lab=SN3}
C {lab_pin.sym} 1820 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M11 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l41 lab=BUS3}
C {lab_pin.sym} 1980 100 0 0 {name=l42 lab=RD}
C {lab_pin.sym} 2020 130 0 1 {name=l43 lab=RN3}
C {lab_pin.sym} 2020 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M12 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=RN3}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=SN3}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l49 lab=BUS4}
C {lab_pin.sym} 2380 100 0 0 {name=l50 lab=WRT}
C {lab_pin.sym} 2420 130 0 1 {name=l51 lab=SN4}
C {lab_pin.sym} 2420 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M14 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l53 lab=BUS4}
C {lab_pin.sym} 2580 100 0 0 {name=l54 lab=RD}
C {lab_pin.sym} 2620 130 0 1 {name=l55 lab=RN4}
C {lab_pin.sym} 2620 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=M15 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l57 lab=RN4}
C {lab_pin.sym} 2580 300 0 0 {name=l58 lab=SN4}
C {lab_pin.sym} 2620 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l61 lab=BUS5}
C {lab_pin.sym} 2980 100 0 0 {name=l62 lab=WRT}
C {lab_pin.sym} 3020 130 0 1 {name=l63 lab=SN5}
C {lab_pin.sym} 3020 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M17 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l65 lab=BUS5}
C {lab_pin.sym} 3180 100 0 0 {name=l66 lab=RD}
C {lab_pin.sym} 3220 130 0 1 {name=l67 lab=RN5}
C {lab_pin.sym} 3220 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=M18 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l69 lab=RN5}
C {lab_pin.sym} 3180 300 0 0 {name=l70 lab=SN5}
C {lab_pin.sym} 3220 330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 3220 300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l73 lab=BUS6}
C {lab_pin.sym} -20 500 0 0 {name=l74 lab=WRT}
C {lab_pin.sym} 20 530 0 1 {name=l75 lab=SN6}
C {lab_pin.sym} 20 500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M20 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l77 lab=BUS6}
C {lab_pin.sym} 180 500 0 0 {name=l78 lab=RD}
C {lab_pin.sym} 220 530 0 1 {name=l79 lab=RN6}
C {lab_pin.sym} 220 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M21 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l81 lab=RN6}
C {lab_pin.sym} 180 700 0 0 {name=l82 lab=SN6}
C {lab_pin.sym} 220 730 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l85 lab=BUS7}
C {lab_pin.sym} 580 500 0 0 {name=l86 lab=WRT}
C {lab_pin.sym} 620 530 0 1 {name=l87 lab=SN7}
C {lab_pin.sym} 620 500 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M23 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l89 lab=BUS7}
C {lab_pin.sym} 780 500 0 0 {name=l90 lab=RD}
C {lab_pin.sym} 820 530 0 1 {name=l91 lab=RN7}
C {lab_pin.sym} 820 500 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M24 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l93 lab=RN7}
C {lab_pin.sym} 780 700 0 0 {name=l94 lab=SN7}
C {lab_pin.sym} 820 730 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M25 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l97 lab=BUS8}
C {lab_pin.sym} 1180 500 0 0 {name=l98 lab=WRT}
C {lab_pin.sym} 1220 530 0 1 {name=l99 lab=SN8}
C {lab_pin.sym} 1220 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M26 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l101 lab=BUS8}
C {lab_pin.sym} 1380 500 0 0 {name=l102 lab=RD}
C {lab_pin.sym} 1420 530 0 1 {name=l103 lab=RN8}
C {lab_pin.sym} 1420 500 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M27 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l105 lab=RN8}
C {lab_pin.sym} 1380 700 0 0 {name=l106 lab=SN8}
C {lab_pin.sym} 1420 730 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M28 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l109 lab=BUS9}
C {lab_pin.sym} 1780 500 0 0 {name=l110 lab=WRT}
C {lab_pin.sym} 1820 530 0 1 {name=l111 lab=SN9}
C {lab_pin.sym} 1820 500 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=M29 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l113 lab=BUS9}
C {lab_pin.sym} 1980 500 0 0 {name=l114 lab=RD}
C {lab_pin.sym} 2020 530 0 1 {name=l115 lab=RN9}
C {lab_pin.sym} 2020 500 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=M30 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l117 lab=RN9}
C {lab_pin.sym} 1980 700 0 0 {name=l118 lab=SN9}
C {lab_pin.sym} 2020 730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 700 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M31 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l121 lab=BUS10}
C {lab_pin.sym} 2380 500 0 0 {name=l122 lab=WRT}
C {lab_pin.sym} 2420 530 0 1 {name=l123 lab=SN10}
C {lab_pin.sym} 2420 500 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=M32 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l125 lab=BUS10}
C {lab_pin.sym} 2580 500 0 0 {name=l126 lab=RD}
C {lab_pin.sym} 2620 530 0 1 {name=l127 lab=RN10}
C {lab_pin.sym} 2620 500 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=M33 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l129 lab=RN10}
C {lab_pin.sym} 2580 700 0 0 {name=l130 lab=SN10}
C {lab_pin.sym} 2620 730 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=M34 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l133 lab=BUS11}
C {lab_pin.sym} 2980 500 0 0 {name=l134 lab=WRT}
C {lab_pin.sym} 3020 530 0 1 {name=l135 lab=SN11}
C {lab_pin.sym} 3020 500 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 500 0 0 {name=M35 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l137 lab=BUS11}
C {lab_pin.sym} 3180 500 0 0 {name=l138 lab=RD}
C {lab_pin.sym} 3220 530 0 1 {name=l139 lab=RN11}
C {lab_pin.sym} 3220 500 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M36 L=6.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l141 lab=RN11}
C {lab_pin.sym} 3180 700 0 0 {name=l142 lab=SN11}
C {lab_pin.sym} 3220 730 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3220 700 0 1 {name=l144 lab=VSS}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -60 0 0 {name=p2 lab=WRT}
C {ipin.sym} -400 -20 0 0 {name=p3 lab=RD}
C {iopin.sym} -400 20 0 0 {name=p4 lab=BUS0}
C {iopin.sym} -400 60 0 0 {name=p5 lab=BUS1}
C {iopin.sym} -400 100 0 0 {name=p6 lab=BUS2}
C {iopin.sym} -400 140 0 0 {name=p7 lab=BUS3}
C {iopin.sym} -400 180 0 0 {name=p8 lab=BUS4}
C {iopin.sym} -400 220 0 0 {name=p9 lab=BUS5}
C {iopin.sym} -400 260 0 0 {name=p10 lab=BUS6}
C {iopin.sym} -400 300 0 0 {name=p11 lab=BUS7}
C {iopin.sym} -400 340 0 0 {name=p12 lab=BUS8}
C {iopin.sym} -400 380 0 0 {name=p13 lab=BUS9}
C {iopin.sym} -400 420 0 0 {name=p14 lab=BUS10}
C {iopin.sym} -400 460 0 0 {name=p15 lab=BUS11}
T {Drawn by xschem/gen/kp_mem.py (make schematics): edit the script, not this file.} -200 -400 0 0 0.3 0.3 {}
