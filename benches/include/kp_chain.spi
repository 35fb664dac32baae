.include benches/include/kp_pixel_chain.spi
.include netlist/kp_column.spice
XCOL vddc vddb 0 vbl vcl vbp enw colon
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 kp_column
.csparam column_c = 1
