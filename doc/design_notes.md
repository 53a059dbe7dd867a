# Design notes

These notes keep the sizing studies and every design failure met so far, with its cause and fix. Figures name the run that made them and say whether they come from the schematic, with junction areas on every device, or from the drawn array after extraction. The sections up to the open items of the first cut were written on the schematic with estimated wire loads, before the array was drawn.

## Bitcell and generator sizing

We sized the 6T cell on one column of 16 cells with its generator and its share of the deep n-well junction, in DC, with each storage node of the cell under test forced in turn for the butterfly. The deck is `benches/study/cell_sizing.sp` and `make cell-study` (scripts/studies/cell_study.tcl) reruns every point below. PD and PG are nfet_01v8_lvt 1.68/0.15 and 0.42/0.15 throughout, and the PU is pfet_01v8_lvt 0.42 um wide.

### Pull-up length at a fixed well bias

With VB forced to 0.25 V the pull-up length trades the cold sf read against the fs hold. A short lvt pull-up is far stronger than the slow NMOS at fs, so both inverters switch close to VDDL and the lobes collapse.

| PU length | sf 0 C | sf 70 C | fs 0 C | fs 70 C | ss 0 C | ff 70 C | tt 27 C |
|---|---|---|---|---|---|---|---|
| 0.35 um | 99.1 | 108.6 | 13.1 | 13.3 | 143.6 | 88.8 | 132.0 |
| 0.6 um | 71.6 | 79.6 | 71.4 | 67.8 | 155.6 | 128.3 | 164.5 |
| 1.0 um | 63.7 | 70.2 | 98.1 | 95.0 | 145.5 | 131.8 | 161.5 |

Read SNM in mV, wordline at VDDL, 0.5 V (tt at 0.55 V), `make cell-study`.

The first cut (L 0.35 um) failed the fs read outright. L 0.6 um balances the two ends at about 70 mV, which is short of the 110 mV mean that the budget asks for.

### Well bias

The read SNM moves by about 35 mV for every 0.15 V of VB, in opposite directions at the two skewed corners (PU L 0.6 um, VB forced, same deck):

| VB | 0 V | 0.1 V | 0.25 V | 0.4 V | 0.5 V |
|---|---|---|---|---|---|
| sf 0 C | 111.4 | 95.7 | 71.6 | 45.1 | 24.5 |
| fs 70 C | 17.7 | 36.9 | 67.8 | 100.5 | 120.4 |

This is the direction in which the generator pulls. At sf its fast NMOS leaks more and pulls VB down, which strengthens the pull-ups, and at fs its fast PMOS pulls VB up, which strengthens the NMOS. The junction divider of the array works against it and holds VB near VDDL/2.

### Generator sizing

VB and read SNM at every corner and both temperature ends, with the chosen generator and without any, are tabulated in doc/datasheet.md from the same run. The table below compares generator sizes.

| Generator per column | sf 0 C | sf 70 C | fs 0 C | fs 70 C | ss 0 C | ff 70 C | tt 27 C |
|---|---|---|---|---|---|---|---|
| none (junctions only) | 247 mV, 71.8 | 186, 89.3 | 248, 71.2 | 188, 54.8 | 247, 155.7 | 186, 123.8 | 221, 164.4 |
| nfet_01v8_lvt 40 um, pfet_01v8_lvt 1/0.35 | 145 mV, 88.4 | 165, 92.4 | 447, 120.4 | 369, 93.8 | 266, 153.3 | 337, 130.3 | 332, 159.8 |
| nfet_01v8_lvt 100 um, pfet_01v8_lvt 2.5/0.35 | 160, 86.1 | 165, 92.4 | 451, 121.3 | 377, 95.6 | 294, 149.1 | 345, 130.3 | 349, 158.2 |

Each entry is VB, then read SNM, both in mV, from `make cell-study` (PU L 0.6 um). Without generators the junctions alone hold VB near VDDL/2 and even move it the wrong way at fs 70 C, where the read falls to 55 mV.

- A generator of 1 um devices (nfet_01v8_lvt and pfet_01v8, tried first) barely moved VB, because the lvt NMOS leaks 0.65 pA/um at tt against nanoamps of junction current.
- With pfet_01v8 as the generator PMOS, VB could not rise at fs (230 mV at fs 70 C). The pfet_01v8_lvt leaks about 40 times the lvt NMOS per um, so 1 um of it balances 40 um of NMOS near VDDL/2.
- We kept 40 um and 1 um. The larger pair gains nothing on the worst corner and draws more (8.3 nA against 4.9 nA a column at tt).

With the chosen sizes the worst nominal read SNM is 88 mV at sf 0 C. The 4 sigma goal then needs a sigma below 16 mV at that corner. Over 100 mismatch samples the cell bench's worst mean is 76.3 mV, at sf 0 C, with a sigma of 8.7 mV, so mean - 4 sigma is 41.6 mV (whole sign-off run, schematic). The mean falls below the nominal 88 mV because each sample keeps the smaller of its two lobes.

### Write with the assisted wordline

With the wordline at VDDH the pass gates outpull the cell, so both storage nodes sit within millivolts of VDDL while both bitlines are at VDDL. The cell then holds no state against the wordline, and any bitline split writes it. The bitline write margin (the highest BL voltage at which Q is at or below QB) is therefore VDDL at every corner and temperature of the study, 500 mV at 0.5 V and 550 mV at tt (`make cell-study`), and 498.7 mV at the worst mean over 100 samples (sf 70 C, whole sign-off run). The write assist carries every write, as planned.

### Hold current

One column of 16 cells with its generator draws 4.9 nA from VDDL at tt, 0.55 V (`make cell-study`). The whole array with 16 generators and its bitlines precharged drew 82 nA at tt in a DC operating point.

## Failures and fixes

### Bitcell and array

- **Metastable cells in a DC operating point.** The first one-column study drew 400 nA from VDDL. The neighbour cells had no start value and the operating point left them at their metastable point, where each draws crowbar current and biases the wells. Every cell now gets a `.nodeset` for the operating point and an `.ic` for the transient, written by scripts/generate/gen_ic.tcl.
- **fs read with a short lvt pull-up.** Read SNM of 5 mV at fs 0 C and 9 mV at fs 70 C with L 0.35 um, from inverters switching near VDDL. Fixed by L 0.6 um and the generator above.
- **Write margin undefined with the assisted wordline.** The first rule (the first crossing of Q below QB) found no crossing when Q started a few microvolts below QB. The measurement now takes the first BL voltage at which Q is at or below QB, which is the physical write margin of a cell that holds no state against the wordline.

### Column circuits

- Kit inverters cannot drive SAE at 0.5 V, since the hd cells use pfet_01v8_hvt (an inv_16 on VDDL never lifted SAE at ss 0 C). SAE is driven from stacked lvt PMOS (W 2, L 0.5) and an lvt NMOS (W 4). A single lvt PMOS at L 0.35 cannot hold SAE low at fs 0 C, because its leakage beats the NMOS.
- The first level shifter drew 2.5 nA at tt from the mirror PMOS leaking at 1.8 V across it. A stacked PMOS (MPCUT) now cuts the mirror once the output is high. Lengthening the mirror to L 1 um instead left the internal node 0.7 V low and drew 0.7 uA, so that was reverted.
- The shifter's first inverter spent about 50 fC an edge while its input settled (0.2 pJ a bit). A long pfet_01v8_hvt (0.42/1) fixed it.
- pfet_01v8_hvt 0.42/0.5 fails the model's parameter check at ss, and 0.55/0.5 fails the operating point at ff 70 C. 0.42/1 works at every corner.
- An input-gated (StrongARM) sense amplifier took 590 to 820 ns at ss 0 C, since both outputs droop together before the latch regenerates. It was replaced by a latch that samples the bitlines through pass gates.
- A plain NAND SR latch followed the sampled bitline levels before SAE at fs 70 C. The latch is now two AOI21 gates enabled by SAE.
- During writes at fs 70 C, set-path leakage lifted the held-low latch output to 0.3 V. The hold NMOS were widened to 2 um (0.03 V).
- Standard-threshold sense pass gates failed a read right after another read at sf 0 C, since the low latch node recovered only to 0.34 to 0.44 V in one precharge. The pass gates are back to pfet_01v8_lvt, which leaves finding 2 of the design review open for them (doc/design_review.rst).
- With latch PMOS of 0.84/0.5, 3 of 20 mismatch seeds at fs 70 C had more than 25 mV of offset. 1/1 removed them.
- `.ic` on a subcircuit port given by its inner name (`xcol.xsense.dl`) is a syntax error in ngspice. The parent's net name (`xcol.dl`) works.

