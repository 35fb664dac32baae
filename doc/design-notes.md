# Kaipix design notes

Each design failure met while building the IP: what was seen, its cause, and the fix. Figures are
from schematic simulation (ngspice, sky130A) unless a note says extracted, named with the bench or
unit deck and the corner that showed them. Unit decks live in benches/unit/ and run one at a time
by `make unit BENCH=name CORNER=corner`.

## Front end (kp_front) and sampling (kp_sample)

1. **C_MOS from one varactor was not flat enough.** The kit's varactor knee moves about +0.1 V at
   ss: the hvt varactor lost 20.0 % of its capacitance over INT = 0.45-1.45 V at ss, the lvt one
   31 %, an nfet inversion capacitor 34 % (R13). Fix: the hvt varactor in parallel with a pfet_hvt
   accumulation capacitor (gate on INT, well and diffusion on VSS), about 30/70 by capacitance,
   whose C(V) falls most at ff where the varactor's falls least: 9.4-14.2 % at every corner
   (front_chain, five corners).
2. **A one-device clamp could not both hold and stay off.** An nfet from VDD to INT, gate at VAB,
   has 75-95 mV/decade, under two decades between 0.3 and 0.45 V: sized for 200 nA at 0.3 V at ss
   0 C it would draw about 45 nA at 0.45 V at ff (some 500 LSB over an integration). Fix: a gain
   loop, an inverter powered from VAB (M4/M5) driving the lvt follower M3; it draws under 1e-4 pA
   into INT at 0.45 V at every corner (front_chain).
3. **The clamp loop oscillated.** With M4/M5 at L = 4 um it relaxation-oscillated (INT 0.19-0.6 V at
   ten times full scale); at L = 1 um it held a 50-65 mV limit cycle at 1.6 times. Fix: L = 0.5 um;
   stable from 25 nA to 2 uA (front_chain).
4. **A standard-Vt AD gate made the error depend on the signal.** It reached 140 kOhm at 0.9 V at ss:
   0.47 mV (2 LSB) of lag that varies with the level. Fix: an lvt pair, at most 10.5 kOhm over
   0.4-1.5 V at every corner. Note 65 lengthened the p half and widened both halves.
5. **ngspice's default gmin leaked the floating VX.** 1e-12 S on each junction drew about 1.5 pA
   from VX: a 16 LSB crossing error at tt that grew with crossing time. Fix: gmin = 1e-15 for every
   bench (signoff/kaipix.toml, [spice] options).

6. **The reset pfet could not set a mid-range input.** The linearity bench sets its inputs by VRST
   (0.93-0.96 V), and a pfet_01v8 with its gate at 0 V has only 0.95 V of Vsg there against a
   threshold of 0.9-1.0 V: after the 2 us reset INT was 10-71 mV short of VRST (tt to sf), so the
   five inputs came out compressed and uneven (first linearity run, tt). Fix: pfet_01v8_lvt W 0.42 /
   L 0.35; INT settles within 6 uV of 0.95 V at every corner (benches/unit/front_reset.sp, five
   corners). Note 65 replaced it: off at 1.6 V its gate sat only 0.16 V above VRST, and the lvt
   device leaked nanoamperes into INT at ff 70 C.

## Comparator (kp_comp)

7. **A 0.75 V drop from VDD to VREF starved the first stage** (2.8 nA at tt, picoamps at ss): the
   pfet_01v8 threshold is 0.9-1.0 V at these currents. Fix: VREF = VDD - 1.2 V (comp_window).
8. **A false current after firing** came from trapezoidal ringing (+-6 uA on VDD, +-20 mV on logic
   nodes). Fix: method = gear in every bench.
9. **Crossing delay 2.2 us at tt** (the offset budget allows about 1.6 us at ss, R9): the second
   stage tripped 0.3 V above the first stage's balance point. Fix: lvt pull-down M7, a smaller M6,
   a wider tail; 0.88 us tt, 1.19 us ss, 1.34 us sf (comp_window). A wider M7 made it slower (the
   load on S1 outweighed the lower trip) and was reverted.
10. **Offset sigma 2.98 mV** with a 5/3 pair and 0.6/8 mirror (limit 2.5 mV). Fix: pair 6/3, mirror
   0.6/16: 2.32 mV tt, 2.35 mV ss (comp_offset, 30 seeds).
11. **25-90 nA idle at ff and fs 70 C** from L = 0.15 um logic at Vgs = 0. Fix: L = 0.35 um logic
    and driver, L = 0.5 um tail cut: 1.6-1.7 nA with EN = 0 (comp_window).
12. **The charge on VX at auto-zero depended on the offset's sign.** With EN = 1 and AZ on, the
    offset drove S1 to either rail, so M1's gate charge at auto-zero differed from that at the
    crossing (decision sigma 4.39 mV at INT, ss). Fix: RLAT also holds S1 low (MK1B): 2.84 mV.
13. **A bright pixel could fire at once after AD rose**: with the tail cut
    off by VX far above VREF, nothing restored a stage output left near trip. Fix: kp_seq pulls EN
    low in pedestal cycle 1 (both outputs parked) and keeps RLAT high until pedestal cycle 4; the
    first-stage output is held low by its mirror device while the tail is off, and comp_hold shows
    no write in 300 us with VX 0.69 V above VREF at every corner.

## Memory (kp_mem) and column bit (kp_colbit)

14. **The column reference from VBP = VDD - 0.75 V gave nanoamps** (|Vt| of the narrow pfet is about
    1 V) and the bus collapsed. Fix: VBP = VDD - 1.3 V, which also narrows the unit current's spread
    over corners to about 2.3 times (mem_rw).
