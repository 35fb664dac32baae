# Kaipix

Kaipix is a SKY130 hard IP for an infrared digital-pixel readout: one pixel with a direct-injection
front end, bottom-plate sampling, a power-self-adaptive pulse comparator and twelve 3T dynamic bits
on a Gray bus, forming a 12-bit in-pixel single-slope ADC (1.0 V of integration swing in 4096 codes
of 200 ns), and its column read path (a Gray driver and a current comparator a bit), sequenced by a
SystemVerilog conversion sequencer. The specification, architecture and plan review it answers are
kept beside the project ("Kaipix specification", "Kaipix architecture", "Kaipix plan review").

## Block diagram

```
 detector: I_det || 1 GOhm    V_TOP ramp        VREF              kp_seq (SystemVerilog, d_cosim in benches)
        |                        |               |                  | phases, Gray G[11:0]          ^ OUT[11:0]
   DET -+- kp_front ---INT--- kp_sample ---VX--- kp_comp --WRT--> kp_mem --BUS[11:0]-- kp_column --+
        DI nfet, lvt reset,   AD: RAMP->INT      pulse comparator:  twelve 3T bits     twelve kp_colbit:
        clamp loop, C_MOS     AZ: VX->VREF       VX-gated first     (write, storage,   Gray driver (VDDB/VBL),
        (varactor + pfet      (lvt nfet only)    stage, capped      read devices)      regulated-clamp current
        accumulation), C_S                       crowbar, NOR latch,                   comparator (COLON)
        (cap_mim_m3_1)                           one-shot WRT
```

The pixel core is kp_front, kp_sample, kp_comp and kp_mem (netlist/kp_pixel.spice joins them);
the column is twelve kp_colbit with 1.5 pF a bus line (netlist/kp_column.spice). Each leaf is an
xschem schematic (xschem/, drawn by the scripts in xschem/gen/) exported to netlist/ by
`make netlists`. Benches are plain ngspice decks in benches/ (and two multi-frame command benches,
benches/frames.py). docs/design-notes.md keeps each design failure and its fix; docs/review.md
answers each review finding.

## Results

RESULTS_TABLE

## Use

Set-up: this machine's image has ngspice, xschem, Icarus Verilog and the sky130A kit under
$PDK_ROOT; `bash .ci/run` installs the rest (make, Python's numpy) where missing. Then:

```
make typ VIN=0.35          # whole pixel and column at typical: prints the latched code and the ideal
make corners VIN=0.35      # the same at the five corners
make mc SEEDS=30 VDD=1.6   # the same over fixed-seed mismatch samples
make netlists              # export the xschem leaves to netlist/
```

The test command, which CI runs through `.ci/run`:

```
make test                  # prints signoff/pending, then runs every check: signoff run signoff/kaipix.toml
```

`make layout`, `make model`, `make logic` and `make datasheet` stop with an error: those parts are not
built yet, and signoff/pending lists them.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). It judges
the rows of the locked limits (signoff/kaipix.limits.toml, an unchanged copy of the specification's
lock) and the project's own rows (signoff/kaipix.toml) from fresh simulations. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
listed, with its reason, in signoff/pending; it is not a sign-off.
