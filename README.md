# Kaipix

Kaipix is a SKY130 hard IP for an infrared digital-pixel readout: one pixel with a direct-injection
front end, bottom-plate sampling, a power-self-adaptive pulse comparator and twelve 3T dynamic bits
on a Gray bus, forming a 12-bit in-pixel single-slope ADC (1.0 V of integration swing in 4096 codes
of 200 ns), and its column read path (a Gray driver and a current comparator a bit), sequenced by a
SystemVerilog conversion sequencer. The specification, architecture and plan review it answers are
kept beside the project ("Kaipix specification", "Kaipix architecture", "Kaipix plan review").

## Block diagram

```
 detector: I_det || 1 GOhm    V_TOP ramp        VREF              kp_seq (SystemVerilog; Icarus writes its
        |                        |               |                  |  sequence for the decks)      ^ OUT[11:0]
   DET -+- kp_front ---INT--- kp_sample ---VX--- kp_comp --WRT--> kp_mem --BUS[11:0]-- kp_column --+
        DI nfet, reset,       AD: RAMP->INT      pulse comparator:  twelve 3T bits     twelve kp_colbit:
        clamp loop (CG        AZ: VX->VREF       VX-gated first     (write, storage,   Gray driver (VDDB/VBL),
        compensated), C_MOS   (nfet only)        stage, capped      read devices)      regulated-clamp current
        (pfet accumulation),                     crowbar, NOR latch,                   comparator behind a
        C_S (cap_mim_m3_1)                       one-shot WRT                          COLON-switched header
```

The pixel core is kp_front, kp_sample, kp_comp and kp_mem, drawn as one Magic cell, kp_pixel
(layout/kp_pixel.tcl, `make layout`, 37.7 x 34.5 um), which is extracted flat and simulated in every
pixel row. Its schematic level is netlist/kp_pixel.spice. Only the noise deck, which drives INT and
VX directly, runs on the leaves' schematics. The column is twelve kp_colbit with 1.5 pF a bus line
(netlist/kp_column.spice) and stays schematic. Each leaf is an xschem schematic in xschem/, exported
to netlist/ by `make netlists`. Benches are plain ngspice decks in benches/, with three command
benches (benches/frames.py for frame, linearity and mc_write, and benches/stability.py). The decks
take kp_seq's sequence from Icarus through d_source, and kp_seq's capture of the column word is
replayed after each run (doc/design-notes.md, note 41). doc/design-notes.md keeps each design
failure and its fix, and doc/design_review.rst answers each review finding.

![layout of kp_pixel](doc/layout.png)

## Results