### Control and decoder

- The input latch's static keeper beat the input buffer and drew 170 uA from VDDH. The keeper is now clocked off while the latch is open.
- A current-starved delay stage gave almost no delay, since its long fixed-gate devices dumped channel charge onto the output. The delay stage switches long devices instead.
- The delay line cost 440 fJ a cycle with 1.8 V devices. It now uses thick-oxide long devices (about 225 fJ with the clock buffer), which the layout must draw with the thick-oxide layer.
- SAE at ss 0 C fired only once RBL was near 0 V, because the static PMOS of the RBL NAND fought the weak NMOS. SAEB is now a dynamic node, preset by RDEN low. Its worst leakage drift is about 10 mV/us at ff 70 C.
- WRITE is gated by PCH, so VWL sits at VDDH only during a write access. With the plain latched WE it would sit at VDDH whenever WE is high, and 17 lvt driver PMOS would leak at zero gate drive.

### Benches

- The first macro run had not finished after 23 minutes, since a print step of 1 ns also capped ngspice's internal step at 1 ns over 22 us. The transient benches now print at 5 to 10 ns with a step cap of 20 to 50 ns and use KLU, and a macro run takes about 3 minutes.
- The write time first came out at -0.03 ns at tt, 70 C. It was taken from the wordline's crossing of half its maximum (VDDH/2), but the cell flips while the assisted wordline is still on its way there. The wordline's rise is now taken at VDDL/2, the cell's own half supply.
- The energy bench first measured the last four of six reads. The first two reads draw about 1 pJ less than later ones while the macro settles, and the last read's window took in the launch of the CE-low rise that ends the run (5.63 pJ against 5.48 to 5.69 pJ for single steady cycles). The bench now runs eight reads and measures the fourth to the seventh.
- The second read of word 0 in the sequence returns the same word as the read before it, so Q does not change and a read that did nothing would pass. One more read of word 0 after the CE-low cycle makes every read of the sequence change Q.
- The standby bench at fs 70 C (a corner that CI does not run it at) read every check wrong: Q kept its start value through the first read, though the macro bench reads the same word there. With ngspice's step capped at 50 ns the sense latch resolved on too few time points. Capped at 20 ns, as the macro bench is, every read is right and the current is the same (9.676 uA at fs, 0.0865 uA at tt, `signoff sim signoff/woonap.toml standby`).

## Open items of the first cut, and where they stand

- The sense amplifier and SR latch took about 420 ns at ss 0 C, and SAE rose about 210 ns after RBL crossed VDDL/2. Closed: SAE to DL is now 124 ns and DL to Q 181 ns there, and RBL to SAE 239 ns with a detector that trips at the same level at every corner (Read path closure).
- The column bench's stress (cell 4 sigma weak, 50 mV of offset against it) was a 5.7 sigma event. It now sits at radius 2, and the 4 sigma circle is read without mismatch; three of its points still fail at ss 0 C (Sense circle).
- At fs the replica fired after a split of 39 mV, since the RBL detector tripped near VDDL. Closed by the PMOS-against-PMOS detector.
- Read energy of 5.57 pJ was a measurement error (finding 21 of the review): the energy bench now reads 2.92 pJ at tt, and its split is in Energy split.
- In a write cycle at fs 70 C, 16 unselected wordline drivers' lvt PMOS draw about 8.6 uA with VWL at VDDH. Not changed; it lasts one write access.

## Read path closure

The first cut read in 1135 ns at ss 0 C on the schematic, and in 1064.6 ns with the drawn array extracted (`signoff sim signoff/woonap.toml macro --corner ss --at temp=0`, before the changes below). Its split was CLK to RBL at VDDL/2 280 ns, RBL to SAE 210 ns, sense amplifier and SR latch 420 ns and level shifter 225 ns. The changes, in the order they were made:

- **SAE at VDDH.** sae_gate drives SAE from VDDH: a dynamic node SAEB, preset to VDDH by RDEN low, is pulled down by an lvt NMOS whose gate is the RBL detector's output, and three VDDH inverters drive SAE. SAE turns the tail switch on with 1.1 V more gate drive than VDDL would, and holds the sense pass gates off by 1.1 V or more (finding 2 of the review).
- **SAEN from one inverter.** The output latches take SAEN, the VDDL complement of SAE, from one inverter in sae_gate instead of one inside every sense amplifier, so that SAE at VDDH drives only the pass gates, the tail switch and its precharge device (finding 18).
- **RBL detector of PMOS against PMOS.** The detector is two stacked lvt PMOS with RBL on their gates against two stacked lvt PMOS with their gates on VSS and their wells on their sources, and its current is cut once SAE has fired. Its trip is 0.24 to 0.25 V at all five corners at 0 and 70 C (DC sweep of the detector alone).
- **RWL carries a wordline's load.** rwl_load adds the gates of 28 pass gates and a MIM capacitor of about 19 fF to RWL, so that RWL rises as an extracted wordline does.
- **Wider output latch and shifter input.** The SR latch's pull-downs are 6 um, the OUT-gated device of its set path 2 um, the latch PMOS 4 by 0.5 um, and the shifter's input pair 4 um.

Per-stage split of the read at ss 0 C, 0.5 V, VDDH 1.62 V, on the extracted array (short read deck of words 0 and 15 outside signoff, ngspice's measures at VDDL/2 and VDDH/2 crossings):

| Stage | First cut (schematic) | Now (extracted) | Revised budget |
|---|---|---|---|
| CLK to wordline at VDDL/2 | | 30 ns | 40 ns |
| wordline to RBL at VDDL/2 | 280 ns, CLK to RBL | 200 ns | |
| RBL to SAE at VDDH/2 | 210 ns | 239 ns | 500 ns with the row above |
| SAE to DL at VDDL/2 | 420 ns with the row below | 124 ns | 100 ns |
| DL to Q at VDDH/2 | 225 ns, level shifter | 181 ns | 100 ns |
| CLK to Q, worst bit | 1135 ns | 774 ns | 740 ns, 260 ns of margin |

The split at SAE is 156 mV there. SAE to DL and DL to Q are over their budget lines, since the set path enable must stay small for writes at fs 70 C: CLK to Q is 226 ns under the 1000 ns limit and 76 ns under the 850 ns target, and the macro bench gives 783.7 ns there. Earlier runs of the same deck with a 2/0.35 um set path enable (which put SAE to DL at 78 ns and DL to Q at 108 ns here) gave the worst CLK to Q over both reads and four bits as 650 ns at ss 0 C and 575 ns at fs 0 C, and, with other latch sizes on the way, 263 ns at sf 0 C and 164 ns at ss 70 C, each with a split at SAE between 144 and 495 mV. The sign-off run's figures at every corner are in the README.

### Sense amplifier offset

`make sense-offset` (scripts/studies/sense_offset.tcl, benches/study/sense_offset.sp) places 16 sense amplifiers with mismatch on, each with its own precharged bitline pair of 30 fF, and steps the split from -40 to +40 mV by 2 mV, 1000 ns of precharge and 560 ns of SAE a step, with 4 fixed seeds. A site's offset is the split at which its decision turns (scripts/lib/offsets.tcl, tests/offsets.test). Run on the schematic of this release, with gear:

| Condition | Samples | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) |
|---|---|---|---|---|---|
| ss 0 C 0.5 V | 64 | 8.22 | 7.44 | -7.0 | 25.0 |
| tt 27 C 0.5 V | 64 | 1.91 | 7.04 | -13.0 | 19.0 |
| fs 70 C 0.5 V | 64 | 4.81 | 8.81 | -17.0 | 23.0 |

