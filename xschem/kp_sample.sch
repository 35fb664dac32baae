v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kp_sample: bottom-plate sampling (AD transmission gate RAMP-INT, AZ nfet VX-VREF)} -400 -900 0 0 0.25 0.25 {}
T {AZ opens first: VX keeps V_INT - VREF on C_S; then AD drives INT with the ramp, VX = VREF + g (V_RAMP - V_INT), g = 0.93-0.94.} -400 -860 0 0 0.25 0.25 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=RAMP}
C {iopin.sym} -400 -500 0 0 {name=p4 lab=INT}
C {iopin.sym} -400 -460 0 0 {name=p5 lab=VX}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=AZ}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=AD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=RAMP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {AD gate n half, lvt: at VDD 1.6 V a standard pair reaches 140 kOhm at 0.9 V (both halves weak); lvt keeps R_on <= 11 kOhm over 0.45-1.45 V, so I_det x R_on < 0.5 LSB} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l5 lab=RAMP}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=ADB}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=INT}
C {lab_pin.sym} 20 300 0 1 {name=l8 lab=VDD}
T {AD gate p half, lvt (L min 0.35): carries 0.8-1.5 V; off during integration with Vsg = V_TOP - VDD <= -0.15 V} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l9 lab=ADB}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=AD}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l12 lab=VSS}
T {local inverter AD -> ADB, minimum} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l14 lab=AD}
C {lab_pin.sym} 20 930 0 1 {name=l15 lab=ADB}
C {lab_pin.sym} 20 900 0 1 {name=l16 lab=VDD}
T {local inverter AD -> ADB, minimum} 70 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l17 lab=VX}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=AZ}
C {lab_pin.sym} 620 30 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
T {AZ: nfet only (no p+ on VX, which rises to VREF + 0.9 V); lvt, since a standard nfet with Vgs 0.75 V and VREF's body effect is off at ss 0 C; minimum: -0.64 mV injection at tt; its n+ drain leaks 75 fA at ff 70 C} 670 -20 0 0 0.2 0.2 {}
T {Drawn by xschem/gen/kp_front_sample.py (make schematics): edit the script, not this file.} -400 -940 0 0 0.25 0.25 {}