15. **The first clamp, an amplifier with diode loads, failed**: slow start-up and +-50 mV offsets over
    corners, 60-120 mV of bus swing at sf. Fix in the first cut: a replica-biased source-follower clamp
    with a standing bus sink.
16. **An nfet W 0.42 / L 20 um aborted the ss run** (BSIM4: Pclm negative). Fix: no device that long.
17. **A mirror of unequal device widths was 40 % off** and every '0' read as '1'. Fix: identical unit
    fingers, each its own instance (own mismatch draw).
18. **Retention droop in simulation was mostly gmin**: about 1.2 pA against 0.07 pA of real leakage at
    ff 70 C (write device off at Vgs = -0.3 V: 0.01 pA channel, 0.06 pA junction). Fix: gmin 1e-15.
19. **The first-cut column comparator failed mismatch**: tt, 30 seeds, 2 of 30 read '0' as '1'; the
    reference spread 0.03-0.79 uA, because the threshold was a small difference of two large copies
    of the standing current. Fix, the second cut: a regulated clamp (an OTA holding BUS at VCL
    through a common-gate lvt nfet), a 0.2 uA keep-alive, and a decision that sets the bit current
    against one small reference (about 0.3 uA at tt) instead of a difference of two large currents;
    22 devices instead of 49. No wrong read in 30 seeds at any of the five corners (mem_rw_mc,
    20 us hold), the weakest '1' at 3.06 times the reference (ss).
20. **A low-Vt OTA input pair left no headroom**: the tail sat only 0.44 V above BUS, so the clamp's
    gate could not rise far enough and a '1' pulled the bus down 110 mV. Fix: regular-Vt pair in its
    own well, tied to the tail.
21. **Without a standing current the clamp switched off while idle**, so a '1' first had to lift its
    gate about 0.8 V and the bus dipped 50-77 mV. Fix: the 0.2 uA keep-alive sink.
22. **Start-up kick at COLON rise**: the clamp gate overshot, lifted the line above VCL and cut the
    clamp off before RD. Fix: VCL = VBL + 20 mV (0.32 V) with the keep-alive.
23. **A mirror-loaded OTA rang** (two slow poles, the clamp gate and the 1.5 pF line): 85-160 mV
    swings. Fix: a diode load on the bus side, low gain and a fast clamp gate, so the line is the
    loop's only slow pole; its device at L = 16 um keeps the gate's ceiling high enough at sf
    (L = 2-4 um gave 80-130 mV swings).
24. **A 0.4 uA keep-alive made the threshold a difference of comparable currents** again: 1 wrong
    read of 30 at ss and at sf. Fix: back to 0.2 uA.

## Benches and logic

25. **d_cosim carries at most 32 bits a Verilog port.** A 34-bit output vector hung the Icarus bridge
    and lost its top bit through Verilator (probe decks with known patterns). Fix: kp_seq_cosim has
    one 27-bit input port and two output ports (21 and 13 bits), listed as one output node list;
    nodes go MSB first.
26. **ngspice's control language took `>` as a redirection**, so comparisons wrote files. Fix: gt, lt,
    ge, le, eq in every control script.
27. **A whole frame ran at 29 ms a time point** (about 44 points a code, 680 transistors of which 588
    were the twelve first-cut column bits). XSPICE's bridges cut TRTOL to 1; xtrtol = 7 restores the
    usual value (124 s against 197 s for the same 256-code frame). The second-cut column bit (22
    devices) halved the time of a frame again.