From one `.ci/run` (which runs `make test`) on a clean clone of commit fa67468, 2026-12-20, 8 cores,
CI=true, no HOME: 51.6 minutes and 263.0 core-minutes, against the project's CI budget of 30 minutes and 150
core-minutes (signoff/pending, ci_time). `signoff run signoff/kp_pixel.toml` ended SIGNOFF PASS: the drawn core
has no DRC error, matches its schematic in LVS, and the largest coupling from a bus line to VX in
its extraction is 0 fF (area 1299 um2). `signoff run signoff/kaipix.toml` ended SIGNOFF OPEN; its
table, as signoff wrote it (spec/table.md), follows. Every pixel row ran on the extracted core
beside the column's schematic, which is why signoff's status reads "on the schematic"; the noise
row alone ran on the leaves' schematics. The model, logic and flow rows are not built yet. A later
run on a clean clone of commit 9dad7d4, with the KLU solver in every deck but the .noise ones,
took 42.1 minutes and 206.6 core-minutes and ended the same way.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Codes at five inputs off the corner's straight-line fit, 128-code window | at most 2 | 0.5732 | LSB | fs | 0.0738 | 0.5732 | met on the schematic |
| Offset before correction: fit at the window centre less the ideal code | at least -40, at most 40 | 7.112 | LSB | sf | 0.568 | 7.112 | met on the schematic |
| Gain at tt, codes per LSB of input | at least 0 | 1.0021 |  | tt | 1.0021 | 1.0021 | met on the schematic |
| Gain at ss, codes per LSB of input | at least 0 | 0.99995 |  | ss | 0.99995 | 0.99995 | met on the schematic |
| Gain at ff, codes per LSB of input | at least 0 | 0.99272 |  | ff | 0.99272 | 0.99272 | met on the schematic |
| Gain at sf, codes per LSB of input | at least 0 | 1.0041 |  | sf | 1.0041 | 1.0041 | met on the schematic |
| Gain at fs, codes per LSB of input | at least 0 | 0.99747 |  | fs | 0.99747 | 0.99747 | met on the schematic |
| Pixel supply current, ramp 50 mV above the crossing, over the crossing peak | at most 0.1 | 0.06394 |  | fs | 0.05648 | 0.06394 | met on the schematic |
| Pixel supply current, ramp 50 mV below the crossing, over the crossing peak | at most 0.1 | 0.0001881 |  | fs | 2.5e-06 | 0.0001881 | met on the schematic |
| Share of 30 mismatch samples that fire exactly one write pulse (29 of 30 needed) | at least 0.966 | 1 |  | ss, mean of 30 samples | 1 | 1 | met on the schematic |
| 1 where a one-pulse sample stores its crossing's Gray value within +-1 LSB (other samples count in write_once) | at least 1 | 1 |  | ss sample 1 | 1 | 1 | met on the schematic |
| Midscale code spread over 30 mismatch samples at typical (1% of full scale) | at most 40.96 | 11.506 | LSB | tt, sigma of 30 samples | 11.506 | 11.506 | met on the schematic |
| Bits of a stored word read wrong after a 1 ms hold | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic |
| Integration-node noise at 70 C, .noise plus kT/C, an estimate | at most 250 | 147.18 | uV | ff temp=70 | 131.4 | 147.18 | met on the schematic |
| Conversion energy less the Gray-bus drive, from the model | at most 0.6 |  | nJ |  |  |  | not measured |
| Mean pixel current over a full-scale ramp over its peak, from the model | at most 0.1 |  |  |  |  |  | not measured |
| Model code against the transistor code at the same inputs, worst | at most 2 |  | LSB |  |  |  | not measured |
| Whole ramp at typical: word read through the column and sequencer less the ideal code | at least -40, at most 40 | 3.9 | LSB | tt | 3.9 | 3.9 | met on the schematic |
| 1 where exactly one write pulse fired and the word read equals the bus at its edge | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole chain over a ramp window at every corner: word read less the ideal code | at least -40, at most 40 | 7.05 | LSB | sf | 0.81 | 7.05 | met on the schematic |
| 1 where each frame's word, Gray 101010101010 and 010101010101, reads back as written | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Least phase margin over every feedback loop of the IP, each at its worst operating point | at least 45 | 55.668 | deg | ff | 55.668 | 87.359 | met on the schematic |
| Checks failed by the sequencer's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown (X or Z) after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Bits of a stored word read wrong after a 4 ms hold | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic (stretch) |
| Model dynamic range: full swing over read noise | at least 74 |  | dB |  |  |  | not measured (stretch) |
| Ten times full-scale current: the last 32 codes and force store 4095 | at least 4095, at most 4095 | 4095 |  | tt | 4095 | 4095 | met on the schematic |
| That pixel fires exactly one write pulse, in force | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| A dark pixel (0.05 V of swing) reads its own code near the pedestal: word less ideal | at least -40, at most 40 | 7.26 | LSB | sf | 1.458 | 7.26 | met on the schematic |
| That pixel fires exactly one write pulse, in convert, and the word read equals the bus at WRT's fall | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Each of the five linearity inputs fires exactly one write pulse, in convert | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Each FPN sample fires exactly one write pulse, in convert, so its code is its crossing's | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The window's pixel fires exactly one write pulse, in convert | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| A bright pixel (0.8 V swing, VX far above VREF after AD) writes its own code: word less ideal | at least -40, at most 40 | 7.31 | LSB | sf | 0.86 | 7.31 | met on the schematic |
| That pixel fires exactly one write pulse, in convert (not at RLAT's fall) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The drawn core's own configuration (signoff/kp_pixel.toml) in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest coupling capacitance from one Gray bus line to VX in the extracted core | at most 0.01 | 0 | fF | tt | 0 | 0 | met |

## Use

Set-up: this machine's image has ngspice, xschem, Magic, Netgen, Icarus Verilog and the sky130A kit
under $PDK_ROOT; `bash .ci/run` installs the rest (make, Python's numpy) where missing. Then:

```
make typ VIN=0.35          # whole pixel and column at typical, all 4096 codes: code, ideal, error
make corners VIN=0.35      # the same at the five corners
make mc SEEDS=30 VDD=1.6   # the whole chain over fixed-seed mismatch samples, 256-code window
make layout                # draw the pixel core, extract it, print each bus line's coupling to VX
make netlists              # export the xschem leaves to netlist/
make unit BENCH=comp_window CORNER=ss   # one deck of benches/unit/ at one corner
make crossed               # each block's shortest benches at the crossed corners (outside CI)
```

The test command, which CI runs through `.ci/run`:

```
make test                  # the measurement scripts' tests, then signoff run on each configuration
```

`make test` draws the core, runs tests/test_frame_meas.py and tests/test_loop_margin.py, prints
signoff/pending, and runs `signoff run signoff/kp_pixel.toml` (DRC, LVS, extraction and the bus
coupling row of the drawn core) and `signoff run signoff/kaipix.toml` (every row of the
specification). `make model`, `make logic` and `make datasheet` stop with an error: those parts are
not built yet, and signoff/pending lists them.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It judges
the rows of the locked limits (signoff/kaipix.limits.toml, an unchanged copy of the specification's
lock) and the project's own rows (signoff/kaipix.toml) from fresh simulations. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in signoff/pending; it is not a sign-off.