The run before the last two changes of this release (set path enable at 2/0.35 um, trapezoidal method) gave sigmas of 7.36, 7.11 and 8.96 mV and means of 6.94, 1.81 and 4.19 mV. Its largest sigma, 8.96 mV, sets the column bench's stress (1.3 sigmas, 11.6 mV) and the circle's offsets, which is a little more than the 8.81 mV of this release. The positive mean is a preference for the previous decision: every step before the turn decided 0. Swapping the set path's stack (SAEN device next to DL) moved the mean at fs 70 C from 4.19 to 1.91 mV but raised it at ss 0 C from 6.94 to 8.25 mV, and read the circle no better, so it was not kept.

### Sense circle

`make sense-circle` (scripts/studies/sense_circle.tcl) runs the column bench without mismatch at five points of the joint 4 sigma circle: the read cell's wordline low by 21.7 mV a pass-gate sigma, and the bitline that must stay high precharged low by the offset sigma of 8.96 mV times the point's offset sigmas. Errors count the four reads of the bench (two plain reads and two at the point). Run on the schematic of this release, with gear and the column bench's 5 ns step cap:

| Condition | Pass gate (sigma) | Offset (sigma) | Wordline low (mV) | Offset (mV) | Errors | Smallest split at SAE (mV) |
|---|---|---|---|---|---|---|
| ss 0 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 17.990 |
| ss 0 C 0.5 V | 3.5 | 1.9 | 76.0 | 17.0 | 1 | 6.371 |
| ss 0 C 0.5 V | 3 | 2.6 | 65.1 | 23.3 | 1 | 7.598 |
| ss 0 C 0.5 V | 2 | 3.5 | 43.4 | 31.4 | 1 | 21.034 |
| ss 0 C 0.5 V | 0 | 4 | 0.0 | 35.8 | 0 | 113.984 |
| tt 27 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 33.279 |
| tt 27 C 0.5 V | 3.5 | 1.9 | 76.0 | 17.0 | 0 | 23.606 |
| tt 27 C 0.5 V | 3 | 2.6 | 65.1 | 23.3 | 0 | 26.790 |
| tt 27 C 0.5 V | 2 | 3.5 | 43.4 | 31.4 | 0 | 44.034 |
| tt 27 C 0.5 V | 0 | 4 | 0.0 | 35.8 | 0 | 127.461 |
| fs 70 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 14.328 |
| fs 70 C 0.5 V | 3.5 | 1.9 | 76.0 | 17.0 | 0 | 16.373 |
| fs 70 C 0.5 V | 3 | 2.6 | 65.1 | 23.3 | 0 | 19.867 |
| fs 70 C 0.5 V | 2 | 3.5 | 43.4 | 31.4 | 0 | 30.303 |
| fs 70 C 0.5 V | 0 | 4 | 0.0 | 35.8 | 0 | 73.527 |

Every point reads at tt 27 C and fs 70 C. At ss 0 C three points fail: the sense amplifier and SR latch do not regenerate a split of 6 to 21 mV before SAE falls. The attempts, each a whole circle run (the trapezoidal method until the last; the last gave the same errors with gear):

| Attempt | ss 0 C | fs 70 C |
|---|---|---|
| latch PMOS 2/0.5 um, SAE inverter in every amplifier, pass gates 0.84/0.5 um, offset sigma 7.4 mV | 2 points fail (splits 10.9 and 13.7 mV) | all read |
| latch PMOS 4/0.35 um, SAEN from one inverter, pass gates 0.42/0.35 um | all read | 3 points fail |
| latch PMOS 4/0.4 um | all read | 3 points fail |
| latch PMOS 4/0.45 um | 2 points fail | all read |
| latch PMOS 4/0.5 um, offset sigma 7.4 mV | 1 point fails (11.0 mV) | all read |
| latch PMOS 4/0.4 um, output latch pull-downs 3 um | 2 points fail | all 5 fail |
| latch NMOS 8/0.15 um (same area, twice the current) | 3 points fail | all read |
| latch PMOS 4/0.5 um, offset sigma 8.96 mV (this release) | 3 points fail | all read |
| latch PMOS 4/0.5 um, with gear | 3 points fail (6.3, 7.3 and 20.9 mV) | all read |
| this release: as above, set path enable 0.84/0.5 um | 3 points fail (6.3, 7.3 and 20.9 mV) | all read |
| as this release, detector load four times the pull-up (trip about 0.19 V) | 2 points fail, one with 32 mV of split | all read |

A short latch PMOS regenerates faster at ss 0 C but leaks enough at fs 70 C to hold both latch nodes up, and at ss 0 C a later SAE only leaves less time to regenerate. The circle stays open in signoff/pending with these records.

### Failures and fixes

- **A read path that never fired SAE.** A first rewrite of sae_gate and the sense amplifier, made in a separate branch, read 112 wrong bits in the macro bench at ss 0 C, since SAE never rose. It was dropped, and the changes above were made one at a time on the extracted array.
- **RBL detector of lvt NMOS against lvt PMOS.** With the pull-up widened to 2 um for speed at ss, the detector's output idled at 0.489 V with RBL at VDDL at fs 70 C, so SAE fired as soon as RDEN rose (split 26 mV, and every point of the circle failed at fs 70 C). At 0.5 V an lvt NMOS of 0.42 um carries 10 nA at fs 70 C and 719 nA at sf 70 C, while an lvt PMOS of 2 um carries 13 uA and 2.4 uA: the ratio moves 400 times between the skewed corners, and the trip moved from 240 mV at sf to above 485 mV at fs. The PMOS-against-PMOS detector trips at 0.24 to 0.25 V at every corner.
- **RWL ahead of the wordline at sf 0 C.** RWL reached VDDL in 15 ns while WL0, with 32 pass gates and 22.5 fF of extracted wire, took more than 100 ns, so RBL had fallen before WL0 was up and the split at SAE was 12 mV. rwl_load gives RWL the same load; the split at sf 0 C is now about 490 mV.
- **pfet_01v8_lvt at L 0.15 um.** The kit has no model bin for it ('could not find a valid modelname'); every lvt PMOS is 0.35 um long or more.
- **Latch PMOS resized on one side only.** After an edit MPXL was 2/0.5 um and MPXR still 1/1 um, which would have given the amplifier a built-in offset. Found by reading the netlist before the offset run; both sides are now written by one list.
- **Offset bench too short.** With 200 ns of precharge a step, the low side left by the last decision was not restored at ss 0 C and the mean offset came out at 24.7 mV; with 160 ns of SAE a split near the offset left OUTR only 0.3 V down and never set DL. The steps now have 1000 ns of precharge and 560 ns of SAE.
- **Read energy with SAE at VDDH.** With SAE driving an inverter, the tail and wide pass gates in every amplifier, and shifter inputs of 6 um, read energy rose to 3.86 pJ at tt (energy bench). SAEN from one inverter, 0.42/0.35 um pass gates, a 1 um tail and 4 um shifter inputs brought it to 2.92 pJ, and with the set path enable back at 0.84/0.5 um it is 2.80 pJ (`signoff sim signoff/woonap.toml energy --corner tt`).
- **A latch flipped by the trapezoidal method.** At fs 70 C, 0.6 V (a crossing) the column bench read all four bits wrong and the macro bench three, though the split at SAE was about 150 mV. With SAE's edge now sharp and at VDDH, the trapezoidal method with a 10 to 20 ns step cap rang in the latch nodes and sent OUTL down while it was the higher side. The same column deck read every bit with gear or with a 0.05 ns step cap, and the macro bench at that crossing read every bit with gear (access 45.0 ns). The column, macro and sense offset decks now use gear, as the energy and standby decks already did; the sense_mismatch row and the circle gave the same errors with gear as before.
- **Writes copied into Q at fs 70 C.** With the SAEN-gated device of the output latch's set path widened to 2/0.35 um, its leakage at zero gate drive lifted a held-low DL while a write drove OUTR low, and at fs 70 C, 0.5 V both write cycles of the macro bench put the written word on Q (32 bits, in the whole sign-off run of commit 28eb19e). Back at 0.84/0.5 um the macro bench reads every bit there (`signoff sim signoff/woonap.toml macro --corner fs --at temp=70`, access 169.0 ns). The slower set costs read access at ss 0 C: 783.7 ns against 654.2 ns (`signoff sim signoff/woonap.toml macro --corner ss --at temp=0`), and the sense_mismatch row at ss went from 3 to 5 failing samples of 20.
- **Row decoder lines with parameters.** The first RWL load was two devices with parameters in spice/row_decoder.spice, which the energy split cannot carry into its copies. It is now the leaf cell rwl_load.


