# Kaipix review table

Each finding of the plan review ("Kaipix plan review", findings R1-R14) and each case of the
second review of the plan (issue "Cases from a second review of the plan", cases 1-3), with the
bench, row or run that shows it and its status after the last full sign-off run
(`make test` on a clean clone of commit f3529fd, 2026-12-19, which runs `signoff run
signoff/kaipix.toml`; its table is in README.md). Retention was rerun alone after a deck fix. "Schematic" means the leaves as drawn in xschem: no layout exists yet.

| finding | what answers it | shown by | status (last run) |
|---|---|---|---|
| R1 current window | Gain second stage with its crowbar capped by the limit device (VBC); first stage at the crossing far below it; the latch's delayed Q cuts both stages; currents averaged over one 200 ns code | window bench: before_ratio, after_ratio (rows current_before, current_after), every corner; unit deck comp_window | met, schematic: before_ratio 0.057-0.066, after_ratio at most 2.0e-4 over the five corners |
| R2 write pulse | The second stage only sets the NOR latch; WRT = Q and not delayed Q, full swing; delayed Q cuts the stages | window bench: wrt_width_ns, wrt_count; mc_write at ss, 30 seeds (rows write_once, write_code) | met, schematic: one WRT of 29-51 ns at every corner (window); write_once 30 of 30 at ss |
| R3 undefined start | EN rises two cycles before AZ opens; RLAT held through pedestal cycle 4; EN parks both outputs; windows start their ramp at least 32 codes above the first input | typ at VIN = 0.05 V (dark pixel, row typ_code); linearity (rows lin_inl, lin_offset); unit deck comp_dark | met, schematic: typ at 0.05 V reads 268 against an ideal of 266.3 (+1.7 LSB); linearity offset -0.6 to +3.0 LSB |
| R4 read state and margin | Park cycle drives every line to VBL; COLON a cycle before RD; regulated-clamp current comparator; capture at the end of read cycle 4 | typ at VIN = 0.75 V (Gray MSB 1, rows typ_code, typ_read); retention with lines parked both ways; unit decks mem_rw, mem_rw_mc (30 seeds, five corners) | met, schematic: typ at 0.75 V reads 3154 against 3153.1 (+0.9 LSB), read back right; retention 0 bits wrong (both bus states) |
| R5 pedestal and top of swing | Input span u = V_TOP - V_INT from its own V_TOP source; a dark pixel reads at the pedestal (48 LSB); an over-range pixel reads 4095 | typ at VIN = 1.2 V (row typ_clip: exactly 4095) and 0.05 V | met, schematic: typ at 1.2 V reads 4095 (clip_err 0) |
| R6 ideal code | Every frame bench measures V(INT) as AZ opens and V(RAMP) at convert start and takes the ideal from them | benches/include/kp_frame_meas.ctl (typ, fpn, overrange, bright, linearity and mc_write frames) | met: every frame bench prints its measured ideal |
| R7 retention | Write device off at Vgs <= -0.3 V (VBL = 0.3 V above WRT's low), L = 0.5 um; C_SN about 20 fF (storage gate); read device on the bus side; DC leakage check at ff 70 C | retention bench at ff (rows retention, retention_4ms), bus lines opposite and at their own level; unit deck mem_rw | met, schematic: retention 0 bits wrong after 1 ms and after 4 ms at ff (stretch row met too) |
| R8 saturated pixel | FORCE sets every unfired latch on the last code; the clamp loop keeps INT above 0.3 V once settled; AZ is an nfet only | overrange bench, every corner (own row overrange: 4095); typ at VIN = 1.2 V | met, schematic: overrange reads 4095 at all five corners |
| R9 offset at ss | Crossing delay budgeted at ss 0 C: 1.19 us ss, 1.34 us sf (unit deck comp_window) | linearity offset_lsb at every corner (row lin_offset) | met, schematic: lin_offset -0.6 to +3.0 LSB over the five corners (ss +3.0) |
| R10 AZ with the comparator off | EN = 1 in the last two integrate cycles and while AZ opens, RLAT holding the latch clear (and S1 low) | linearity offset_lsb at every corner (row lin_offset); fpn (row fpn) | met, schematic: lin_offset as R9; fpn sigma 11.2 (30 printed codes; 2 runs voided by the simulator, signoff/pending) LSB at tt over 30 seeds |
| R11 bus coupling into VX | Layout: VSS shield over C_S, bus lines off VX, each line to VX <= 0.01 fF; windows drive the real Gray pattern (kp_seq's base input) | not built: the layout does not exist yet (signoff/pending: kp_pixel layout and the four leaves' layouts) | not built |
| R12 read noise for the dynamic range | The model bench runs its own .noise and kT/C and adds LSB/sqrt(12) | not built: the model bench (rows dynamic_range, energy, mean_over_peak, model_match on signoff/pending); the noise bench runs .noise plus kT/C now (row noise) | partly: noise row met on the schematic (131-147 uV at 70 C, five corners); dynamic range not built |
| R13 flat C_MOS | C_MOS = pfet_hvt accumulation capacitor in parallel with an hvt varactor: C_INT varies 5.8-8.6 % over 0.45-1.45 V at the five corners (unit deck front_chain) | unit deck front_chain (five corners); the model's C_INT(V) table is not built yet | met on the unit deck; the model's table not built |
| R14 own crossing in mc_write | The bus's Gray value is read at the sample's own WRT edge and compared with the word read back through the column | mc_write (row write_code); typ (row typ_read) | met, schematic: write_code 30 of 30 at ss; typ_read at the four inputs (read_ok 1 at 0.05, 0.35, 0.75 and 1.2 V) |
| Second review, case 1: bright pixel writes Gray 0 | kp_seq pulls EN low in pedestal cycle 1 (both stage outputs parked after AD has lifted VX) and keeps RLAT high until pedestal cycle 4; S1 is held low by its mirror while the tail is off | bright bench, every corner (own rows bright_code, bright_once); unit deck comp_hold (VX 0.69 V above VREF for 300 us: no write at any corner). Not run: the case with a 5 mV mismatch offset (no mismatch run of the bright bench) | met, schematic: bright_code -0.3 to +2.6 LSB, bright_once 1 at every corner |
| Second review, case 2: leaves extracted apart lose bus-to-VX coupling | Rule for the layout: the pixel core is extracted as one flat cell with the wiring between its leaves, and that netlist stands in for kp_pixel in every extracted row and in the R11 coupling check | not built: no layout yet (signoff/pending: kp_pixel layout) | not built |
| Second review, case 3: mc_write passes false or missing pulses | one_pulse counts every pulse of the fine frame and is 1 only for a single pulse that rose in convert with FORCE low, inside the 32-code window and within 3 codes of the coarse crossing | mc_write at ss, 30 seeds (rows write_once, write_code); benches/frames.py | met, schematic: write_once 30 of 30, write_code 30 of 30 at ss (stored codes spread over 2030-2073) |
