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
(layout/kp_pixel.tcl, `make layout`, 37.7 x 36.35 um), which is extracted flat and simulated in every
pixel row. Its schematic level is netlist/kp_pixel.spice. Only the noise deck, which drives INT and
VX directly, runs on the leaves' schematics, in the noise row and inside the model bench. The column is twelve kp_colbit with 1.5 pF a bus line
(netlist/kp_column.spice) and stays schematic. Each leaf is an xschem schematic in xschem/, exported
to netlist/ by `make netlists`. Benches are plain ngspice decks in benches/, with command benches
for frame, linearity and mc_write (benches/frames.py), stability (benches/stability.py), the
integration at 1.6 V against 1.98 V (benches/supply.py) and the model (benches/model.py). Runs that read no word leave the column out (design notes, note 57).
The decks take kp_seq's sequence from Icarus through d_source, and kp_seq's capture of the column
word is replayed after each run (doc/design-notes.md, note 41). doc/design-notes.md keeps each design
failure and its fix, and doc/design_review.rst answers each review finding.

The real-number SystemVerilog model of the pixel and column (model/kp_pixel_model.sv) reads its
parameters from one file a corner, which the model bench (benches/model.py) writes from short
runs of the extracted core and a column bit at that corner. The bench then runs the model over
the 4096-code transfer with kp_seq in Icarus, converts three inputs on transistors in short
windows to compare, and gives the conversion energy, the current profile, the dynamic range and
INL and DNL. kp_seq (logic/kp_seq.sv) has a self-checking bench around the model and a reset test
in logic/tb/, and goes through the stock OpenROAD flow on sky130_fd_sc_hd with logic/flow/run.sh,
which times the routed result at the slow and fast corners with a 5 % derate. The kit's fastest
standard-cell view is at 1.95 V and -40 C, 30 mV below the IP's top supply.

![layout of kp_pixel](doc/layout.png)

## Results