28. **Device bypass broke charge conservation on VX.** With ngspice's bypass on (12 % faster), the
    floating VX drifted against the ramp: codes ran 6-20 LSB late, growing with the time spent in
    the window, which showed as a gain of 1.2 in the first linearity run (tt). Devices skipped on
    small voltage changes keep stale charges. Fix: bypass off; the same frame then reads 1.8 LSB
    above its ideal with reltol 1e-3, 1e-4 or 1e-5 alike (a 72-code frame at tt, run by hand from the
    linearity bench's frame deck).
29. **d_cosim did not survive an ngspice `reset`**: the Icarus bridge came back with no ports
    ("co-simulator input counts: 27/0") and every later frame of a multi-frame deck measured nothing
    (first linearity run). Fix: linearity and mc_write are command benches (benches/frames.py) that
    run each frame as its own ngspice run, all including signoff's header and cells, so a sample keeps
    its mismatch draw.
30. **`source` of a control script loaded it as a new circuit**, so a later `alterparam` found no
    parameters. Fix: the frame measurements are control lines that the decks `.include` inside their
    .control block (signoff writes them in place; frames.py does the same).
31. **Linearity inputs a whole number of LSB apart hid the quantiser**: all five codes sat at the same
    phase of a code and the fit's residue read 0.004 LSB at every corner (signoff run of the linearity bench, five corners, before this fix). Fix: the
    four outer inputs sit -47.3, -23.6, +24.3 and +47.7 LSB from the centre.

32. **The retention deck lost its detector parameter** when the bench sources moved into one shared
    file (kp_sources.spi holds the detector's source): ngspice stopped on an undefined idet in the
    first clean-clone run of make test. Fix: the deck sets idet = 0 (its pixel sits in reset); rerun
    alone at ff: 0 bits wrong after 1 ms and 4 ms.

33. **The d_cosim bridge voids a frame now and then**: two of the thirty FPN seeds of the clean-clone
    run printed "time reversal in Icarus Shim VPI" (a time step rejected after the Icarus side had
    moved on) and signoff set them aside. XSPICE lowers TRTOL to 1 when A devices are present; the
    project's xtrtol = 7 (needed for CI's time) makes such rejections likelier. Tried: xtrtol = 1
    in the FPN deck's control block; 8 seeds ran clean, but the deck then ran about three times as
    long (some 34 minutes for 30 seeds on 8 cores), too long for CI, and the run was stopped before
    seeds 24 and 26; reverted. Open: the FPN row stays on signoff/pending; the 30 codes printed give
    11.2 LSB (sigma).

## Repairs of the first whole circuit

34. **The varactor made the operating point singular under mismatch.** The cap_var_hvt model's
    series resistance depends on voltage, so its incremental conductance can reach zero while the
    solver searches and its inner node p2 loses its DC path ("singular matrix ... xc1.p2" on some
    draws at ss; on another draw every mc_write frame fell back to a transient operating point).
    Fix: C_MOS is the pfet_hvt accumulation capacitor alone, W 7.4 L 8, flat within 10.6-13.6 %
    (C_INT 6.5-8.7 %) over 0.45-1.45 V at the five corners (front_cv); front_inj at ss on the
    sign-off's seeds and on draws 2 and 3 (30 samples each) ran with no abort and no failed
    operating point.
35. **A longer regular-Vt AZ device conducted more with VX below ground.** In this kit the nfet's
    threshold falls with L (halo implants): at VX = -0.4 V (ss) L 0.15 passes 1.0 nA, L 0.5 5.8 nA,
    L 1 8.1 nA, against 4.1 nA for the old lvt L 0.15 device. Fix: regular Vt at L 0.15; its
    on-resistance is 6.7 kOhm at 1.2 V of Vgs (ss) and VX settles from -0.4 V within 0.4 uV in
    200 ns (front_inj, five corners).
36. **The column comparators ran from COLON.** Each bit drew its amplifier, reference and inverter
    currents from the logic line. Fix: a header pfet (W 6 L 0.35) from VDD switched by COLON through
    the bit's own inverter supplies the comparator's rail VDDREAD; M24 grounds that rail and M23
    holds OUT low while COLON is low. mem_rw_mc, 30 seeds at each of the five corners: every read
    right, the weakest 1 at 2.52 times the reference (ss), OUT under 2 nV while COLON is low.
37. **L 0.15 logic in the column leaked at ff 70 C**: tens of nA in the inverters and 80 nA in a
    header at L 0.15. Fix: L 0.35 (the header leaks 25 fA).
38. **The comparator unit decks used an ideal AZ switch**, which hid the AZ device's charge. Fix:
    they use kp_sample's own device.
39. **The INT clamp loop had 8-14 degrees of phase margin** (stability bench, five corners; a 1 nA
    step into INT rang at about 800 kHz, decaying by about 0.6 a cycle, tt). Both of its poles sat
    on high-impedance nodes: INT on C_INT behind the follower (about 0.1 MHz at full-scale current)
    and CG behind an inverter in weak inversion, with about 100 of loop gain. Tried without success:
    wider or shorter inverter devices, a diode load on CG (90 degrees, but INT settles at 0.14-0.17
    V at ten times full scale), a Miller capacitor from CG to INT (rings worse), a second fast path
    with its own trip (the trips overlap over corners). Fix: CG is made the dominant pole with an
    nfet MOS capacitor and the inverter at L 1. That held from full-scale current up, and below it
    the margin fell again until a keep-alive joined it (note 63). The price is a first dip while CG
    slews up: at ten times full scale INT falls to 0.02-0.13 V and at a hundred times to -0.11 to
    -0.04 V, then sits at 0.31-0.40 V 50 us on (front_clamp on the leaves, five corners, commit
    8143bf2). The dip forward-biases no junction by more than 0.12 V and ends before the sample
    phase; overrange still reads 4095 at every corner.
40. **The noise bench read a leaking reset device as capacitance.** VRST and RST_N both sat at VDD, so
    the lvt reset pfet was at Vgs = 0 with 1 V across it, and C_INT taken as |I|/omega read 18.5 pF at
    ff 70 C. Fix: VRST at V_TOP less the pedestal and C from the imaginary part of each current:
    C_INT 734 fF at ff. The total did not move, because the reset and sampling terms together,
    kT (C_S + C_VX)/C_S^2, do not depend on C_INT.
41. **d_cosim's bridge cannot step back.** XSPICE hands d_cosim its inputs before the analog step to
    that time is accepted; when the step is rejected it calls d_cosim again at an earlier time, and
    Icarus, which has moved on, prints "time reversal" and voids the run. A digital clock (a gate ring
    with the analog inputs sampled on its falling edge) still gave six reversals in one FPN frame.
    Fix: kp_seq's outputs never depend on the column word, so Icarus runs kp_seq once into a
    d_source vector file (make seq), and after the run Icarus replays kp_seq's capture from the word
    the deck sampled 4 ns before the capture edge. FPN: 30 of 30 seeds measured (tt), and a frame
    costs about half as much as with the live bridge.
42. **A transient operating point left the sequence's lines unknown.** At 0 C the operating point
    failed (dynamic and true gmin stepping and source stepping) because idle bus lines, parked
    comparator and column nodes and the storage nodes have no DC path; the transient fallback left
    every d_source line at VDD/2 for the whole run, so dark, bright, window and overrange converted
    nothing at ss and sf. Fix: rshunt = 1e15 in every bench (1 fA a volt from each node to ground,
    below the real leakage everywhere), and the sequence presents kp_seq's reset levels at the
    operating point. dark at ss and sf then starts from a real operating point.
43. **Inputs set by VRST cannot reach high codes at ss**: the reset pfet cannot pull INT down to
    0.65 V at 1.6 V and 0 C. Fix: frame and linearity set their inputs by detector current over a
    fixed integration, VRST fixed, which also puts the detector current that the ramp carries
    during convert into the figure.
44. **Row-line RC adds time points.** Each sequencer line now passes a 1 kOhm driver and a pi model
    of a 19.2 mm met2 row wire (8.6 kOhm, 2 x 1.3 pF): about 50 % more accepted time points in a probe
    frame. Kept; 20 ns bridge edges would have saved 12 %.

45. **A latch flipped in one long time step.** dark at tt in a whole sign-off run fired twice,
    0.8 us apart, and stored the second code: in a quiet stretch ngspice took a 13 ns step in which
    Q went from 0 to 1.7 V with SET still at 3 mV, then fell back 25 ns later; the real set came at
    the crossing 0.8 us on. The same deck without HSPICE compatibility mode fired once, so the
    first pulse was the integrator's, not the circuit's. Fix: no step longer than 20 ns in the frame
    benches (tmax in kp_frame.spi); the deck then fires once, for about 33 % more run time.
46. **The linearity probe placed its window from a code it never converted.** At ss the probe's
    crossing lay below its window and it fired at once; at ff above it and it fired at force. The
    main window, placed from that code, forced every input (INL 9.5 LSB at ff, offset 63 LSB at ss
    in the first whole run of this bench). Fix: a probe that does not convert inside its window runs
    once more at the current corrected from its measured ideal; INL 0.64 LSB at ss, 0.29 at ff.

## Layout (kp_pixel)

47. **C_S over the comparator coupled the floating INT into the first stage.** The bottom plate took
    2.95 fF to NT and 2.0 fF to D2: extracted linearity INL 2.16 LSB, gain 0.960 and one frame
    forced (tt); deleting only those capacitors from the extraction gave 0.37 LSB. Fix: C_S over
    C_MOS, both on INT, with VX carried across in metal4 under the metal5 VSS shield.
48. **VX beside S1 and D2 delayed the decision**: 1.9 fF and 1.7 fF, a bright-pixel error of +16.4
    LSB (tt, extracted). Fix: VX alone on its tracks with only static nets beside it and a VSS
    column next to it; VX to S1 is 0.6 fF.
49. **The top bus line saw C_S's edge** once C_S moved: BUS11 to VX 11 aF against 10 aF allowed.
    Fix: a VSS metal2 line over the top bit, and the memory moved down; every bus line now reads 0
    aF (bus_coupling.py on the extraction).
50. **Magic's generated device cells and a reused build folder put devices in the wrong cell.** After
    gencell the current cell is the new device's, and `load` reused cells left by an earlier run.
    Fix: the script keeps the cell it builds in a variable, and make layout-draw empties
    build/layout first.
51. **DRC near the MIM and between stubs**: metal3 needs 1.34 um to capm, same-net metal1 stubs
    0.06 um apart and a port patch beside a via2 pad broke spacing, and kp_front and kp_sample failed
    alone on wells 0.04 um apart and small gate pads. Fix: columns kept clear of the plate, stubs
    bridged, track-high port patches, each row's well painted in every cell that has a device in it.
52. **The first drawing was 1786 um2 against a 900 um2 plan**, half of the comparator's height in
    routing channels. Compacted in seven steps to 37.7 x 34.5 um (1299 um2; signoff/kp_pixel.toml
    passes with the planted via fault caught in the clean-clone run of commit fa67468): memory pitch
    1.95 to 1.30 um with metal2 VSS straps in place of a tap row a bit, channel pitch 0.47 to 0.42
    um except beside VX and INT, channels reordered so VSS lies between D2 and VX (VX to D2 1.21 to
    0.86 fF; this note's couplings come from signoff extract of each step), the MIM generator's
    strip to metal4 cut so INT reaches the plate in metal3, and the rows' body diffusions tied to
    their taps in local interconnect, which removed four supply tracks. A metal3 VSS roof over the
    top two bits keeps BUS11 off C_S (2.7 aF without it). INT to NT rose 0.75 to 0.84 fF. The device
    cells alone take 580 um2; the column of C_S, the CG capacitor and the memory is 34.5 um tall,
    and beside C_S a 30 x 30 um core leaves 522 um2 for 300 um2 of comparator devices, a fill that
    rows and channels placed by hand do not reach.

## Crossed corners

`make crossed` ran each block's shortest benches once at five crossed corners (corners/crossed.toml):
ss_hot (ss 1.6 V 70 C), ff_hot_low (ff 1.6 V 70 C), ff_cold (ff 1.98 V 0 C), ss_rc_low (ss 1.6 V 0 C,
res and cap low) and ff_rc_high (ff 1.98 V 70 C, res and cap high). The table is the run at commit
8143bf2, on which the pixel benches (window, overrange, stability) use the extracted core and the
unit decks the schematic leaves. No block stopped working and no row was missed. The clamp's first
dip at a hundred times full scale goes below 0 V at ff_cold and ss_rc_low (note 39), and its
least margin at these corners is 73.1 deg (ff_rc_high, clamped with no photocurrent); the 55.9 deg
at ss_hot is the column's loop reading a 1. At ff_hot_low the reset and AD switches of that
commit leaked into INT; note 65 mends them, after which these crossed corners were not run again.
Earlier runs, at commits 37556fc, fa67468 and 060adb5, before the keep-alive, gave the same
verdicts.

| block | figure | ss_hot | ff_hot_low | ff_cold | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| kp_front | reset error, mV (front_reset) | -0.0067 | -0.0046 | -0.0027 | -0.0038 | -0.0047 |
| kp_front | clamp: INT after 50 us at 10x, V (front_clamp) | 0.390 | 0.377 | 0.315 | 0.360 | 0.342 |
| kp_front | clamp: first dip at 10x, V | 0.140 | 0.183 | 0.003 | 0.022 | 0.118 |
| kp_front | clamp: first dip at 100x, V | -0.025 | 0.015 | -0.123 | -0.118 | -0.035 |
| kp_front, kp_colbit | least phase margin, deg (stability) | 55.9 | 75.2 | 73.3 | 80.4 | 73.1 |
| kp_sample | AZ injection, worst of 30 samples, mV (front_inj; row at most 2) | -0.71 | -0.98 | -1.08 | -0.85 | -0.90 |
| kp_comp | current 50 mV before the crossing over the peak (comp_window) | 0.084 | 0.066 | 0.050 | 0.058 | 0.060 |
| kp_comp | dark pixel: one pulse after the crossing, delay us (comp_dark) | 0.48 | 0.20 | 1.06 | 1.18 | 0.49 |
| kp_mem, kp_colbit | stored 0 rise while the line steps to VDDB, mV (mem_rw; both bits read right) | 56 | 28 | 74 | 98 | 31 |
| pixel | window: before_ratio (row at most 0.1) | 0.078 | 0.069 | 0.058 | 0.061 | 0.063 |
| pixel | overrange: code (row 4095), one pulse in force | 4095 | 4095 | 4095 | 4095 | 4095 |
| pixel | write pulse width, ns (window) | 56.9 | 41.5 | 21.8 | 51.5 | 28.5 |

## Extracted core joined

53. **The first frame after power-up read 56-150 LSB high at sf on the extracted core.** Parked, the
    comparator's tail node NT has no DC path and sinks to whatever the park leaves (0.04 V at the
    operating point, 1.24 V after a frame, lower after a long integration). The extraction adds the
    input pair's well (14.5 fF to VSS) to NT, which slows its charge when EN rises. With EN on only
    two cycles before AZ opened, NT was still rising by 0.26 V as AZ opened and pushed VX up 50 mV
    through the input device's gate, and the pixel never crossed in its window (dark at sf on the
    extracted core, commit 0aa7376, rerun with these nodes saved). From 0 V, NT takes 0.49 us to
    settle within 10 mV at sf (the same deck at commit 3be5c49). Fix: kp_seq turns EN on eight
    cycles (1.6 us) before AZ opens, so NT settles from any parked level first (signoff sim of dark
    at sf on the extracted core, commit 3be5c49: 7.1 LSB, one pulse), and linearity's first frame
    now reads within 0.7 LSB of the same input one frame later (whole sign-off run of commit
    1b8b85f), so that bench lost its leading frames.

