v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AD, n half: lvt; with a standard pair R_on reaches
140 kOhm at 0.9 V at 1.6 V. W 2 carries the pair's
crossover at 0.85-0.95 V} 40 180 0 0 0.2 0.2 {}
T {AD, p half: lvt, carries 0.8-1.5 V. While integrating its gate
is only 0.15 V above RAMP at 1.6 V: at L 0.35 it leaked 10 nA into
INT at ff 70 C; at L 1.3 (higher threshold, less DIBL) 56 pA at
INT 0.45 V and 35 pA at 1.37 V (off_leak, ff 1.6 V 70 C). Three
4 um fingers: narrower lvt fingers leak more a micron. R_on over
0.4-1.5 V at most 11.4 kOhm, at ss (sample_ron, five corners)} 440 320 0 0 0.2 0.2 {}
T {local inverter, minimum} -200 -250 0 0 0.2 0.2 {}
T {AZ: nfet only, no p+ on VX; regular Vt at L 0.15
conducts least with VX below ground (longer L lowers
this nfet's threshold); 6.7 kOhm at Vgs 1.2 V, ss} 900 -260 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=RAMP}
C {iopin.sym} 760 160 0 0 {name=p4 lab=INT}
C {iopin.sym} 1200 -100 0 0 {name=p5 lab=VX}
C {ipin.sym} -400 -20 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=AZ}
C {ipin.sym} -400 220 0 0 {name=p8 lab=AD}
N -400 -300 1200 -300 {lab=VDD}
N -400 300 1200 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
N 20 -190 20 -300 {lab=VDD}
N -400 220 -60 220 {lab=AD}
N -60 220 -60 100 {lab=AD}
N -60 100 -60 -60 {lab=AD}
N -60 -60 -20 -60 {lab=AD}
N -60 -60 -60 -160 {lab=AD}
N -60 -160 -20 -160 {lab=AD}
N -60 100 180 100 {lab=AD}
N 20 -130 20 -110 {lab=ADB}
N 20 -110 20 -90 {lab=ADB}
N 20 -110 340 -110 {lab=ADB}
C {lab_wire.sym} 160 -110 0 0 {name=l4 lab=ADB}
N 340 -110 340 100 {lab=ADB}
N 340 100 380 100 {lab=ADB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M2 L=1.3 W=12 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l6 lab=VDD}
N -400 40 220 40 {lab=RAMP}
N 220 40 220 70 {lab=RAMP}
N 220 40 420 40 {lab=RAMP}
N 420 40 420 70 {lab=RAMP}
N 220 130 220 160 {lab=INT}
N 220 160 420 160 {lab=INT}
N 420 130 420 160 {lab=INT}
N 420 160 760 160 {lab=INT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 1 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l7 lab=VSS}
N -400 -200 1060 -200 {lab=AZ}
N 1060 -200 1060 -100 {lab=AZ}
N 1060 -100 1020 -100 {lab=AZ}
N 980 -130 980 -160 {lab=VX}
N 980 -160 1200 -160 {lab=VX}
N 1200 -160 1200 -100 {lab=VX}
N -400 -20 980 -20 {lab=VREF}
N 980 -20 980 -70 {lab=VREF}
