# Kaipix design notes

Each design failure met while building the IP: what was seen, its cause, and the fix. Figures are
from schematic simulation (ngspice, sky130A), named with the bench or unit deck and the corner that
showed them. Unit decks live in benches/unit/ and run under `signoff sim` with a configuration that
lists the block alone.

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
   0.4-1.5 V at every corner.
5. **ngspice's default gmin leaked the floating VX.** 1e-12 S on each junction drew about 1.5 pA
   from VX: a 16 LSB crossing error at tt that grew with crossing time. Fix: gmin = 1e-15 for every
   bench (signoff/kaipix.toml, [spice] options).

## Comparator (kp_comp)

6. **A 0.75 V drop from VDD to VREF starved the first stage** (2.8 nA at tt, picoamps at ss): the
   pfet_01v8 threshold is 0.9-1.0 V at these currents. Fix: VREF = VDD - 1.2 V (comp_window).
7. **A false current after firing** came from trapezoidal ringing (+-6 uA on VDD, +-20 mV on logic
   nodes). Fix: method = gear in every bench.
8. **Crossing delay 2.2 us at tt** (the offset budget allows about 1.6 us at ss, R9): the second
   stage tripped 0.3 V above the first stage's balance point. Fix: lvt pull-down M7, a smaller M6,
   a wider tail; 0.88 us tt, 1.19 us ss, 1.34 us sf (comp_window). A wider M7 made it slower (the
   load on S1 outweighed the lower trip) and was reverted.
9. **Offset sigma 2.98 mV** with a 5/3 pair and 0.6/8 mirror (limit 2.5 mV). Fix: pair 6/3, mirror
   0.6/16: 2.32 mV tt, 2.35 mV ss (comp_offset, 30 seeds).
10. **25-90 nA idle at ff and fs 70 C** from L = 0.15 um logic at Vgs = 0. Fix: L = 0.35 um logic
    and driver, L = 0.5 um tail cut: 1.6-1.7 nA with EN = 0 (comp_window).
11. **The charge on VX at auto-zero depended on the offset's sign.** With EN = 1 and AZ on, the
    offset drove S1 to either rail, so M1's gate charge at auto-zero differed from that at the
    crossing (decision sigma 4.39 mV at INT, ss). Fix: RLAT also holds S1 low (MK1B): 2.84 mV.
12. **A bright pixel could fire at once after AD rose** (second review, case 1): with the tail cut
    off by VX far above VREF, nothing restored a stage output left near trip. Fix: kp_seq pulls EN
    low in pedestal cycle 1 (both outputs parked) and keeps RLAT high until pedestal cycle 4; the
    first-stage output is held low by its mirror device while the tail is off, and comp_hold shows
    no write in 300 us with VX 0.69 V above VREF at every corner.

## Memory (kp_mem) and column bit (kp_colbit)

13. **The column reference from VBP = VDD - 0.75 V gave nanoamps** (|Vt| of the narrow pfet is about
    1 V) and the bus collapsed. Fix: VBP = VDD - 1.3 V, which also narrows the unit current's spread
    over corners to about 2.3 times (mem_rw).
14. **The first clamp, an amplifier with diode loads, failed**: slow start-up and +-50 mV offsets over
    corners, 60-120 mV of bus swing at sf. Fix in the first cut: a replica-biased source-follower clamp
    with a standing bus sink.
15. **An nfet W 0.42 / L 20 um aborted the ss run** (BSIM4: Pclm negative). Fix: no device that long.
16. **A mirror of unequal device widths was 40 % off** and every '0' read as '1'. Fix: identical unit
    fingers, each its own instance (own mismatch draw).
17. **Retention droop in simulation was mostly gmin**: about 1.2 pA against 0.07 pA of real leakage at
    ff 70 C (write device off at Vgs = -0.3 V: 0.01 pA channel, 0.06 pA junction). Fix: gmin 1e-15.
18. **The first-cut column comparator failed mismatch**: tt, 30 seeds, 2 of 30 read '0' as '1'; the
    reference spread 0.03-0.79 uA, because the threshold was a small difference of two large copies
    of the standing current. (Second cut: see below.)

## Benches and logic

19. **d_cosim carries at most 32 bits a Verilog port.** A 34-bit output vector hung the Icarus bridge
    and lost its top bit through Verilator (probe decks with known patterns). Fix: kp_seq_cosim has
    one 27-bit input port and two output ports (21 and 13 bits), listed as one output node list;
    nodes go MSB first.
20. **ngspice's control language took `>` as a redirection**, so comparisons wrote files. Fix: gt, lt,
    ge, le, eq in every control script.
21. **A whole frame ran at 29 ms a time point** (about 44 points a code, 680 transistors of which 588
    were the twelve first-cut column bits). XSPICE's bridges cut TRTOL to 1; xtrtol = 7 restores the
    usual value (124 s against 197 s for the same frame); bypass saves 12 %. The column bit's device
    count is the main lever (second cut).