54. **Two mismatch draws at ss found no operating point on the extracted core**, so ngspice fell
    back to a transient one and left every sequencer line at half VDD for the whole run: mc_write's
    samples 12 and 25 (signoff sim at ss, commit 3be5c49) never fired and counted as misses
    (write_once 28 of 30). With gmin 1e-15 the Newton, gmin and source stepping all failed under the
    sign-off's ngspice settings; at 1e-14 both draws converge at once, and gmin then leaks VX and a
    storage node by about 0.01 pA (notes 5 and 18). Fix: gmin 1e-14 for every bench, and the frame
    scripts now stop with an error on a transient operating point instead of reporting a pixel that
    did not fire.

55. **A false write pulse at sf in linearity, on the extracted core** (whole sign-off run of commit
    1b8b85f). WRT rose twice 24 ns apart (n_wrt 2): 20 ns before the real set, with SET at 0.02 V,
    one 7.8 ns step took Q to 0.69 V and WRT to 1.38 V, and the next steps brought them back. In a
    long step the latch's middle state solves the step's equations, and the step control let it pass
    because the latch nodes hold a few fC, under the default 1e-14 C floor (chgtol). This is the
    flip of note 45, which the 20 ns longest step had only made rarer. Fix: chgtol 1e-16 for every
    bench. With it the same frames (that run's deck rerun to 162 us) write one pulse each, and the
    longest step goes back to 100 ns, which costs 4 % more time points there than the old settings;
    a whole-ramp typ takes 34 min on one thread (signoff sim at commit 76adae8).

56. **Where a frame's time goes.** On copies of the dark deck at tt with the extracted core (commit
    3be5c49, one ngspice thread), the twelve column bits take about 85 % of the time: 324
    transistors, each with five inner nodes (the kit's body resistor network and the schematic's nrd
    and nrs), against a pixel whose extracted devices carry neither nrd nor nrs. The deck took 37-45
    s whole and 4.7 s with the column replaced by 1 kOhm and 1.5 pF a bus line (an experiment only:
    the benches keep the column). A whole-ramp frame makes about 49 time points and 170 Newton
    iterations a code; device evaluation is 69 % of the time and the sparse solver 19 %. KLU saved 8
    % there but found no operating point for one mismatch draw at ss under gmin 1e-15; under gmin
    1e-14 and chgtol 1e-16 it takes the dark deck from 58.9 to 45.5 s, and all 30 draws of mc_write
    at ss and fpn at tt converge (signoff sim at commit 0ee9356 with KLU), so every bench now uses
    it, except the two .noise decks: ngspice refuses .noise under KLU, which voided the noise row in
    the clean-clone run of commit 1dcee92, and those decks set the sparse solver themselves.
    Dropping nrd and nrs from the column saved 12 % (dark at tt, paired runs at commit a515a06) and
    is not used, since the column's schematic keeps its diffusion resistance. Linearity's leading
    frames and fpn's window came down as well (signoff/pending, ci_time).