## Rail-current measurements and the energy split

The first cut's 5.57 pJ of read energy integrated the trapezoidal method's ringing after `linearize` (finding 21 of the review). The energy bench now runs with gear and takes its charge with ngspice's own `meas tran ... integ` on the native time points of each rail, inside the deck: 2.32 pJ at tt on the schematic of the first cut and 2.351 pJ with the drawn array extracted, before the read path changes. The standby bench measures each window's average the same way and prints each rail's peak-to-peak in its windows (VDDH 0.8 nA at tt), and the Tcl integration and averaging that did this before are gone.

`make energy-split` (scripts/studies/energy_split.tcl) runs the energy bench at tt, then a copy of its macro in which every block has rails of its own, with the same stimulus, window and method, on the extracted array. Run on this release:

| Block | VDDL (pJ) | VDDH (pJ) |
|---|---|---|
| level shifters | 0.0 | 0.851 |
| sense enable (sae_gate, SAE and SAEN) | 0.057 | 0.292 |
| precharge enable | | 0.234 |
| clock buffer and delay line | | 0.215 |
| latch opening (LOPEN) | | 0.200 |
| address and control latches | | 0.162 |
| data latches | | 0.099 |
| decoder | | 0.099 |
| wordline enable | | 0.077 |
| write and read enables | | 0.030 |
| wordline supply | 0.022 | 0.0 |
| columns (precharge, write drivers, sense amplifiers) | 0.409 | |
| array | 0.088 | |
| total | 2.837 | |

The energy bench read 2.916 pJ in the same run, and the sum of the blocks is 2.7% below it. That run predates the set path enable's return to 0.84/0.5 um, after which the energy bench reads 2.80 pJ. Before the read path changes the split was 2.351 pJ, with the shifters at 0.757 pJ and the sense enable at 0.105 pJ. The 4 um shifter input costs 0.09 pJ over the first cut's 2 um, and a 6 um input cost 0.8 pJ (1.562 pJ in an earlier split).

Simulations at the flat node names of the extracted array do not run on the schematic view: a run with the array's schematic needs the stimulus and probes written with `--view schematic` (scripts/generate/gen_stimulus.tcl), as the standby split does.

## Crossings

`make crossings` (scripts/studies/crossings.tcl, corners in benches/crossings/crossings.toml) runs each block's shortest bench once at the crossings of the specification's ranges, outside CI, with the drawn array extracted for the macro, start-up and retention benches and the cell and column benches on the schematic without mismatch. Slow and cold is the locked ss corner itself (ss 0 C, 0.5 V, VDDH 1.62 V). The column runs are from `tclsh scripts/studies/crossings.tcl column` with gear and a 5 ns step cap; of the macro runs, fast_hot_low to sf_high ran under the trapezoidal method before the change to gear, and fs_high was run again with gear (`signoff sim benches/crossings/crossings.toml macro --corner fs_high --at temp=70 --at vdd=0.6`).

| Crossing | cell | column | startup | retention (0.4 V) | macro |
|---|---|---|---|---|---|
| fast_hot_low (ff 70 C 0.5 V, VDDH 1.62 V, low R and C) | vb_mv=339.5, read_snm_mv=130.19, write_margin_mv=500 | errors=0, split_mv=130.7 | settle_us=9.71, vb_mv=345.57, vb_end_low_mv=345.57, vb_end_high_mv=345.57 | errors=0, cells=256 | errors=0, access_ns=29.723, write_ns=7.001 |
| sf_hot (sf 70 C 0.5 V, VDDH 1.62 V) | vb_mv=175.37, read_snm_mv=90.607, write_margin_mv=500 | errors=0, split_mv=372.68 | settle_us=9.704, vb_mv=182.6, vb_end_low_mv=182.6, vb_end_high_mv=182.6 | errors=0, cells=256 | errors=0, access_ns=64.038, write_ns=2.103 |
| fs_cold (fs 0 C 0.5 V, VDDH 1.98 V) | vb_mv=447.49, read_snm_mv=120.18, write_margin_mv=500 | errors=0, split_mv=76.825 | settle_us=9.778, vb_mv=451.56, vb_end_low_mv=451.56, vb_end_high_mv=451.56 | errors=0, cells=256 | errors=0, access_ns=555.34, write_ns=12.61 |
| sf_high (sf 0 C 0.6 V, VDDH 1.62 V) | vb_mv=216.65, read_snm_mv=109.5, write_margin_mv=600 | errors=0, split_mv=584.09 | settle_us=62.601, vb_mv=301.18, vb_end_low_mv=301.18, vb_end_high_mv=301.18 | errors=0, cells=256 | errors=0, access_ns=78.29, write_ns=2.299 |
| fs_high (fs 70 C 0.6 V, VDDH 1.98 V) | vb_mv=386.37, read_snm_mv=141.03, write_margin_mv=600 | errors=0, split_mv=88.148 | settle_us=9.746, vb_mv=393.2, vb_end_low_mv=393.2, vb_end_high_mv=393.2 | errors=0, cells=256 | errors=0, access_ns=45.004, write_ns=2.04 (gear; 3 errors under the trapezoidal method) |
| ff_rc_high (ff 70 C 0.6 V, VDDH 1.98 V, high R and C) | vb_mv=358.38, read_snm_mv=152.34, write_margin_mv=599.97 | errors=0, split_mv=249.96 | settle_us=9.726, vb_mv=364.77, vb_end_low_mv=364.77, vb_end_high_mv=364.77 | errors=0, cells=256 | errors=0, access_ns=15, write_ns=1.893 |
| ss_rc_low (ss 0 C 0.5 V, VDDH 1.62 V, low R and C) | vb_mv=266.83, read_snm_mv=153.1, write_margin_mv=500 | errors=0, split_mv=56.17 | settle_us=350.64, vb_mv=282.49, vb_end_low_mv=282.46, vb_end_high_mv=282.46 | errors=0, cells=256 | errors=0, access_ns=654.76, write_ns=2.51 |

