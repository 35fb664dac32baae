.include benches/include/kp_pixel_chain.spi
* The pixel without the column, for runs that read no word (the column is some 85 % of a frame's
* time). The bus lines follow kp_seq's Gray code from VBL to VDD through 300 Ohm, about the
* column driver's two series devices, onto the column wire's 1.5 pF; they are driven in every
* phase, where the column would leave them floating outside ENW and clamp them at VCL in the read.
.model kp_busdac dac_bridge(out_low={vbl} out_high={vdd} t_rise=2n t_fall=2n)
ABUS [d_g0 d_g1 d_g2 d_g3 d_g4 d_g5 d_g6 d_g7 d_g8 d_g9 d_g10 d_g11]
+ [gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9 gd10 gd11] kp_busdac
RBUS0  gd0  bus0  300
RBUS1  gd1  bus1  300
RBUS2  gd2  bus2  300
RBUS3  gd3  bus3  300
RBUS4  gd4  bus4  300
RBUS5  gd5  bus5  300
RBUS6  gd6  bus6  300
RBUS7  gd7  bus7  300
RBUS8  gd8  bus8  300
RBUS9  gd9  bus9  300
RBUS10 gd10 bus10 300
RBUS11 gd11 bus11 300
CBUS0  bus0  0 1.5p
CBUS1  bus1  0 1.5p
CBUS2  bus2  0 1.5p
CBUS3  bus3  0 1.5p
CBUS4  bus4  0 1.5p
CBUS5  bus5  0 1.5p
CBUS6  bus6  0 1.5p
CBUS7  bus7  0 1.5p
CBUS8  bus8  0 1.5p
CBUS9  bus9  0 1.5p
CBUS10 bus10 0 1.5p
CBUS11 bus11 0 1.5p
.csparam column_c = 0
