Kaipix design review
====================

Each finding of the design review of Kaipix, with the case that fails, its severity, the fix or
the reason for none, and the test or run that covers it. Severity is high where the IP misses its
specification in normal use, medium where a corner, a limit or a mode change fails, and low where
only margin or bookkeeping is at stake. Findings R1 to R14 were raised on the plan, R15 to R25 on
the first whole circuit, and R26 to R38 on the signed-off pixel and the plan for a column of
pixels. R26 to R38 are open: their fixes are planned and not built, and no test shows them yet.
A figure names the run that made it; "schematic" means the xschem leaves, "extracted" the drawn
pixel core.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Mid-scale pixel at tt: with a second stage mirrored from the VX-gated tail, the current 50 mV before the crossing is 11-67 % of its peak.
     - high
     - The crossing peak is the crowbar current of a gain second stage capped by the limit device (VBC); the first stage draws far less; the latch's delayed Q cuts both stages; currents are averaged over one 200 ns code.
     - window bench, every corner: rows current_before, current_after and window_once. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): before_ratio 0.056-0.064 and after_ratio at most 1.9e-4 over the five corners, one pulse at each; the model bench's mean_over_peak 0.0148 at tt.
   * - R2
     - ss 1.6 V 0 C with mismatch: WRT taken from the slow second-stage output is too low or runs from zero to over 200 ns, and the latch can fire twice.
     - medium
     - The second stage only sets the NOR latch; WRT is a one-shot of Q and not delayed Q; the delayed Q cuts the stages. The delay halves were shortened once the drawn wiring took the pulse to 63.2 ns at ss (design notes 58).
     - mc_write at ss, 30 samples: rows write_once and write_code, on the extracted core; the window bench prints wrt_width_ns. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): 30 of 30 samples fire one pulse and each of them stores its crossing's code within 1 LSB; WRT is 27.9-52.3 ns wide over the five corners.
   * - R3
     - Dark pixel: VX about 10 mV above VREF when EN rises and RLAT falls on one edge; the second stage sets the latch at Gray 0.
     - medium
     - EN rises eight cycles before AZ opens (design notes 53); RLAT is held through pedestal cycle 4; EN = 0 parks both stage outputs; windows start their ramp 32 codes above the first input.
     - dark bench (VIN 0.05 V in a short window), every corner: rows dark_code and dark_read. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): dark_code 1.3-7.2 LSB and dark_read 1 at every corner.
   * - R4
     - VIN = 0.6 V, Gray MSB 1: force leaves BUS11 at VDDB, the read current slews 1.5 pF too slowly and a late MSB flips every binary bit.
     - high
     - A park cycle drives every line to VBL; COLON rises a cycle before RD; regulated-clamp current comparator; capture late in the read slot (now read cycle 5, R25).
     - typ at tt (whole ramp) and frame at every corner, whose two words set and clear every bit: rows main_typ_read and main_corners_read; retention with lines parked both ways. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): typ at tt reads 1369 against 1365.4 (read_ok 1); frame reads both patterns back at every corner (0.8-7.4 LSB); retention 0 bits wrong after 1 ms and 4 ms at ff. `make typ VIN=0.6` on a fresh clone of commit b53643f read 2379 against 2375.5.
   * - R5
     - Swing 0.995 V from reset never crosses a ramp that starts 11.7 mV above VRST: the top codes read 4095.
     - medium
     - The input span is V_TOP - V_INT over 1.0 V, V_TOP its own source; a dark pixel reads at the pedestal; an over-range pixel reads 4095.
     - overrange bench, every corner (row overrange: exactly 4095); dark bench. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): 4095 at every corner with one pulse in force.
   * - R6
     - make typ sets the detector current from a nominal C_INT, which varies by about 72 LSB over voltage and corner.
     - medium
     - Every frame bench measures V(INT) as AZ opens and V(RAMP) at convert start and takes the ideal code from them.
     - benches/include/kp_frame_meas.ctl in every frame bench; tests/test_frame_meas.py.
   * - R7
     - ff 70 C 1.98 V: a minimum write nfet at Vgs = 0 leaks about 40 pA and the stored node droops 0.3 V in about 50 us.
     - high
     - Off, the write device sees Vgs = -0.3 V (VBL above WRT's low), L 0.5 um; the storage gate gives C_SN about 20 fF.
     - retention bench at ff on the extracted core, lines opposite and at their own level: rows retention and retention_4ms. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): 0 bits wrong after 1 ms and after 4 ms.
   * - R8
     - INT dragged below 0 V by an ideal detector source: no crossing, no write, the last frame's word stays.
     - high
     - FORCE sets every unfired latch on Gray 4095; the clamp loop keeps INT above 0.3 V once settled; AZ is an nfet only.
     - overrange bench at ten times full scale, every corner: rows overrange and overrange_once. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): 4095 at every corner with one pulse in force.
   * - R9
     - ss 0 C 1.6 V: the crossing current falls and the decision delay times the ramp slope reaches 3-9 mV.
     - medium
     - Crossing delay budgeted at ss 0 C; the first stage's crossing current raised, never VREF per corner.
     - linearity, every corner: row lin_offset. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): lin_offset 0.24-7.04 LSB, lin_inl at most 0.54 LSB, gains 0.9934-1.0057.
   * - R10
     - AZ opening with EN = 0: the input pair's channel charge differs from conversion and shifts the ramp by 50-100 LSB.
     - medium
     - EN = 1 in the last eight integrate cycles and while AZ opens, RLAT holding the latch clear; the comparator's tail node settles from any parked level first (design notes 53).
     - linearity offset at every corner (row lin_offset); fpn at tt over 30 samples (row fpn). In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): lin_offset 0.24-7.04 LSB; fpn sigma 9.2 LSB, every sample one pulse in convert.
   * - R11
     - Extracted core: a bus line over C_S's top plate (about 1 fF) steps the code by about 25 LSB with the Gray word.
     - high
     - C_S over C_MOS under a metal5 VSS shield, VX carried in metal4 under it, bus lines kept off VX, a VSS line over the top bit.
     - signoff/kp_pixel.toml, row bus_vx (layout/bus_coupling.py on the extraction). In the clean-clone run of commit b56ccb7: largest bus line to VX 0.000 fF against 0.01 fF.
   * - R12
     - The model bench characterised no read noise, and quantisation noise was left out: 74.3 dB at tt.
     - low
     - The model bench runs its own .noise and kT/C and adds LSB/sqrt(12).
     - model bench, every corner: stretch row dynamic_range, from its own run of the noise deck. The noise row and that run use the leaves' schematics, since the deck drives INT and VX, which the drawn core has no ports for. In the clean-clone run of commit b56ccb7: dr_db 75.1-76.8 dB over the corners; the noise row 141.4-162.2 uV at 70 C.
   * - R13
     - An nfet inversion capacitor loses capacitance below 0.6-0.7 V, so the gain varies over the range.
     - medium
     - C_MOS is a pfet_hvt accumulation capacitor (the varactor went with R24): C_INT flat within 6.5-8.7 % over 0.45-1.45 V at the five corners.
     - the model bench's C_INT(V) table at each corner (kp_model_<corner>.par), measured on the extracted core, and its match with the transistors (row model_match); unit deck front_cv. In the clean-clone run of commit b56ccb7: C_INT 802-852 fF at tt over 0.54-1.41 V, a spread of 4.9-7.2 % of the largest over the corners, and model codes within 1 LSB of the transistors' at every corner.
   * - R14
     - Taking the crossing as VX = VREF counts the comparator's delay against the +-1 LSB check.
     - low
     - The word read back is compared with the Gray value on the bus at the sample's own WRT edge (its fall since R18).
     - mc_write at ss: row write_code. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): 30 of 30 samples stored their crossing's code within 1 LSB.
   * - R15
     - The column comparators draw 40-80 uA from COLON, a logic line; with COLON low their nodes and OUT float.
     - high
     - A header pfet from VDD switched by COLON supplies the comparator rail; M24 grounds that rail and M23 holds OUT low while COLON is low.
     - unit deck mem_rw_mc, 30 seeds at the five corners (every read right; OUT under 2 nV with COLON low); frame and typ with COLON through the row driver; the planted fault colbit_tail_rail (the comparator's tail on VDD) fails the energy row. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): typ at tt reads 1369 against 1365.4; frame reads both patterns back at every corner; energy 0.450 nJ at tt, and the fault is caught.
   * - R16
     - Every control line comes straight from a bridge: a row driver's loading and slow edges are invisible.
     - medium
     - Each sequencer line passes a 1 kOhm driver and a pi model of a 19.2 mm met2 row wire (8.6 kOhm, 2 x 1.3 pF).
     - every frame bench (benches/include/kp_pixel_chain.spi, kp_rowline).
   * - R17
     - The schematic pixel joins its leaves with ideal nodes: overdrive, WRT edge and bus coupling are optimistic.
     - medium
     - Estimated wire loads sat on kp_pixel's inner nets while it was schematic; they left with the drawing, since LVS of the drawn core refuses ideal elements, and the core's extraction replaces them in every pixel row.
     - Every pixel row of the clean-clone run of commit b56ccb7 runs on the extraction of the drawn core; only the noise deck runs on the leaves' schematics (R12).
   * - R18
     - The benches read the bus at WRT's rise and passed pixels that fired twice.
     - high
     - The bus value is taken at WRT's fall, either Gray neighbour accepted where a line was mid-edge; every frame bench requires exactly one pulse in convert (overrange: in force); window counts from the code where the ramp crosses V(INT).
     - tests/test_frame_meas.py (8 cases, including a planted second pulse, a pulse across a Gray edge and a run of the pixel alone); rows dark_read, lin_once, fpn_once, overrange_once, window_once. Two false pulses from ngspice's step control were found this way (design notes 45 and 55).
   * - R19
     - Dark pixel at ss: VX reaches -0.40 V and the lvt AZ nfet conducts with VX as its source, loading VREF.
     - medium
     - A regular-Vt AZ nfet. L stays 0.15 um: in this kit a longer nfet has the lower threshold and conducts more below ground (1.0 nA at L 0.15 against 5.8 nA at L 0.5, VX = -0.4 V, ss).
     - frame at ss prints vx_min_v and iref_ua; unit deck front_inj, five corners. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): at ss vx_min_v 0.324 V and iref_ua 8.6 uA, now at park, where AZ closes on VX (5.3 uA on the core of commit 493e92d; design notes 65).
   * - R20
     - The linearity inputs were set by VRST with no detector current, so the ramp's share of it was not in the figure.
     - low
     - The five inputs come from detector currents over a fixed 250-cycle integration, VRST fixed.
     - linearity, every corner: rows lin_inl, lin_offset and the gains. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): lin_inl at most 0.54 LSB, gains 0.9934-1.0057 (ratios to tt 1.0020-1.0124).
   * - R21
     - No loop's stability was shown; the INT clamp dipped to 0.23 V at ten times full scale. Later, holding small currents, the clamp had 12-38 deg.
     - high
     - The clamp loop had 8-14 degrees of margin (two high-impedance poles); CG is now its dominant pole (MOS capacitor W 4 L 4, inverter at L 1), and a keep-alive, a 16:1 copy of the inverter's pull-down switched on by CG, keeps the follower's current up (design notes 39, 63). INT settles above 0.3 V and overrange reads 4095.
     - stability bench (Middlebrook's double injection), every corner, on the extracted core, the clamp held from no photocurrent to a hundred times full scale: row stability; tests/test_loop_margin.py; unit deck front_clamp. In the clean-clone run of commit b56ccb7: least phase margin 68.6-81.8 deg over the five corners.
   * - R22
     - The noise bench held the reset pfet at Vgs = 0 with 1 V across it: C_INT read 18.5 pF at ff 70 C.
     - low
     - VRST at V_TOP less the pedestal, and capacitance from the imaginary part of each current. AZ opens while INT floats, so the sampling term is sqrt(kT (C_VX + C_S C_MOS/C_INT))/C_S.
     - noise bench, every corner at 70 C, prints c_int_ff, c_s_ff, c_vx_ff and g (on the leaves' schematics, R12). In the clean-clone run of commit b56ccb7: total 141.4-162.2 uV, sampling term 103.3-126.4 uV, c_int_ff 741-823 fF, c_vx_ff 68-70 fF.
   * - R23
     - Frame benches started from a transient operating point, leaving latches and VX undefined.
     - medium
     - The sequence presents kp_seq's reset levels at the operating point, and rshunt = 1e15 gives nodes with no DC path 1 fA a volt.
     - benches/frames.py and benches/frame_post.py stop with an error where ngspice falls back to a transient operating point (design notes 54). In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): no frame bench stopped.
   * - R24
     - On some mismatch draws at ss the varactor's inner node made the matrix singular and the run aborted.
     - high
     - No varactor: C_MOS is the pfet_hvt accumulation capacitor alone.
     - front_inj at ss on the sign-off's seeds and on draws 2 and 3 (30 samples each, no abort); mc_write and fpn, 30 samples each, in the sign-off run.
   * - R25
     - RD at read cycle 2 and capture at the end of cycle 4: exactly the column's 0.6 us, with no margin.
     - medium
     - RD stays high through read cycle 5 and kp_seq captures at its end, 0.8 us after RD rises.
     - typ and frame print settle_ns (capture edge less OUT's last crossing); the logic bench checks the capture 0.8 us after RD rises, and the planted fault seq_capture_early (capture at 0.6 us) fails it. In the clean-clone run of commit b56ccb7 (pixel rows on the extracted core): settle_ns 745-768 of 800 ns; logic failures 0, and the fault is caught.
   * - R26
     - A 512-row column under a uniform scene: about 19 crossings a code each draw 20 fC from VREF and push 18 fC into RAMP (tt, extracted), 10 and 7 LSB of scene-dependent droop through 1 kOhm sources.
     - high
     - Planned: keep the first stage's tail still when it is cut or parked, to 1.8 fC on VREF and 1.3 fC on RAMP a crossing.
     - Not built. Planned rows kick_vref and kick_ramp, array_burst and stream_512.
   * - R27
     - A bright 512-row column at 50 us of integration lowers a 1 kOhm ramp by 33.5 LSB through the DI devices during convert.
     - high
     - Planned: a dump path takes the detector current during convert, the DI device off.
     - Not built. Planned rows stream_512 and array_read.
   * - R28
     - AD and reset join every INT of a 512-row column to the ramp and VRST lines: the ramp still 15-28 mV low when RLAT falls, and 33-36 LSB of reset error, 3 of it image lag.
     - medium
     - Planned: N_PED and N_RESET scale with the column's rows to 9-10 time constants at ss.
     - Not built. Planned rows array_sag and stream_512.
   * - R29
     - The drawn core ends each bus line in a stub and has no column bus lines or neighbours, so bus_vx reads 0 fF where a column would couple.
     - high
     - Planned: the core redrawn as an abutting tile with vertical bus lines and a grounded track before C_S and VX, a stack of three extracted as one cell.
     - Not built. Planned: the stack's own analog configuration.
   * - R30
     - Dark-frame correction: a 48 LSB pedestal is 4.7 sigma of the offset spread, MIM mismatch leaves gain spread, and kp_dark's edge cases (4095, hot pixels, interrupted calibration) are undefined.
     - medium
     - Planned: a pedestal of about 70 LSB, fpn_corrected and gain_spread as rows, and kp_dark's edges defined.
     - Not built. Planned rows fpn_corrected, gain_spread, dark_bench and dark_reset.
   * - R31
     - kp_seq reads one word a frame; a 512-row column holds a word up to 1.43 ms before it is read, past the binding 1 ms hold.
     - medium
     - Planned: N_ROWS read slots with RD a row, and the 4 ms hold binding for the column.
     - Not built. Planned rows array_read and column_hold.
   * - R32
     - The column's rows at five corners on transistors would take about 215 core-minutes against about 17 left in CI's budget.
     - medium
     - Planned: the column's sign-off rows at tt, every corner in a make target outside CI, the model for the 512-row column.
     - Not built.
   * - R33
     - match_lsb compares integer words at three inputs in windows the model places itself.
     - medium
     - Planned: unrounded codes at WRT's fall, five inputs away from the calibration levels, and one whole ramp.
     - Not built. Planned row model_match.
   * - R34
     - dr_db is labelled model but is the noise deck's estimate; the COLON edge is counted twice and the Gray pre-drivers sit in the energy.
     - low
     - Planned: dr_db labelled a schematic estimate, each edge counted once, the energy printed by block and phase.
     - Not built.
   * - R35
     - Of 14 planted slips in the model's bookkeeping the tests caught 4.
     - medium
     - Planned: a model run on a hand-written parameter file, and tests of the integral, mean and file reader.
     - Not built; tests/test_model_meas.py holds today's 19 cases.
   * - R36
     - Conversion energy about 1.0 nJ at ff and fs against 0.45 nJ at tt.
     - low
     - Planned, after the column: a first stage that stays off until the last tens of mV.
     - Not built; the energy row is judged at tt.
   * - R37
     - Clean-clone CI runs of commit baea935 on a slower 8-core machine passed typ's 40-minute limit and ended SIGNOFF FAIL.
     - high
     - Planned: a cheaper whole-ramp frame; until then typ's time-out raised only as far as CI needs, with the cost on pending.
     - Not built; signoff/pending row ci_time carries CI's time.
   * - R38
     - At long integrations (5 ms, 160 pA full scale) the DI device's injection efficiency falls to 0.3-0.83 with a 1 GOhm detector, and the transfer bends.
     - low
     - Planned: the model carries the efficiency against current, and the datasheet states the integration times, currents and detector resistances over which the rows hold.
     - Not built.
   * - Supply
     - ff 1.6 V 70 C: off reset and AD switches put 15 nA into INT.
     - high
     - AD p half at L 1.3; CMOS reset switch (design notes 65).
     - Row supply_swing, run of commit b56ccb7: 1.9 %, at most 5 %.
