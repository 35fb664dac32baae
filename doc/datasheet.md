# Kaipix datasheet

scripts/datasheet.py (`make datasheet`) writes this file from the sign-off runs in build/signoff/kaipix and build/signoff/kp_pixel, both made on commit 6fdd9f2. A run's commit is the newest one older than the run whose files equal the committed inputs that the run recorded (26 and 6 files). The model's curves come from the model bench's runs in build/signoff/kaipix/spec/model at tt, ss, ff, sf and fs. Edit the script and rerun it, not this file.

## Design

Kaipix is a SKY130 hard IP for an infrared digital-pixel readout. A pixel integrates its detector's current through a direct-injection stage and converts the integrated voltage with an in-pixel 12-bit single-slope ADC, 1.0 V of integration swing in 4096 Gray codes of 200 ns from a 5 MHz clock. One LSB is 244.14 uV of integration swing. The pulse comparator draws current only while the ramp nears the integrated voltage, and its one write pulse latches the Gray bus into twelve 3T dynamic bits. The column reads the stored word in current mode, and the sequencer kp_seq captures it as a binary word.

```
 detector: I_det, shunt   RAMP           VREF            kp_seq: phases, G[11:0], word
        |                   |              |                 |                       ^
   DET -+- kp_front --INT-- kp_sample --VX-+- kp_comp --WRT--> kp_mem --BUS[11:0]-- kp_column --OUT[11:0]
        DI device, reset,   AD: RAMP->INT     pulse comparator,  twelve 3T bits     twelve kp_colbit: Gray
        clamp, C_MOS, C_S   AZ: VX->VREF      NOR latch,                            driver, current
                                              one-shot WRT                          comparator
```

C_S sits between INT, its bottom plate, and VX. While AZ holds VX at VREF, the pixel integrates on C_MOS and C_S together. Then AZ opens, AD drives INT with the ramp, and the comparator trips when the ramp passes the integrated voltage, whatever the coupling of C_S to VX. The code is therefore (V_TOP - V_INT)/LSB plus the comparator's offset. Reset leaves INT a pedestal of 48 codes below V_TOP. A dark pixel reads above it by the comparator's offset and by the charge that the detector's shunt draws through the DI device, which grows with the integration time. An over-range pixel writes the last code in the force phase.

The pixel core (kp_front, kp_sample, kp_comp and kp_mem) is drawn as one Magic cell, kp_pixel, and extracted flat. It covers 1370.39 um2. Its own sign-off run ended PASS. DRC found no violation, LVS found that 99 devices and 28 ports match, and the largest coupling from a Gray bus line to VX in the extraction is 0 fF (at most 0.01 fF). The column, twelve kp_colbit with 1.5 pF of wire a bus line, stays schematic.

## Pins

The benches give each pin the level below (benches/include/kp_bias.spi and kp_sources.spi). Every bench source and the ramp feed their pin through 1 kOhm. Every sequencer line reaches the pixel and column through a row driver and the row wire's RC (kp_rowline in benches/include/kp_pixel_chain.spi).

| Pin | Block | Direction | Level | Driven by |
|---|---|---|---|---|
| VDD | kp_pixel | supply | VDD | the pixel's own bench supply, VDDP |
| VSS | kp_pixel | ground | 0 V | ground |
| DET | kp_pixel | in/out | detector current | the detector, a current source with a 1 GOhm shunt to DETCOM at 0.16 V |
| VBDI | kp_pixel | in | 0.60 V | bench source, the direct-injection device's gate bias |
| VRST | kp_pixel | in | V_TOP less 11.7 mV | bench source, the reset level |
| RST_N | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| VAB | kp_pixel | in | 1.15 V | bench source, the supply of the clamp's inverter |
| RAMP | kp_pixel | in | V_TOP = 1.45 V, falling one LSB a code in convert | bench ramp |
| VREF | kp_pixel | in | VDD - 1.2 V | bench source, the comparator's reference |
| VBC | kp_pixel | in | VDD - 1.2 V | bench source, the gate of the comparator's current limit |
| AZ | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| AD | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| EN | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| RLAT | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| FORCE | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| RD | kp_pixel | in | 0 or VDD | kp_seq through the row driver and row wire |
| BUS0-BUS11 | kp_pixel | in/out | VBL to VDDB, held near VCL in the read | kp_column's Gray drivers while ENW, the pixel's read devices while COLON |
| VDD | kp_column | supply | VDD | the column's own bench supply, VDDC |
| VDDB | kp_column | supply | VDD | the Gray-bus drive's own bench supply, VDDB |
| VSS | kp_column | ground | 0 V | ground |
| VBL | kp_column | in | 0.3 V | bench source, the bus low level |
| VCL | kp_column | in | 0.32 V | bench source, the bus clamp level in the read |
| VBP | kp_column | in | VDD - 1.3 V | bench source, the column comparator's unit current |
| ENW | kp_column | in | 0 or VDD | kp_seq through the row driver and row wire |
| COLON | kp_column | in | 0 or VDD | kp_seq through the row driver and row wire |
| G0-G11 | kp_column | in | 0 or VDD | kp_seq through the row driver and row wire, the Gray code |
| BUS0-BUS11 | kp_column | in/out | as kp_pixel's BUS | its Gray drivers while ENW, the pixel's read devices while COLON |
| OUT0-OUT11 | kp_column | out | 0 or VDD | each bit's current comparator, read by kp_seq |