57. **Runs that read no word carried the column anyway.** Window, the linearity probe, mc_write's
    coarse frames and frame's probe and locating runs only find a crossing or measure the pixel's
    own supply, yet each simulated the twelve column bits (note 56). They now run the pixel alone
    (benches/include/kp_bus_drive.spi: each bus line driven from VBL to VDD through 300 Ohm onto
    its 1.5 pF), and every run that reads a word keeps the column. With signoff sim at tt, window
    went from 188 s (commit b53643f) to 30 s (commit 52bd916) with the same figures (before_ratio
    0.06284 and 0.06285). mc_write at ss takes 31 s a sample, where the clean-clone run of commit
    9dad7d4 took about 80 s a sample on a loaded machine (its run folders' times), and frame at tt
    takes 176 s. main_corners at tt moved from 3.73 LSB (that clean-clone run) to 3.88 LSB, since
    the locating run now places the input from a bus whose levels differ by the column's clamp;
    linearity's inl_lsb at tt is 0.2965 against 0.3021.

58. **The write pulse was 63.2 ns wide at ss on the extracted core** (window bench, clean-clone run
    of commit 9dad7d4), over the one-shot's 20-60 ns plan; the drawn wiring adds about 25 % to the
    delay halves' load (50.8 ns at ss on the schematic, comp_window). Fix: the delay halves'
    long devices shortened, MD1N from 8 to 6.5 um and MD2P from 4 to 3.3 um, each keeping its old
    slot in the drawn row so that the channels' tracks still fit. Drawn shorter in place, the
    devices moved the pins after them, and the channel router refused crossing legs in two
    channels; with the slots kept, a first drawing still ended the bottom n row's tap short of the
    left-edge VSS join, and LVS found a device reaching VSS only through the substrate. The tap now
    spans each device's slot. The window bench at commit 05f5d79 gives 28.4 (ff) to 51.6 ns (ss)
    on the extracted core, kp_pixel's sign-off passes, and mc_write at ss writes its code in 3 of
    3 samples.

## Real-number model

59. **EN's kick on INT is larger in the first frame after power-up.** The model bench's front run
    (seven pixels from the operating point) gave 1.29 fC at tt, but its conversion run's second and
    third frames asked for 0.67 fC, and a model with the one kick read those frames' V(INT) as AZ
    opens 0.75 mV (3 LSB) high. Parked, the tail node NT starts near ground at the operating point
    and near 1.2 V after a frame (note 53), so EN turning it on draws more charge from INT through
    the input devices the first time. Fix: the model keeps both kicks (enable_charge_first, then
    enable_charge), and the match run's first frame, which starts from the operating point, reads
    334 on transistors and in the model (signoff sim of the model bench at tt, working tree on
    commit 05f5d79).
60. **A pixel-alone run spent three quarters of its time on lines that nothing loaded.** The
    model bench's conversion run (three frames of the pixel alone in the frame harness) took 31 s
    at tt; without the twelve Gray row lines, which only the column loads, 23 s; with the bus lines
    also held at VBL instead of following the Gray code through 300 Ohm onto 1.5 pF, 5.8 s, with
    the write pulses within 20 ns and the staircase's currents within 1 % of the first run (the
    run's deck by hand at tt, before commit 05f5d79). Fix: the model bench's pixel-alone runs leave
    both out, since they read no stored code.
61. **The model's decisions inside a code came up to a code and a half late.** Icarus evaluates a
    forked task's arguments when the task starts, after the forking block has run on; the model
    scheduled each crossing inside the ramp's next step from a distance that the block then moved
    by half a step, so a crossing in the second half of a code waited for the next code's edge, and
    the transfer's fine run was not monotonic (codes 2049, 2048, 2050, 2049 as the input rose, tt).
    Fix: every forked task takes its arguments from variables that do not change after the fork;
    the fine run's own transitions then lie within 0.03 LSB of the interpolated ones at every
    corner. Icarus's $countones of an expression such as (b & a) also returned wrong counts; the
    model counts a variable.
62. **The datasheet stopped in the clean-clone run of commit 4b32abd.** Its script took INL from a
    transfer stepped at 0.25 LSB or finer, while the model bench writes 120 inputs spread over the
    range and 64 fine ones, each with its code before rounding. Fix: the script takes the
    transition levels with the bench's own arithmetic (benches/model_meas.py), and reads the droop
    tables as the model holds them, one for each bus level; the clean-clone run of commit 060adb5
    wrote the datasheet.

## Clamp loop at small currents

63. **The INT clamp loop had 11.9-38.1 degrees of margin while it held less than about full-scale
    current.** The stability bench held the clamp at 1, 10 and 100 times full scale only, the
    least current that reaches the clamp in the benches' 50 us. Once INT reaches the clamp it
    carries whatever the detector gives until the next reset, down to the 0.15 nA that the 1 GOhm
    shunt draws through the DI device with no photocurrent. Held there and at 0.3, 1 and 4 nA, the
    extracted core had 11.9 (fs) to 19.8 deg (ss) with no photocurrent and 32.0-79.7 deg at 4 nA
    (stability bench, five corners, commit cc3592a). The pixel held at the clamp with no
    photocurrent oscillated, 0.4-10.5 mV p-p on INT, and a 10 % step of 1 nA overshot on CG by 8-58
    % (front_clamp of commit 8143bf2 on the leaves of commit cc3592a, five corners). Cause: M3
    runs in weak inversion, so INT's pole (M3's gm over C_INT) falls in proportion to the clamped
    current, while the crossover (the inverter's gm over MC) stays where it is. Fix: a keep-alive.
    MB, a 16:1 copy of the inverter's pull-down M5, diode-connected from INT, is switched to VSS by
    MS while CG is up, so M3 carries at least 16 times the inverter's own current and the two
    frequencies keep their ratio at any clamped current and corner; MC is now W 4 L 4, which halves
    CG's slew time on an over-range step. On the extracted core: 68.7 deg (sf, no photocurrent) to
    120.3 deg over every clamp point and corner (stability bench, commit 8143bf2; at fs and a
    hundred times the loop gain is 0.93, so there is no crossover). On the leaves the held pixel
    shows no ripple and the step overshoots by 2.1 % at most (front_clamp, commit 8143bf2). Tried
    first, on the leaves in a deck of the clamp alone that is not kept: a sink biased by VBDI and
    switched by CG, whose current followed the DI device's bias rather than the loop's, and the
    copy of M5 below its switch, whose gate is inverted over the whole swing: 55 fF more on INT and
    C_MOS flat within 15.6 % at ff against 13.6 %. Diode-connected above its switch the copy floats
    when off (front_cv 10.9-12.8 %, commit 8143bf2), but its diffusions leak: the front end draws
    2.8 pA from INT at 0.45 V and 3.3 pA at 1.45 V at ff 70 C, against 0.5 and 0.6 pA before,
    where the shunt draws 150 pA with no photocurrent (front_clamp on the leaves, commits 8143bf2
    and cc3592a). MS's length trades that leakage against the first dip: with MS at L 0.5, 2 and
    8 the front end draws 2.9, 2.4 and 1.5 pA from INT at 0.45 V at ff 70 C, L 8 deepens the dip at
    a hundred times full scale by 6 mV, and the least margin at sf moves by under 2 deg (the deck of
    the clamp alone, not kept, on the working tree of commit 44d0073). A pixel that comes down to
    the clamp with no photocurrent dips once, up to 77 mV below its level, while the switch turns
    on ahead of M3 (0.29-0.32 V at tt, ff and fs; none at ss and sf; front_clamp, commit 8143bf2).
    The stability bench breaks the loop at the inverter's output, since the follower and the switch
    both hang on CG; on the old clamp it gives the margins of the break at M3's gate. Drawn in the
    room that the smaller MC frees below C_S, the core keeps its size. The generator gives each of
    MB's fingers its own gate pad, joined in metal1 with the INT drain, and MB's INT via2 stops 0.13
    um short of the capacitor layer, which via2 may come no nearer than 0.1 um.

64. **The model held its node in reset at ss and sf once the keep-alive was drawn.** In the
    clean-clone run of commit 11d73cf the model bench gave no value at ss and sf: every model code
    read 55, and the transistor windows placed from them missed. With MB on INT, the front run's
    fit of the reset step against the DI current moved (slope -11.3 ns against -8.8 ns at ss,
    commit baea935), which put the reset switch's release 0.64 ns (ss) and 0.98 ns (sf) ahead of
    RST_N's edge at the pixel. The model waited #(reset_delay), and Icarus takes a negative delay
    as an enormous one, so the node never left reset. Fix: the model starts the node at the edge,
    as if it had integrated over the release's lead; tests/test_model_meas.py runs the model with
    reset_delay -3 ns and checks V(INT) as AZ opens (the old model fails it). The model bench at
    ss and sf then gave model_match 1 LSB and the transistor codes 337-3801 against the model's
    337-3800 (signoff sim at ss and sf, commit 11d73cf with this note's fix).

## Off switches at the lowest supply

65. **At 1.6 V the reset switch and the AD switch's p half stayed partly on.** Both were lvt
    pfets, L 0.35, held off by a gate at VDD with their sources near V_TOP (VRST and RAMP), so at
    1.6 V the off gate stood only 0.15-0.16 V above the source. At ff 70 C they put 5.0 nA and 10.4
    nA into INT held at 0.45 V, and 0.8 and 2.0 nA at 1.37 V (off_leak at ff 1.6 V 70 C on the
    leaves of commit 493e92d). The supply bench (benches/supply.py) integrates 1 to 15.6 nA for 50
    us on the extracted core at 1.6 V and at 1.98 V and compares the swings, each less its dark
    pixel's: at commit 493e92d the swing at 1.6 V was 0.32 of that at 1.98 V at 1 nA and 0.57 at
    full scale at ff 70 C (68.3 % off), and 8.4 % off at tt 70 C; the row supply_swing allows 5 %,
    the spread that the specification allows the converter's gain between corners. The crossed
    corner ff_hot_low had found the reset device's 5.0 nA (commit 8143bf2) and set the corner aside.
    Cause: at L 0.35 the lvt pfet's threshold is low and falls further with the drain's voltage, and
    at 1.6 V no gate level above VDD is at hand. Fix, on the leaves and the drawn core:
    - the AD switch's p half is lvt at L 1.3, W 12 in three 4 um fingers: 56 pA into INT at 0.45 V
      and 35 pA at 1.37 V at ff 1.6 V 70 C (off_leak); its n half is W 2 (was 1). R_on over 0.4-1.5
      V is at most 11.4 kOhm, at ss, against 12.5 kOhm before (sample_ron at the five corners, and
      a copy of the deck on the leaves of commit 493e92d);
    - the reset is a CMOS switch: a standard-Vt p half, W 1.26 in two fingers, L 0.15, and an lvt
      n half, W 0.42, L 0.15, whose gate RST a local inverter (L 0.35) makes from RST_N. The p half
      puts 89 pA into INT at 0.45 V and 3 pA at 1.37 V (off_leak). It carries VRST near V_TOP and
      0.95 V, the n half 0.5-0.95 V; at every corner the reset settles within 1 uV of V_TOP less
      the pedestal from 0.3 V, within 4.4 uV of 0.95 V and within 1.1 uV of 0.65 V, where the lvt
      device had left 0.65 V 1.2-13.9 mV short at ss and sf (front_reset, five corners, against a
      copy of the deck on the leaves of commit 493e92d);
    - drawn: the AD switch's p half ends the upper p row, which grows 2 um taller; the clamp's
      inverter p device moves to the lower p row; the reset switch and its inverter sit under C_S's
      lower edge, between C_MOS's VSS line and CG's capacitor, in a VDD well that keeps 1.27 um
      from C_MOS's VSS well, tied to INT by the INT column's track and to VDD by a drop onto the
      upper p row's tap. The core is 37.7 x 36.35 um (1370.4 um2, was 1298.8; signoff run
      signoff/kp_pixel.toml, DRC and LVS clean).
    At park, where AD falls and AZ closes on VX, VREF's source now peaks at 8.6 uA at ss (frame at
    ss, clean-clone run of commit b56ccb7) against 5.3 uA before (frame at ss on commit 493e92d),
    after the word is stored; the charge that the larger p half leaves on INT as it turns off is
    the likely cause, not checked on its own.
    On the extracted core the supply row's worst is now 1.90 % (ff 70 C) and at most 0.38 %
    elsewhere (signoff sim at tt, ss and ff, 0 and 70 C, on the working tree of commit 493e92d
    with this note's fix); the skewed fs corner at 1.6 V and 70 C, which the specification does not
    name, gives 7.6 %. Attempts, on the leaves, before these: (1) the AD p half at L 1, W 10 in five
    2 um fingers, 4.5 % at ff 70 C: in this kit's model a narrow lvt finger leaks more a micron
    than a wide one (W 10, L 1 leaks 199 pA at 0.45 V in five fingers and 62 pA in two); (2) the
    reset's p half alone, as a standard pfet or as an lvt pfet at L 0.5-1.5: the first leaves INT
    160-230 mV short of 0.65 V at ss and sf after the reset's 2 us, and the lvt one that reaches it
    (L 0.5, W 4) leaks 0.38 nA at 0.45 V at ff 70 C (these device figures from scratch decks of the
    devices alone, not kept); (3) the reset's p half at W 0.42: 0.95 V settled within 13.6 uV at
    ss against 3.8 uV before (front_reset), hence W 1.26. A short n row for the reset's n half
    and inverter beside the lower p row, planned on paper first, left no free track in the channel
    below for VRST and RST, so they moved under C_S.

66. **A latch flipped in one 51 ns step at ss.** With note 65's core, the model bench's match
    run at ss wrote two pulses for its 8.8 nA input, 47 ns apart: 1.5 mV before the crossing
    ngspice took a 51 ns step at whose end WRT stood at 1.36 V, and 6 ns later it was back at 0 V;
    the real pulse came 46 ns after that (signoff sim model at ss on the working tree of commit
    493e92d with note 65's fix; model_match 40 LSB, one miss). The same deck fired once with no
    step longer than 50 ns, with trtol 1, or with reltol 2e-4. Fix: no step longer than 50 ns, a
    quarter code, in every frame bench (tmax in kp_frame.spi, 100 ns before); the dark deck at tt
    ran 7 % longer (112.4 s against 104.7 s, four decks side by side on 8 cores), and the decks
    with trtol 1 and reltol 2e-4 were still running when it had finished.

## Open problems

- The drawn core is 37.7 x 34.5 um (1299 um2) against a 30 x 30 um plan (note 52, signoff/pending).
- A firing pixel kicks VREF by 4.5-6.5 mV through its 1 kOhm source (comp_window at the crossed
  corners, commit fa67468; 0.4-2.1 mV before the step control of note 55 resolved the spike), and
  AZ closing on VX at park by up to 8.6 mV at ss (note 65): to check with a column of pixels
  sharing VREF.
- A stored '0' rises 28-98 mV while its bus line steps from VBL to VDDB (mem_rw at the crossed
  corners), through the write device's overlap: harmless against the read's threshold.
- The clamp's first dip reaches 0.003 V at ten times full scale and -0.12 V at a hundred times at
  ff_cold before INT settles (notes 39 and 63, crossed corners).
- At 1.6 V and 70 C the off reset and AD switches still put a little into INT: at ff the swing
  at 1.6 V is 1.9 % short of that at 1.98 V at 1 nA (row supply_swing, at most 5 %), and at the
  skewed fs corner, which the specification does not name at 1.6 V, 7.6 % (note 65).
- Conversion energy is about 1.0 nJ at ff and fs against 0.45 nJ at tt (the model bench at each
  corner, working tree on commit 05f5d79); the energy row is judged at tt only. The pixel's own
  share in convert (energy_pixel_convert_nj) is 0.45 and 0.53 nJ there against 0.20 nJ at tt; the
  rest was not split further.
- The flow times its fast corner on the kit's ff view at 1.95 V and -40 C, the fastest the kit
  gives, 30 mV below the IP's top supply.
- The conversion energy includes the column's Gray pre-drivers, about 0.16 nJ a frame at tt, since
  they run on the column supply; only the bus drivers' own supply VDDB is left out.
- kp_seq sets a line's idle level and then its phase's level on the same clock edge, so an
  event-driven bench sees a pulse of zero width on those lines at each edge. The registers and
  the synthesised logic hold one value; the model and the logic bench act only on real changes.
- Between frames that follow each other with start held, RST_N stays low for 11 cycles, the done
  cycle and the 10 reset cycles (logic bench).