Every block works at every crossing. At fs 70 C, 0.6 V the column bench's two stressed reads (wordline 33 mV low, 11.6 mV of offset against the read) first came out wrong with gear and a 10 ns step cap, although the latch nodes saw a split of about 125 mV at SAE: they still held the previous decision's levels, the low one about 0.1 V below the high one. With the step capped at 5 ns they read right, and so did all 20 mismatch samples of the sense_mismatch row run at that crossing (`signoff sim benches/crossings/crossings.toml column --corner fs_high --at temp=70 --at vdd=0.6`, where the 10 ns cap had left 15 of 20 wrong). The cap changes the sense_mismatch row at ss 0 C from 5 to 4 failing samples of 20 (`signoff sim signoff/woonap.toml column --corner ss`). The same kind of fault hid in the standby bench (Failures and fixes, Benches).

## Array layout

We draw the array in Magic from one Tcl script, layout/array.tcl (`make layout`, which writes array.gds and the .mag files into build/layout). The script paints four cells from boxes (the bitcell, the replica cell, the tap cell of the strap rows and the generator) and places them in loops, with the wordlines, rings, buses and labels drawn as explicit wires. `make picture` renders doc/array.png from the GDS.

![Drawn array](array.png)

### Bitcell

- The cell is 6.44 um wide and 1.70 um tall (10.95 um2) and is drawn under the kit's periphery (logic) rules, not its relaxed SRAM core rules. Every device has the schematic's size: PD 1.68/0.15 and PG 0.42/0.15 nfet_01v8_lvt, PU 0.42/0.6 pfet_01v8_lvt.
- Each NMOS pair is one diffusion strip at a cell edge, with the PD below and the PG above. The two pull-ups sit in an n-well strip down the middle of the column.
- The two halves are mirror images except for the cross-couple, where Q crosses to the right-hand gate on local interconnect and QB crosses to the left-hand gate on metal 1. QB therefore carries about 0.3 fF more wiring than Q (1.20 fF against 0.88 fF, averaged over the 256 cells of the extraction).
- VSS and VDDL contacts lie on one horizontal edge of the cell and the bitline contacts on the other. Cells are mirrored in alternate rows and columns, so each of these contacts is shared by two rows, and a cell's neighbours are mirror images of it, except for the strap rows beside rows 0, 7, 8 and 15.
- Metal 2 carries BL, BLB, VDDL (mid-column) and VSS (on the column edges, shared by neighbouring columns) down the array. Metal 1 carries each wordline across its row, with a poly contact at every access device.
- The replica cell is the bitcell with a metal 1 tie from QB to VDDL. The dummy column uses the same cell with both bitlines on the VDDL bus and its wordline on VSS, so data columns 0 and 15 see a cell on both sides as the inner columns do.

### Floorplan

Columns from the left are the dummy column, data columns 0 to 15 and the replica column (18 columns, 115.92 um). From the bottom:

| Part | Height | Contents |
|---|---|---|
| generator row | 6.6 um | one fbb_gen under each data column: NMOS of eight 5 um fingers, PMOS in a patch of the n-well ring |
| strap row | 1.2 um | p-taps in the p-well, n-taps in the n-well strips, one metal 1 VB strap |
| rows 0 to 7 | 13.6 um | bitcells |
| strap row | 1.2 um | as above |
| rows 8 to 15 | 13.6 um | bitcells |
| strap row | 1.2 um | as above |

- The strap rows' VB straps run into the metal 1 of the n-well ring on both sides, and the generators' drains join the bottom strap row's strap. No transistor is more than about 7 um from a strap row, and Magic's latch-up rules (15 um to a tap) pass.
- The deep n-well is one rectangle of 118.78 um by 39.86 um (4734.57 um2, perimeter 317.28 um) under everything inside the n-well ring. spice/well_junction.spice carries these figures.
- The n-well ring is 1.6 um wide and overlaps the deep n-well edge by 1.03 um inside and 0.57 um outside. It carries n-taps and a metal 1 ring on VB.
- A p+ substrate ring on VSS runs 0.5 um outside the n-well ring, with a metal 1 ring that every VSS line reaches at both ends.
- The whole block, rings and port stubs included, is 121.97 um by 45.20 um (5513 um2).

| Port | Layer | Place |
|---|---|---|
| BL0 to BL15, BLB0 to BLB15, RBL, RBLB | metal 2 | top ends of the column lines, above the VDDL bus |
| WL0 to WL15 | metal 1 | left end of each wordline, beside the dummy column |
| RWL | metal 2 | bottom end of a line down the outer side of the replica column |
| VDDL | metal 3 | bus across the top |
| VSS | metal 1 | substrate ring |
| VB | metal 1 | n-well ring |

The wordline labels sit inside the block. Metal 3 is free over the dummy column, so the decoder's wires can reach them there.

### Results

All from `signoff run signoff/array.toml` on the extracted layout:

| Check | Result |
|---|---|
| DRC | no violation in Magic's full rules or in the kit's KLayout deck |
| LVS | 1760 devices and 54 ports match |
| Extraction | 1650 fF of wiring capacitance, no resistance |
| Planted fault | deep n-well one column short: LVS finds VB and VSS shorted |

| Corner | settle_us | VB at the end |
|---|---|---|
| tt, 0.55 V, 27 C | 16.2 | 338 mV |
| ss, 0.5 V, 0 C | 350.6 | 282 mV |
| ff, 0.6 V, 70 C | 9.73 | 365 mV |

The extracted wire loads replace the estimates of the schematic (summed over every capacitor on the net in build/extracted/array.spice, from `make extract`):

| Net | Extracted | Estimate |
|---|---|---|
| WL0 to WL15 | 22.5 fF | 10 fF |
| BL, BLB | 5.9 to 6.0 fF | 8 fF |
| RBL, RBLB | 6.1 fF, 5.9 fF | 8 fF |
| RWL | 3.8 fF | 10 fF |
| VB | 1068 fF, of which 764 fF to VSS | 30 fF |

Run times on the extracted array, on a machine shared with other work (up to four simulations at once). The schematic times are the wall times a run in the Benches section of the Woonap README, from a whole sign-off run.

| Run | Extracted | Schematic |
|---|---|---|
| macro, tt 0.55 V 27 C | 200 s | 240 s (312 s at most) |
| macro, tt 0.5 V 70 C | 218 s | |
| macro, tt 0.5 V 0 C | 504 s | |
| startup, tt 0 C | 50 s | 39 s |
| startup, tt 70 C | 93 s | |
| retention, tt 0.4 V | 11 s | 11 s |

`time signoff sim signoff/woonap.toml macro --corner tt`, which runs the three macro rows above (two at a time), took 11 min 50 s of wall time and 11 min 51 s of CPU time, with errors = 0 in every run, access_ns 79.9, 82.7 and 245.2 and write_ns 3.35, 2.63 and 5.42 (27 C, 70 C and 0 C). The startup command took 1 min 36 s and the retention command 15 s.

### Failures and fixes