## Operating conditions

Kaipix runs from 1.6 to 1.98 V over 0 to 70 C. Every row is simulated at the corners below that it names.

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.6 | 0 | high |
| ff | ff | 1.98 | 70 | low |
| sf | sf | 1.6 | 0 | typical |
| fs | fs | 1.98 | 70 | typical |

## Electrical characteristics

Every figure is the sign-off run's. Min and max are taken over the corners or mismatch samples that the row runs at, with the corner or sample in brackets where only one gives it, and typ is the figure at tt. The view says what was simulated. Extracted means the drawn pixel core, extracted flat, with the column's schematic where the bench holds the column. Schematic means the leaves' schematics, for the noise deck, which drives INT and VX directly. Model means the real-number model, RTL the sequencer in Icarus, and flow the stock OpenROAD flow. The noise row is an estimate from .noise plus kT/C.

### Rows of the specification

| Row | Quantity | Limit | Min | Typ (tt) | Max | Unit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `lin_inl` | Codes at five inputs off the corner's straight-line fit, 128-code window | at most 2 | 0.0469 (fs) | 0.1697 | 0.5388 (ff) | LSB | extracted | met |
| `lin_offset` | Offset before correction: fit at the window centre less the ideal code | -40 to 40 | 0.241 (ff) | 3.699 | 7.035 (sf) | LSB | extracted | met |
| `gain_tt` | Gain at tt, codes per LSB of input | at least 0 |  | 0.99338 |  |  | extracted | met |
| `gain_ss` | Gain at ss, codes per LSB of input | at least 0 | 1.00395 (ss) |  |  |  | extracted | met |
| `gain_ff` | Gain at ff, codes per LSB of input | at least 0 | 1.00139 (ff) |  |  |  | extracted | met |
| `gain_sf` | Gain at sf, codes per LSB of input | at least 0 | 0.99539 (sf) |  |  |  | extracted | met |
| `gain_fs` | Gain at fs, codes per LSB of input | at least 0 | 1.00571 (fs) |  |  |  | extracted | met |
| `gain_ss_vs_tt` | gain_ss / gain_tt | 0.95 to 1.05 |  |  | 1.01064 (ss) |  | extracted | met |
| `gain_ff_vs_tt` | gain_ff / gain_tt | 0.95 to 1.05 |  |  | 1.00806 (ff) |  | extracted | met |
| `gain_sf_vs_tt` | gain_sf / gain_tt | 0.95 to 1.05 |  |  | 1.00202 (sf) |  | extracted | met |
| `gain_fs_vs_tt` | gain_fs / gain_tt | 0.95 to 1.05 |  |  | 1.01241 (fs) |  | extracted | met |
| `current_before` | Pixel supply current, ramp 50 mV above the crossing, over the crossing peak | at most 0.1 | 0.05561 (tt) | 0.05561 | 0.06415 (ff) |  | extracted | met |
| `current_after` | Pixel supply current, ramp 50 mV below the crossing, over the crossing peak | at most 0.1 | 5.494e-06 (tt) | 5.494e-06 | 0.0001916 (fs) |  | extracted | met |
| `write_once` | Share of 30 mismatch samples that fire exactly one write pulse (29 of 30 needed) | at least 0.966 | 1 (ss, mean of 30 samples) |  |  |  | extracted | met |
| `write_code` | 1 where a one-pulse sample stores its crossing's Gray value within +-1 LSB (other samples count in write_once) | at least 1 | 1 |  | 1 |  | extracted | met |
| `fpn` | Midscale code spread over 30 mismatch samples at typical (1% of full scale) | at most 40.96 |  | 9.17073 (sigma of 30 samples) |  | LSB | extracted | met |
| `retention` | Bits of a stored word read wrong after a 1 ms hold | at most 0 |  |  | 0 (ff) |  | extracted | met |
| `noise` | Integration-node noise at 70 C, .noise plus kT/C, an estimate | at most 250 | 141.361 (ss, 70 C) | 150.167 (70 C) | 162.23 (ff, 70 C) | uV | schematic | met |
| `energy` | Conversion energy less the Gray-bus drive, from the model | at most 0.6 |  | 0.4498 |  | nJ | model | met |
| `mean_over_peak` | Mean pixel current over a full-scale ramp over its peak, from the model | at most 0.1 |  | 0.01483 |  |  | model | met |
| `model_match` | Model code against the transistor code at the same inputs, worst | at most 2 | 1 | 1 | 1 | LSB | model | met |
| `main_typ` | Whole ramp at typical: word read through the column and sequencer less the ideal code | -40 to 40 |  | 3.61 |  | LSB | extracted | met |
| `main_typ_read` | 1 where exactly one write pulse fired and the word read equals the bus at its edge | at least 1 |  | 1 |  |  | extracted | met |
| `main_corners` | Whole chain over a ramp window at every corner: word read less the ideal code | -40 to 40 | 0.83 (ff) | 3.78 | 7.37 (sf) | LSB | extracted | met |
| `main_corners_read` | 1 where each frame's word, Gray 101010101010 and 010101010101, reads back as written | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `stability` | Least phase margin over every feedback loop of the IP, each at its worst operating point | at least 45 | 68.638 (sf) | 77.458 | 81.772 (fs) | deg | extracted | met |
| `logic_bench` | Checks failed by the sequencer's self-checking bench around the model | at most 0 |  | 0 |  |  | RTL | met |
| `logic_reset` | Outputs unknown (X or Z) after reset in Icarus | at most 0 |  | 0 |  |  | RTL | met |
| `flow_violations` | Routing, DRC and antenna violations left by the stock OpenROAD flow | at most 0 |  | 0 |  |  | flow | met |
| `flow_slack_slow` | Worst setup or hold slack at the slow corner with a 5% derate | at least 0 |  | 0.876 |  | ns | flow | met |
| `flow_slack_fast` | Worst setup or hold slack at the fast corner with a 5% derate | at least 0 |  | 0.204 |  | ns | flow | met |

