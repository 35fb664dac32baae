.include netlist/kp_pixel.spice
XPIX vddp 0 det vbdi vrst rst_n vab ramp vref vbc az ad en rlat force rd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 kp_pixel

* Row driver of every sequencer line: a standard cell's output resistance, about 1 kOhm (a
* sky130_fd_sc_hd buf_2 near mid-rail), then the row wire: 640 pixels at 30 um, 19.2 mm of met2
* 0.28 um wide (8.6 kOhm) with 0.1 fF/um and about 1 fF of gate from each other pixel or column
* (2.6 pF), as one pi section.
.subckt kp_rowline in out
RDRV in near 1k
CNEAR near 0 1.3p
RWIRE near out 8.6k
CFAR out 0 1.3p
.ends