- **Implant slivers in the strap rows.** The first strap rows ran their p-taps to 0.13 um from the n-well strips, and Magic bridged their p+ implant into the pull-ups' across the n-tap's n+ implant, which left slivers 0.15 um wide (144 psdm.2 errors in the KLayout deck). The p-taps now end 0.47 um short of the strips and the n-tap is narrower, so implants of one kind stay 0.38 um apart.
- **Local interconnect notch in the generator.** The tie from the PMOS gate contact to its source left a notch of 0.145 um (li.3 in both decks). It is now drawn flush with the contact's pad.
- **Ring contacts at the corners.** A contact in a corner of a 0.4 um tap band has 0.115 um of tap on every side, short of the 0.12 um that licon.7 asks in one direction. The corners carry no contacts.
- **No poly end cap on the generator's drain side.** The eight fingers stopped at the diffusion edge (128 poly.8 errors in Magic). They now run 0.13 um past it.
- **Precharge listed as a cell of the array's configuration.** The start-up bench holds the bitlines with the column's precharge devices. Listed as a cell with no layout, it made the start-up row count as met on the schematic only, which failed. Its netlist now reaches the bench through `[spice] include` of signoff/array.toml.
- **Cell bench without its leaves.** With bitcell, replica_cell and fbb_gen out of the library list, the cell bench stopped with 'unknown subckt bitcell', and the column bench uses all three. They now have [[cell]] entries of their own in signoff/woonap.toml, so both benches simulate their schematics while the other benches get the extracted array.

### Open items

- Magic extracts the deep n-well's area capacitance to the substrate (about 0.57 pF of the 0.76 pF between VB and VSS), and the kit diode of spice/well_junction.spice adds its own junction capacitance (about 0.37 pF at zero bias) on top. About 0.4 pF of the well's capacitance is therefore counted twice, which only slows the start-up row (350.6 us at ss against 2000 us).
- The n-well ring's 0.57 um overhang outside the deep n-well forms an n-well to substrate junction of about 180 um2 that no netlist carries. It is reverse biased by VB like the deep n-well's and adds about 4% to that junction's area.
- The macro run at 0 C takes about twice as long as at 27 C or 70 C on the extracted array. The CPU time of a whole sign-off run should be measured again before any reduced extraction is considered.

## Standby split and parasitic bipolars

We split the idle macro's standby current into its parts and estimated the vertical bipolars under the forward-biased junctions. Every figure in this section comes from the schematic with estimated wire loads.

### How the split is measured

- `make standby-split` (scripts/studies/standby_split.tcl) runs benches/study/standby_split.sp at ff 70 C 0.6 V and tt 27 C 0.55 V. The deck runs the standby bench's harness and stimulus on a copy of the macro in which every block has supplies of its own. The script writes that copy from spice/woonap.spice and spice/column.spice at each run and refuses an instance that belongs to no block, so the copy follows the product netlist.
- Every current is ngspice's `meas tran ... avg` on its own time points, with the gear method, over the standby bench's two windows: CLK parked low (10 to 25 us) and parked high (36 to 50 us), each after a read.
- Inside the array, ngspice sums the junction currents (ibs, ibd) of every device whose body is on VB and the channel currents of the generators. The cells' channel leakage is the array's current to VSS less the current through VB. It includes the pass-gate leakage that the precharge feeds through the bit lines, which is taken out of the columns' share. Gate current and GIDL are zero in these models (igcmod, igbmod and agidl are 0).
- The script fails unless the parts add up to the rails, the current into VB equals the current out of it, and the channel share equals the sum over the array's off devices at the end of the run, each within 1%.
- Both study decks set gmin to 1e-18 S (see the failures below). A run of `make standby-split` takes about 5 minutes on two cores, and `make bipolar` about 12.

### Standby split

| Part | Rail | ff, CLK low | ff, CLK high | tt, CLK low | tt, CLK high |
|---|---|---|---|---|---|
| Well junctions, array p+ into the n-well | VDDL | 4.19 | 4.19 | 0.041 | 0.041 |
| Generators | VDDL | 2634 | 2634 | 46.9 | 46.9 |
| of which PMOS channels | VDDL | 2633 | 2633 | 46.9 | 46.9 |
| Array channels (cell leakage) | VDDL | 3750 | 3750 | 33.1 | 33.1 |
| of which off pull-ups, at 50 us | VDDL | | 3490 | | 27.4 |
| of which off NMOS, at 50 us | VDDL | | 259 | | 5.74 |
| of which fed through the bit lines | VDDL | 44.7 | 44.7 | 0.937 | 0.937 |
| Columns (precharge, sense amplifier, SR latch) | VDDL | 121 | 121 | 0.806 | 0.806 |
| Level shifters | VDDL | 0 | 0 | 0 | 0 |
| Level shifters | VDDH | 401 | 401 | 3.93 | 3.95 |
| Control (SAE gate) | VDDL | 98.4 | 98.4 | 0.796 | 0.796 |
| Control | VDDH | 0.326 | 0.208 | 0.023 | 0.010 |
| Decoder (VWL switch, wordline drivers) | VDDL | 1.9e-04 | 1.9e-04 | 3.5e-06 | 3.5e-06 |
| Decoder | VDDH | 0.075 | 0.081 | 0.001 | 0.010 |
| Data input latches | VDDH | 0.591 | 0.409 | 0.050 | 0.016 |
| Total VDDL | VDDL | 6607 | 6607 | 81.6 | 81.6 |
| Total VDDH | VDDH | 402 | 401 | 4.00 | 3.98 |
| Total | | 7009 | 7008 | 85.6 | 85.6 |
| Out of VB: array n+ junctions | VB | 2139 | 2139 | 35.5 | 35.5 |
| Out of VB: generator NMOS | VB | 499 | 499 | 11.4 | 11.4 |
| Out of VB: reverse p+ junctions | VB | 0.003 | 0.003 | 2.8e-05 | 2.8e-05 |
| Out of VB: deep n-well diode | VB | 0.099 | 0.099 | -0.004 | -0.004 |
| VB (mV) | | 356.8 | 356.8 | 332.2 | 332.2 |

Currents in nA, `make standby-split`. The rows above the totals add up to them, and the four rows below them carry the same current out of VB that the first two bring in. The standby bench gives 7.012 uA at ff (`signoff sim signoff/woonap.toml standby --corner ff`) and 0.092 and 0.087 uA in its two windows at tt (the same with `--corner tt`). The bench then used the trapezoidal method, which accounts for its first window at tt. It now uses gear, and gives 0.0865 uA in both windows at tt and 7.077 uA at ff on the extracted array.

At ff 70 C two parts make up 91% of the 7.0 uA:

- The cells' channels, 3.75 uA (54%). Almost all of it is the 272 off pull-ups (pfet_01v8_lvt 0.42/0.6 in the 256 cells and the replica column), about 12.8 nA each. The lvt PMOS leaks heavily at ff 70 C, and VB at 357 mV puts its n-well 243 mV below its source, a forward body bias that lowers its threshold further.
- The generators, 2.63 uA (38%), which is the channel current of the 16 generator PMOS (pfet_01v8_lvt 1/0.35 with its gate on its source), 165 nA each. That current is what lifts VB. It leaves VB through the forward-biased n+ junctions of the array (2.14 uA) and the generator NMOS (0.50 uA).
- The level shifters take 0.40 uA from VDDH. In a DC operating point of one shifter at ff 70 C (run once, not committed), the output PMOS (pfet_01v8 1.26/0.15) of a shifter whose Q is low leaks 36 nA with 1.98 V across it, and a shifter whose Q is high draws 5 nA.

The junction divider that finding 12 put near 4 uA does not form. The p+ junctions pass only 4.2 nA into the n-well at ff 70 C, because the kit's p+ to n-well junction leaks far less than its n+ to p-well junction (jss 2.1e-5 A/m2 and jsws 1.4e-10 A/m for pfet_01v8_lvt, against 2.75e-3 A/m2 and 6e-10 A/m for nfet_01v8_lvt). The n+ junctions do carry 2.1 uA, but only because the generator PMOS feed them, so that current is counted under the generators. The generators do not cost current overall at ff. In a DC operating point of the array alone (bit lines at VDDL, wordlines at 0, every cell given a .nodeset, run once, not committed) VB fell from 357 to 234 mV without generators and the array drew 7.0 uA instead of 6.3 uA, since the pull-ups then leak more.