### Stretch rows

| Row | Quantity | Limit | Min | Typ (tt) | Max | Unit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `retention_4ms` | Bits of a stored word read wrong after a 4 ms hold | at most 0 |  |  | 0 (ff) |  | extracted | met |
| `dynamic_range` | Model dynamic range: full swing over read noise | at least 74 | 75.069 (ff) | 76.067 | 76.825 (ss) | dB | model | met |

### The project's own rows

| Row | Quantity | Limit | Min | Typ (tt) | Max | Unit | View | Status |
|---|---|---|---|---|---|---|---|---|
| `overrange` | Ten times full-scale current: the last 32 codes and force store 4095 | 4095 to 4095 | 4095 | 4095 | 4095 |  | extracted | met |
| `overrange_once` | That pixel fires exactly one write pulse, in force | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `dark_code` | A dark pixel (0.05 V of swing) reads its own code near the pedestal: word less ideal | -40 to 40 | 1.259 (ff) | 4.348 | 7.232 (sf) | LSB | extracted | met |
| `dark_read` | That pixel fires exactly one write pulse, in convert, and the word read equals the bus at WRT's fall | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `lin_once` | Each of the five linearity inputs fires exactly one write pulse, in convert | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `fpn_once` | Each FPN sample fires exactly one write pulse, in convert, so its code is its crossing's | at least 1 | 1 |  | 1 |  | extracted | met |
| `window_once` | The window's pixel fires exactly one write pulse, in convert | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `bright_code` | A bright pixel (0.8 V swing, VX far above VREF after AD) writes its own code: word less ideal | -40 to 40 | 0.9 (ff) | 3.59 | 7.63 (sf) | LSB | extracted | met |
| `bright_once` | That pixel fires exactly one write pulse, in convert (not at RLAT's fall) | at least 1 | 1 | 1 | 1 |  | extracted | met |
| `supply_swing` | Integrated swing at 1.6 V against 1.98 V, 1 to 15.6 nA, dark subtracted: worst difference | at most 5 | 0.134 (ss, 0 C) | 0.38 (70 C) | 1.895 (ff, 70 C) | % | extracted | met |

## Timing

kp_seq runs each frame in the phases below, one clock cycle a code. Each line's level changes on the clock edge that enters its phase.

| Phase | Cycles | RST_N | AZ | AD | EN | RLAT | FORCE | ENW, G | COLON | RD | Ramp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reset | 10 | 0 | 1 | 0 | 0 | 1 | 0 | 0 | 0 | 0 | V_TOP |
| integrate | N_INT (250 in the benches) | 1 | 1 | 0 | 0, then 1 in the last 8 | 1 | 0 | 0 | 0 | 0 | V_TOP |
| sample | 2 | 1 | 0 | 0, then 1 | 1 | 1 | 0 | 1, Gray 0 | 0 | 0 | V_TOP |
| pedestal | 8 | 1 | 0 | 1 | 0 in the first, then 1 | 1 in the first 4, then 0 | 0 | 1, Gray 0 | 0 | 0 | V_TOP |
| convert | 4096 | 1 | 0 | 1 | 1 | 0 | 0 | 1, Gray 0 to 4095 | 0 | 0 | falls one LSB a code |
| force | 2 | 1 | 0 | 1 | 1 | 0 | 1 | 1, Gray 4095 | 0 | 0 | holds its last level |
| park | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 1, Gray 0 | 0 | 0 | V_TOP |
| read | 5 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0, then 1 in cycles 2 to 5 | V_TOP |

EN rises in the last cycles of integrate, earlier than the 2 cycles before AZ opens that the plan gave it. Parked, the comparator's tail node has no DC path, and on the extracted core it must settle before AZ opens, or its motion couples into VX through the input device's gate (design notes, note 53). FORCE sets every latch not yet set. kp_seq captures OUT at the end of read cycle 5, four cycles after RD rises.

| Measured | Min | Max | Bench |
|---|---|---|---|
| WRT pulse width, ns | 27.928 (ff) | 52.336 (ss) | window |
| Read margin, the capture edge less the last OUT edge after RD rises, ns | 744.6 (ss) | 767.97 (ff) | frame |

## Plots

### Transfer and INL

![model transfer, INL and transistor codes](transfer.png)

The top panel is the model's transfer at tt over all 4096 codes, as code less ideal code, with the transistor codes of the model bench's match run (the whole chain on the extracted core) and the model's codes at the same inputs. The middle panel is the model's INL, each code transition against a least-squares line through all but the first and last. The bottom panel is each transistor code less the model's code at tt, ss, ff, sf and fs, against the bounds of the model_match row.

### Supply current

![pixel supply current](current.png)

The pixel's supply current over one whole ramp from the model (left), and around one crossing from the extracted core (right), both at tt. The comparator draws its current only near the crossing, and the latch cuts both stages once it fires. The rows current_before, current_after and mean_over_peak bound this window.

### Fixed-pattern spread

![FPN histogram](fpn.png)

The midscale codes of the fpn bench's 30 mismatch samples at tt, one input for all, in bins of 4 codes. The fpn row gives their sigma.

### Retention

![stored-level droop](droop.png)

The storage node of a stored 1 and a stored 0 against hold time at ff, with its bus line held low or high, as the model computes it from its ff parameters. The node leaves the level written at that level's droop rate, and a bit reads 1 above the dotted level, where its read current exceeds the column's reference. The retention rows read a stored word on the extracted core after 1 ms and 4 ms.

### Layout

![layout of kp_pixel](layout.png)

The drawn pixel core, as `make layout` draws it.