From one `.ci/run` on a clean clone of commit 6fdd9f2, 2026-12-21, 8 cores, CI=true, no HOME,
which exited 0: `make test` and then `make datasheet` took 47.1 minutes and 223.8 core-minutes,
against the project's CI budget of 30 minutes and 150 core-minutes (signoff/pending, ci_time).
The run of commit b56ccb7 (39.1 minutes, 167.5 core-minutes) gave the same table.
`signoff run signoff/kp_pixel.toml` ended SIGNOFF PASS: the drawn core has no DRC error, matches
its schematic in LVS, and the largest coupling from a bus line to VX in its extraction is 0 fF
(area 1370 um2). `signoff run signoff/kaipix.toml` ended SIGNOFF PASS; its table, as signoff wrote
it (spec/table.md), follows. Every pixel row ran on the extracted core, most of them beside the
column's schematic, which is why their status reads "on the schematic" (the window and supply
benches leave the column out); the noise row alone ran on the leaves' schematics. The model rows come from the real-number model, with parameters from the
extracted core and the column's schematic at each corner, and the logic and flow rows from kp_seq
in Icarus and in the stock flow. The stability row holds the INT clamp from no photocurrent to a
hundred times full scale, and the column's bus clamp reading a 0 and a 1. doc/datasheet.md,
written by `make datasheet` in the same run, gives every row's limit, min, typ at tt and max with
the view it was simulated on, the pins with their bench levels, the phase table and the plots:
the model's transfer and INL with the transistor codes, supply current, FPN histogram, retention
droop and layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Codes at five inputs off the corner's straight-line fit, 128-code window | at most 2 | 0.5388 | LSB | ff | 0.0469 | 0.5388 | met on the schematic |
| Offset before correction: fit at the window centre less the ideal code | at least -40, at most 40 | 7.035 | LSB | sf | 0.241 | 7.035 | met on the schematic |
| Gain at tt, codes per LSB of input | at least 0 | 0.99338 |  | tt | 0.99338 | 0.99338 | met on the schematic |
| Gain at ss, codes per LSB of input | at least 0 | 1.0039 |  | ss | 1.0039 | 1.0039 | met on the schematic |
| Gain at ff, codes per LSB of input | at least 0 | 1.0014 |  | ff | 1.0014 | 1.0014 | met on the schematic |
| Gain at sf, codes per LSB of input | at least 0 | 0.99539 |  | sf | 0.99539 | 0.99539 | met on the schematic |
| Gain at fs, codes per LSB of input | at least 0 | 1.0057 |  | fs | 1.0057 | 1.0057 | met on the schematic |
| Pixel supply current, ramp 50 mV above the crossing, over the crossing peak | at most 0.1 | 0.06415 |  | ff | 0.05561 | 0.06415 | met |
| Pixel supply current, ramp 50 mV below the crossing, over the crossing peak | at most 0.1 | 0.0001916 |  | fs | 5.494e-06 | 0.0001916 | met |
| Share of 30 mismatch samples that fire exactly one write pulse (29 of 30 needed) | at least 0.966 | 1 |  | ss, mean of 30 samples | 1 | 1 | met on the schematic |
| 1 where a one-pulse sample stores its crossing's Gray value within +-1 LSB (other samples count in write_once) | at least 1 | 1 |  | ss sample 1 | 1 | 1 | met on the schematic |
| Midscale code spread over 30 mismatch samples at typical (1% of full scale) | at most 40.96 | 9.1707 | LSB | tt, sigma of 30 samples | 9.1707 | 9.1707 | met on the schematic |
| Bits of a stored word read wrong after a 1 ms hold | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic |
| Integration-node noise at 70 C, .noise plus kT/C, an estimate | at most 250 | 162.23 | uV | ff temp=70 | 141.36 | 162.23 | met on the schematic |
| Conversion energy less the Gray-bus drive, from the model | at most 0.6 | 0.4498 | nJ | tt | 0.4498 | 0.4498 | met on the schematic |
| Mean pixel current over a full-scale ramp over its peak, from the model | at most 0.1 | 0.01483 |  | tt | 0.01483 | 0.01483 | met on the schematic |
| Model code against the transistor code at the same inputs, worst | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Whole ramp at typical: word read through the column and sequencer less the ideal code | at least -40, at most 40 | 3.61 | LSB | tt | 3.61 | 3.61 | met on the schematic |
| 1 where exactly one write pulse fired and the word read equals the bus at its edge | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole chain over a ramp window at every corner: word read less the ideal code | at least -40, at most 40 | 7.37 | LSB | sf | 0.83 | 7.37 | met on the schematic |
| 1 where each frame's word, Gray 101010101010 and 010101010101, reads back as written | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Least phase margin over every feedback loop of the IP, each at its worst operating point | at least 45 | 68.638 | deg | sf | 68.638 | 81.772 | met on the schematic |
| Checks failed by the sequencer's self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown (X or Z) after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner with a 5% derate | at least 0 | 0.876 | ns | tt | 0.876 | 0.876 | met |
| Worst setup or hold slack at the fast corner with a 5% derate | at least 0 | 0.204 | ns | tt | 0.204 | 0.204 | met |
| Bits of a stored word read wrong after a 4 ms hold | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic (stretch) |
| Model dynamic range: full swing over read noise | at least 74 | 75.069 | dB | ff | 75.069 | 76.825 | met on the schematic (stretch) |
| Ten times full-scale current: the last 32 codes and force store 4095 | at least 4095, at most 4095 | 4095 |  | tt | 4095 | 4095 | met on the schematic |
| That pixel fires exactly one write pulse, in force | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| A dark pixel (0.05 V of swing) reads its own code near the pedestal: word less ideal | at least -40, at most 40 | 7.232 | LSB | sf | 1.259 | 7.232 | met on the schematic |
| That pixel fires exactly one write pulse, in convert, and the word read equals the bus at WRT's fall | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Each of the five linearity inputs fires exactly one write pulse, in convert | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Each FPN sample fires exactly one write pulse, in convert, so its code is its crossing's | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The window's pixel fires exactly one write pulse, in convert | at least 1 | 1 |  | tt | 1 | 1 | met |
| A bright pixel (0.8 V swing, VX far above VREF after AD) writes its own code: word less ideal | at least -40, at most 40 | 7.63 | LSB | sf | 0.9 | 7.63 | met on the schematic |
| That pixel fires exactly one write pulse, in convert (not at RLAT's fall) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Integrated swing at 1.6 V against 1.98 V, 1 to 15.6 nA, dark subtracted: worst difference | at most 5 | 1.895 | % | ff temp=70 | 0.134 | 1.895 | met |

The drawn core's own configuration (signoff/kp_pixel.toml) in the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest coupling capacitance from one Gray bus line to VX in the extracted core | at most 0.01 | 0 | fF | tt | 0 | 0 | met |

## Use

Set-up: this machine's image has ngspice, xschem, Magic, Netgen, Icarus Verilog, OpenROAD's flow
(under $FLOW_HOME) and the sky130A kit under $PDK_ROOT; `bash .ci/run` installs the rest (make,
Python's numpy and matplotlib) where missing. Then:

```
make typ VIN=0.35          # whole pixel and column at typical, all 4096 codes (about 25 minutes): code, ideal, error
make corners VIN=0.35      # the same at the five corners
make mc SEEDS=30 VDD=1.6   # the whole chain over fixed-seed mismatch samples, 160-code window
make model                 # the model bench at tt: INL, DNL and frame energy (about 3 minutes)
make logic                 # kp_seq's bench and reset test, then the stock OpenROAD flow
make datasheet             # doc/datasheet.md and its plots from the last make test
make layout                # draw the pixel core, extract it, print each bus line's coupling to VX
make netlists              # export the xschem leaves to netlist/
make unit BENCH=comp_window CORNER=ss   # one deck of benches/unit/ at one corner
make crossed               # each block's shortest benches at the crossed corners (outside CI)
```

The test command, which CI runs through `.ci/run`:

```
make test                  # the measurement scripts' tests, then signoff run on each configuration
```

`make test` draws the core, runs tests/test_frame_meas.py, tests/test_loop_margin.py and
tests/test_model_meas.py, prints signoff/pending, and runs `signoff run signoff/kp_pixel.toml`
(DRC, LVS, extraction and the bus coupling row of the drawn core) and `signoff run
signoff/kaipix.toml` (every row of the specification, the model, logic and flow benches among
them). After it, `.ci/run` writes the datasheet from that run with `make datasheet`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It judges
the rows of the locked limits (signoff/kaipix.limits.toml, an unchanged copy of the specification's
lock) and the project's own rows (signoff/kaipix.toml) from fresh simulations. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in signoff/pending; it is not a sign-off.