At tt the macro draws 85.6 nA against the 500 nA of row 6. The generators take 46.9 nA against their 20 nA line, the cells 33.1 nA against 150 nA, the column circuits and SAE gate 1.6 nA against 60 nA, and VDDH 4.0 nA against 30 nA.

We see no cheap fix that reaches the 2 uA stretch row without touching the cell or generator sizes. The one cheap saving is the shifter's output PMOS as a pfet_01v8_hvt, as its first inverter already is, which would save about 0.3 uA at ff 70 C (eight shifters at 36 nA), with a slower Q edge at 1.8 V. We have not made it. The remaining 6.4 uA come from the lvt pull-ups and the generator PMOS. Note also that fs 70 C 0.5 V draws more than ff (9.6 uA, `make bipolar`), since the PMOS are fast there.

### Parasitic bipolars

The forward-biased n+ junctions are emitters of vertical npn devices with base and collector on VB (p-well and deep n-well), whose collector current flows from VB to VSS beside the n+ junction current. The forward-biased p+ junctions are emitters of vertical pnp devices with base on VB and collector on the substrate, whose collector current flows from VDDL straight to VSS. Neither is in the MOSFET models.

The kit's sky130_fd_pr__npn_05v5 and sky130_fd_pr__pnp_05v5 come only as fixed-size subcircuits, which take no area parameter (mult only scales their mismatch). The npn comes with emitters of 1 by 1 um and 1 by 2 um, and the pnp with 0.68 by 0.68 um and 3.4 by 3.4 um. Their saturation currents (models_bjt.spice, after the fitting factors) are 4.01e-18 A and 7.26e-18 A for the npn, and 1.40e-18 A and 7.15e-18 A for the pnp. The pnp's current grows with the emitter's perimeter (five times for 25 times the area) rather than its area. We therefore give two estimates for each:

- By area, scaled from the smaller device, npn_05v5_W1p00L1p00 (1 um2) and pnp_05v5_W0p68L0p68 (0.4624 um2).
- Fitted, with an area term and a perimeter term solved from the two sizes at the corner's own bias and applied to the emitters' area and perimeter.

The emitters are every junction forward biased by more than 25 mV at the end of the split's run, summed from each device's as, ad, ps and pd over the array, the replica column and the generators. The n+ emitters are the pull-down sources, the pull-down drains and pass-gate sources on a stored 0 and the generator NMOS sources, 1104 junctions with 547 um2 and 4448 um. The p+ emitters are the pull-up sources, the pull-up drains on a stored 1 and the generator PMOS sources, 832 junctions with 104 um2 and 1200 um. VB is the corner's own standby VB with generators from the same run.

| Corner | VB (mV) | npn by area | npn fitted | VDDL - VB (mV) | pnp by area | pnp fitted | Standby | Tenth | Larger share of standby |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 0.55 V | 332.2 | 0.320 | 0.461 | 217.8 | 8.5e-04 | 0.002 | 85.6 | 8.56 | npn 0.5%, pnp 0.0% |
| ss 0 C 0.5 V | 261.5 | 4.9e-04 | 7.0e-04 | 238.5 | 3.1e-05 | 5.9e-05 | 1.32 | 0.132 | npn 0.1%, pnp 0.0% |
| ff 70 C 0.6 V | 356.8 | 67.3 | 96.6 | 243.2 | 0.307 | 0.581 | 7009 | 701 | npn 1.4%, pnp 0.0% |
| sf 0 C 0.5 V | 138.3 | 3.9e-06 | 6.2e-06 | 361.7 | 0.005 | 0.010 | 2.71 | 0.271 | npn 0.0%, pnp 0.4% |
| fs 70 C 0.5 V | 367.7 | 77.6 | 112 | 132.3 | 0.055 | 0.114 | 9626 | 963 | npn 1.2%, pnp 0.0% |

Collector currents and standby in nA, `make bipolar` (scripts/studies/bipolar_study.tcl, which runs the split deck at every corner and then benches/study/bipolar.sp). Standby is the larger of the split's two windows.

No estimate comes near a tenth of the standby current. The largest is the npn at ff 70 C, 97 nA fitted against 701 nA, under 5% of what the same n+ junctions already pass as diodes. The devices therefore stay out of the netlist.

### Failures and fixes

- **gmin at 0 C.** ngspice puts gmin (1e-12 S by default) across every junction, about 0.3 pA at 0 C, which is as much as a junction passes there. In our first bipolar run the kit bipolars at ss and sf 0 C gave 0.27 pA of collector current a device (gmin times VB), and scaled to the emitters they seemed to exceed a tenth of standby at ss. Both study decks now set gmin to 1e-18 S. Standby then falls from 2.33 to 1.32 nA at ss 0 C and from 4.03 to 2.71 nA at sf 0 C, and VB at sf 0 C from 169 to 138 mV, while ff and tt move by less than 1.5%. The standby bench and the cell sizing study keep the default gmin, so their 0 C figures are partly gmin. The VB without generators of 247 to 248 mV at every 0 C corner, close to VDDL/2 as a divider of equal conductances would give, is likely one such figure. An operating point of the array without generators at the low gmin lost the cell states, so we have no sound figure for it yet.

## Timed model

model/woonap.sv is a behavioural model of the macro with the macro's ports. Its read access is the sum of four stages, each written as the equation that sets it, with the parameters of one corner passed in (the defaults are those of ss, 0 C):

- Clock and wordline: the VDDH logic from CLK to the wordline driver's input (T_LOGIC), then the driver's pull-up charging the wordline to VDDL/2, C_WL (VDDL/2) / I_WL. The cells conduct fully only about two more such time constants later, when the wordline is within a few thermal voltages of VDDL.
- Bitline split to SAE: RBL falls from VDDL plus the kick that PCH couples into it when the precharge device turns off, at the replica cells' current, C_RBL ΔV / I_RBL, with the current taken at VDDL above VDDL/2 and at VDDL/2 below it, down to the detector's trip V_TRIP. The detector and the SAE drivers then take T_SAE. The data bitline falls over the same time as C dV/dt = I_CELL - G_BL V, where G_BL is the conductance that the off PMOS of the sense amplifier and precharge present to VDDL, which gives the split at SAE.
- Sense amplifier and SR latch: T_LATCH + τ ln((VDDL/2) / split), for a bit that rises and one that falls.
- Level shifter: its delay from the latch outputs' crossing to Q at VDDH/2, for each direction.

Writes, reads, CE low and Q held between reads behave as on the transistors. A read whose high phase ends before SAE would fire, a read overtaken by the next rising edge, a write cut short, and an unknown CE, WE, A or CLK give X on Q (and an unknown word for a write).

The model bench (scripts/bench/model_bench.tcl, a command bench of signoff/woonap.toml) makes the parameters at each corner from three decks through signoff's model header and netlist:

| Deck | Circuit | Figures |
|---|---|---|
| benches/model/array_lines.sp | drawn array extracted, with column 0's circuits, RBL's precharge and sense enable gate, every line held by a source | C_BL, C_RBL, C_WL from two opposite ramps (their leakage cancels), G_BL, the read current of the weakest column, the replica current at VDDL, VDDL/2 and VDDL/4, I_WL of one driver at half swing |
| benches/model/read_path.sp | control and row decoder, sense enable gate driven by an RBL ramp at the replica's rates, four sense amplifiers at splits of 50 and 200 mV read both ways, four shifters each with a flip-flop load, a line of RBL's capacitance behind a precharge device | T_LOGIC, V_TRIP (DC), T_SAE, τ and T_LATCH, shifter delays, the PCH kick |
| benches/model/macro_read.sp | whole macro with the extracted array and the bench's flip-flops, one read of word 0 (benches/model.pattern) | the transistor reference: CLK to the last Q bit, CLK to the wordline and to SAE, split at SAE, from ngspice's measures on native time points, and Q checked by scripts/bench/measure/macro_check.tcl |

The model then runs in Icarus (benches/model/model_tb.sv), reading word 15 and then word 0, and its CLK to the last Q change is compared with the reference. The reference runs beside the array deck, so a corner takes about 3 minutes of wall time (189 s on average in the sign-off run) and about 4 core-minutes.

| Corner | Model access | Transistors | Error | Model SAE | Transistors SAE | Model split | Transistors split |
|---|---|---|---|---|---|---|---|
| tt 27 C 0.55 V | 56.80 ns | 60.04 ns | 5.40% | 32.51 ns | 34.54 ns | 174.0 mV | 226.2 mV |
| ss 0 C 0.5 V | 727.47 ns | 778.83 ns | 6.59% | 428.10 ns | 485.03 ns | 142.7 mV | 154.2 mV |
| ff 70 C 0.6 V | 18.92 ns | 19.24 ns | 1.67% | 12.01 ns | 12.11 ns | 255.0 mV | 386.4 mV |
| sf 0 C 0.5 V | 638.41 ns | 602.77 ns | 5.91% | 181.75 ns | 148.06 ns | 500.0 mV | 494.4 mV |
| fs 70 C 0.5 V | 150.59 ns | 166.61 ns | 9.62% | 120.00 ns | 136.17 ns | 76.4 mV | 83.0 mV |

From the model bench in the whole sign-off run that `.ci/run` made on a clean clone of commit dd1e707 (build/signoff/woonap/spec/model). The model's wordline time is within 0.4 ns of the transistors' at every corner but sf (50.8 against 47.8 ns).

The stage that the model gets most wrong is the split to SAE. At ss 0 C SAE comes 57 ns early (12%). In the reference RBL falls at about 1.6 V/us between 0.45 and 0.35 V, against 1.77 V/us from the replica's steady current, RWL's own coupling lifts RBL about 10 mV above the PCH kick, and below the trip RBL falls more slowly than the ramp on which the detector is timed. At sf 0 C SAE comes 34 ns late (23%): the fast NMOS conduct well before their wordline settles, so the two time constants of settling are too long there. The same early conduction makes the split at ff 70 C 255 mV against 386 mV, but there the sense delay hardly depends on the split, and the access agrees within 2%.

### Failures and fixes

- **Cells balanced in an operating point under signoff.** signoff's ngspice start-up file sets HSPICE compatibility, under which the array's `.nodeset` values did not hold: every cell of the operating point sat at 0.26 V on both nodes, and the read current came out at 5 pA. The array deck is now a transient from the cells' `.ic` values, and each column takes the larger of its two bitline currents, so the stored value does not matter.
- **Bitline capacitance from a fast ramp.** A 50 mV step in 20 ns gave 26 fF at ss against 37 fF at 1 MHz, since the sense amplifier's nodes follow the bitline through its pass gates only slowly at ss. At ff 70 C a slow ramp's current was swamped by leakage (the capacitance came out negative). Two opposite ramps at 0.67 V/us, whose currents are subtracted, give 32.6 fF at ss and 39.2 fF at ff.
- **Shifter delay below zero at fs.** Timed from DL at VDDL/2, the shifter's delay for a falling Q was -8.7 ns at fs 70 C, because the shifter responds to DLB as well. Its delay is now taken from the crossing of DL and DLB.
- **Reference timing after linearize.** At ff the reference's access after `linearize` onto 5 ns points was 15.8 ns, and 19.2 ns from ngspice's own measures on the native points. The reference now takes every time from `meas` before `linearize`, which only serves the pattern check and the plot.
- **Model 12 to 17% fast at first.** With the split starting at the wordline's half swing from VDDL, and the detector measured on a straight ramp, SAE came 106 ns early at ss and the fs error was 17%. The wordline's settling, the replica current at three levels for the detector's ramp, the PCH kick and the bitline's conductance brought every corner within 10%.

## Self-test controller

rtl/woonap_bist.sv is a March C- controller on VDDH in sky130_fd_sc_hd: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0, over the 16 words, once with a solid background (0x0000) and once with a checkerboard (0x5555 on even words, 0xaaaa on odd words). It launches CE, WE, A and D on the falling edge of CLK and compares Q at the rising edge after each read. A mismatch, or an unknown Q in simulation, fails the test.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, released through two flip-flops |
| start | input | starts a test from idle or done |
| mem_ce, mem_we, mem_address, mem_data | output | to CE, WE, A and D |
| mem_q | input | from Q |
| done | output | the test has finished |
| pass | output | done, with no mismatch |
| fail_address, fail_element, fail_background | output | first failing word, March element (0 to 5) and background (0 solid, 1 checkerboard) |

Reset is asserted asynchronously so that CE falls even with CLK stopped.

- `make bist` (scripts/bench/bist_bench.tcl, benches/bist/bist_tb.sv) runs the controller against the timed model in Icarus, with a good memory and eleven faults that the bench writes into the model's words after each access: stuck-at 0 and 1, a cell that cannot rise and one that cannot fall, two addresses on one word, an address on no word, four coupling faults between words and a state coupling within a word. Each case runs at two read timings (the model's ss default, about 730 ns, and about 970 ns) and must give its expected verdict, first failing address, element and background. One coupling fault is caught only by a descending element, and the state coupling only by the checkerboard.
- `make reset-test` (benches/bist/reset_tb.sv) counts every output bit that is X or Z after reset, first with CLK stopped.
- `make flow` (scripts/bench/flow.tcl, flow/) runs the stock OpenROAD flow on sky130hd with its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries, a clock of 20 ns, a hundred times the macro's rate, and a 5% derate, and reads the router's violations and the worst setup and hold slack of each corner with the final parasitics.

## Standby against flip-flops

`make flipflop-standby` (scripts/studies/flipflop_standby.tcl, benches/study/flipflop_standby.sp) simulates one sky130_fd_sc_hd__dfxtp_1 on VDDH at each corner, holding a 0 and a 1 with CLK parked low and then high, and scales its current to 256 flip-flops. The currents are ngspice's `meas tran ... avg` over a window after the state is clocked in, with gear, and the script fails unless Q holds its value within VDDH/10.

- The kit's SPICE netlist of the cell gives only W and L, so the model would leave every junction out. The script extracts the kit's own layout of the cell with Magic at each run and gives every device of the netlist the areas and perimeters of its match in the layout. It fails unless both hold exactly the same devices.
- The deck sets gmin to 1e-18 S, as the other study decks do. With ngspice's default gmin one flip-flop drew 24 pA at ss and 33 pA at tt instead of 2.5 to 5 pA and 9 to 12 pA (a run once, not kept).
- The kit's typical Liberty lists about 0.008 to 0.009 nW a state for the cell at 1.8 V and 25 C, about 5 pA, against 9 to 12 pA simulated at 27 C.

The datasheet compares these figures with the macro's standby at every corner. The macro draws more at every corner, 32 times as much at tt and 270 to 480 times at 70 C, since its lvt pull-ups and generator PMOS leak far more than the flip-flops' high-threshold devices.
