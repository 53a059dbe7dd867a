# Design notes

These notes keep the sizing studies and every design failure met so far, with its cause and fix. Figures name the run that made them and say whether they come from the schematic, with junction areas on every device, or from the drawn array after extraction. The sections up to the open items of the first cut were written on the schematic with estimated wire loads, before the array was drawn.

## Bitcell and generator sizing

The 6T cell was sized on one column of 16 cells with its generator and its share of the deep n-well junction, in DC, with each storage node of the cell under test forced in turn for the butterfly. The deck is `benches/study/cell_sizing.sp` and `make cell-study` (scripts/studies/cell_study.tcl) reruns every point below. PD and PG are nfet_01v8_lvt 1.68/0.15 and 0.42/0.15 throughout, and the PU is pfet_01v8_lvt 0.42 um wide.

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
- 40 um and 1 um were kept. The larger pair gains nothing on the worst corner and draws more (8.3 nA against 4.9 nA a column at tt).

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

### Offset and circle of the VDDL latch

The latch of this closure regenerated from VDDL. `make sense-offset` measured its offset sigma at 7.4 to 8.8 mV with a mean of 1.9 to 8.2 mV toward the previous decision, and `make sense-circle` read every point of the joint 4 sigma circle at tt 27 C and fs 70 C but failed three at ss 0 C. At the failing point with the pass gate 3.5 sigma weak and 1.9 offset sigmas against the read, SAE fired with 6.4 mV of split, both latch nodes dropped together to about 0.38 V and drifted, and the output latch's PMOS set path lifted DL to 0.08 V before SAE fell. The same read failed with the step capped at 5 ns and at 0.5 ns. Both latch NMOS had 0.3 to 0.4 V of gate drive there, so no sizing could bring the loop gain to regeneration. Eleven circle runs with other latch sizes, a later SAE and a lower detector trip are kept in the history of this file. The sense_mismatch row failed 3 to 6 of its 20 samples at ss 0 C over the three recorded attempts. The sense path was rebuilt to regenerate from VDDH (next section).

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


## Sense path regenerating from VDDH

The sense amplifier, its output latch and the sense enable gate were rebuilt so that the decision regenerates from VDDH, the only supply with gate drive at ss 0 C. Every figure in this section comes from the schematic of the column circuits, and the macro figures from the drawn array extracted with the periphery on its schematic.

### Structure

Each column's sense amplifier (xschem/sense_amp.sch) has four parts:

- Sampling. NMOS pass gates (nfet_01v8 0.42/0.15) gated by PASS at VDDH join BL and BLB to the sense nodes SL and SR from RDEN until the latch fires. They pass VDDL with about 0.5 V of gate drive at ss 0 C.
- Latch. A cross-coupled pfet_01v8 pair (3/0.3 um) in the VDDH well is fed from VDDH through a header gated by HDR, and a small cross-coupled nfet_01v8_lvt pair (0.42/0.5 um) pulls the losing node to VSS through a tail gated by SAE. The PMOS pair acts first, with 1.1 V of gate drive at ss 0 C, so the nodes part in about a nanosecond and its matching sets most of the offset.
- Return. NMOS gated by RST at VDDH return SL and SR to VDDL after every read, once the output latch has closed, so no decision carries over into the next read.
- Output latch on VDDL. DL and DLB are set through NMOS followers from VDDL and cleared through NMOS to VSS, both gated by the sense nodes at VDDH and enabled by SAED. The data device of every path sits next to its rail, so its source and drain stay at the same level whatever the held word, and SL and SR see the same load. A keeper of regular-threshold devices holds the word between reads, so the shifter sees complementary inputs at all times.

Every PMOS on a node that reaches VDDH sits in the VDDH well. The sense enable gate (xschem/sae_gate.sch) keeps the RBL detector and its dynamic node, and drives five lines across the 16 columns:

| Line | High while | Loads |
|---|---|---|
| PASS | RDEN is high and the detector has not fired | 32 pass gates |
| HDR (active low) | the detector has fired and PASS has fallen | 16 headers |
| SAE | as HDR | 16 tails |
| SAED | SAE, delayed by three starved stages | 64 output latch enables and 16 inverters of the kick's cancellation |
| RST | RDEN and SAED are both low | 32 return devices |

In a read, RDEN rises, RST falls and PASS rises, so the sense nodes follow the bitlines. When RBL trips the detector, PASS falls first, then HDR falls and SAE rises, and the pair regenerates. SAED rises 7.6 ns later at ss 0 C (3.4 ns at ff 70 C, model bench) and the output latch moves. When RDEN falls the detector's node is preset, HDR, SAE and SAED fall in turn, and RST returns the sense nodes to VDDL. Writes never reach the sense nodes, because PASS stays low without RDEN.

### Read at ss 0 C

The macro bench reads its pattern at ss 0 C, 0.5 V in 575.0 ns, against 783.7 ns with the VDDL latch (whole sign-off run in `.ci/run` on a clean clone of commit b89cf45, extracted array, the same figure as on commit 7b1f91b). The model bench's one read of word 0 there fires SAE at 490 ns with 245 mV of split on column 0, and the last Q bit follows 88 ns later, of which the level shifter takes about 77 ns. The data bitline is lighter than before (20.3 fF against 32.6 fF at ss, model bench), since the sense node sits behind an NMOS pass gate that is off outside the read and carries about 8 fF of gates.

Read energy at tt is 3.49 pJ (the same run), against 2.80 pJ with the VDDL latch. The split of the first sizing (`make energy-split`, 3.77 pJ, sum of the blocks within 0.4% of the bench) gave the level shifters 1.05 pJ, the sense enable gate and its five lines 0.81 pJ and the sense amplifiers 0.66 pJ from VDDH. The second sizing cut the latch PMOS from 4 to 3 um, the header from 2 to 1 um and the tail to minimum, and narrowed the line drivers.

### Offset

`make sense-offset` places 16 sense amplifiers with mismatch on, driven by one sense enable gate as in the macro, each with its own precharged bitline pair of 30 fF, and steps the split from -40 to +40 mV by 2 mV, with 1000 ns of precharge a step and 4 fixed seeds. A site's offset is the split at which its decision turns. Since every step before the turn decides 0, a memory of the previous decision shows as a positive mean.

Run of `make sense-offset` on commit 7b1f91b (schematic, chgtol 1e-16 C):

| Condition | Samples | Mean (mV) | Sigma (mV) | Lowest (mV) | Highest (mV) |
|---|---|---|---|---|---|
| ss 0 C 0.5 V | 64 | -1.31 | 9.52 | -33.0 | 17.0 |
| tt 27 C 0.5 V | 64 | -1.28 | 9.49 | -31.0 | 17.0 |
| fs 70 C 0.5 V | 64 | -1.03 | 10.52 | -31.0 | 19.0 |

The mean is within 2 mV at every condition, against 1.9 to 8.2 mV toward the previous decision with the VDDL latch, and its standard error over 64 samples is about 1.3 mV. The largest sigma sets the column bench's stress (1.3 sigmas against the read) and the circle's offsets. Both use 10.63 mV, the largest sigma of the same study run with trtol=1 before the charge tolerance was set, which is 1% above this run's 10.52 mV and so errs on the side of a harder read.

The offset's parts were found with the kit's mismatch taken out of chosen devices (the model divides its threshold spread by the square root of the instance's mult, which was set to 1e6 in a copy of the netlist), at ss 0 C on an earlier sizing (4/0.3 um PMOS, sigma 10.4 mV): without the PMOS pair's mismatch the sigma fell to 5.1 mV, and without both pairs' to the staircase's 2 mV step. A 10 mV source in series with one gate moved the offset by 10 to 11 mV for a PMOS of the pair, 1 to 2.5 mV for an NMOS of the pair, and not measurably for the pass, return, header and tail devices.

### Sense circle and sense under mismatch

`make sense-circle` runs the column bench without mismatch at five points of the joint 4 sigma circle, with the offset sigma above.

Run of `make sense-circle` on commit 7b1f91b (schematic, without mismatch, offset sigma 10.63 mV, pass gate sigma 21.7 mV):

| Condition | Pass gate (sigma) | Offset (sigma) | Wordline low (mV) | Offset (mV) | Errors | Smallest split at SAE (mV) |
|---|---|---|---|---|---|---|
| ss 0 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 32.8 |
| ss 0 C 0.5 V | 3.5 | 1.9 | 76.0 | 20.2 | 0 | 28.2 |
| ss 0 C 0.5 V | 3 | 2.6 | 65.1 | 27.6 | 0 | 35.7 |
| ss 0 C 0.5 V | 2 | 3.5 | 43.4 | 37.2 | 0 | 66.9 |
| ss 0 C 0.5 V | 0 | 4 | 0.0 | 42.5 | 0 | 212.8 |
| tt 27 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 59.9 |
| tt 27 C 0.5 V | 3.5 | 1.9 | 76.0 | 20.2 | 0 | 58.4 |
| tt 27 C 0.5 V | 3 | 2.6 | 65.1 | 27.6 | 0 | 69.5 |
| tt 27 C 0.5 V | 2 | 3.5 | 43.4 | 37.2 | 0 | 105.2 |
| tt 27 C 0.5 V | 0 | 4 | 0.0 | 42.5 | 0 | 233.2 |
| fs 70 C 0.5 V | 4 | 0 | 86.8 | 0.0 | 0 | 73.8 |
| fs 70 C 0.5 V | 3.5 | 1.9 | 76.0 | 20.2 | 0 | 70.0 |
| fs 70 C 0.5 V | 3 | 2.6 | 65.1 | 27.6 | 0 | 81.2 |
| fs 70 C 0.5 V | 2 | 3.5 | 43.4 | 37.2 | 0 | 118.5 |
| fs 70 C 0.5 V | 0 | 4 | 0.0 | 42.5 | 0 | 257.0 |

Every point reads at the three conditions. The smallest split at SAE is twice what the VDDL latch saw at the same points, mostly because the bitline is lighter. The locked sense_mismatch row (20 samples at radius 2, pass gate 1.5 sigma weak and 1.3 offset sigmas of 10.63 mV, 13.8 mV, against the read) reads every sample at ss 0 C, tt 27 C and fs 70 C (sign-off run in the README).

The column bench at the crossings of the specification's ranges (`tclsh scripts/studies/crossings.tcl column` on commit 16ae449, without mismatch, chgtol 1e-16 C) reads every bit:

| Crossing | errors | split_mv |
|---|---|---|
| fast_hot_low (ff 70 C 0.5 V, VDDH 1.62 V) | 0 | 229.26 |
| sf_hot (sf 70 C 0.5 V) | 0 | 373.46 |
| fs_cold (fs 0 C 0.5 V, VDDH 1.98 V) | 0 | 160.54 |
| sf_high (sf 0 C 0.6 V) | 0 | 604.76 |
| fs_high (fs 70 C 0.6 V, VDDH 1.98 V) | 0 | 217.45 |
| ff_rc_high (ff 70 C 0.6 V, high R and C) | 0 | 355.51 |
| ss_rc_low (ss 0 C 0.5 V, low R and C) | 0 | 110.03 |

The same run with trtol=1 instead of the charge tolerance read every bit too, with splits within 1.1 mV of these.

### Failures and fixes

- **The latch resolved the wrong way under the output latch's load.** The first cut enabled the output latch with SAE itself, with the enable device next to the rail. The held word then reached the source of one data device as soon as SAE rose, pulled its sense node down through the gate capacitance, and a 4 mV split resolved the wrong way at ss 0 C (a test deck of one amplifier, outside the project). The output latch is now enabled by SAED once the latch has resolved, and each data device sits next to its rail.
- **DL rose through a PMOS stack at ss 0 C.** With clear paths alone and a keeper of two lvt PMOS in series, DL rose at 1.6 mV/ns at ss 0 C, about 150 ns to VDDL/2. The NMOS followers from VDDL, gated at VDDH, set it within a nanosecond.
- **A starved delay that did not delay.** With the long always-on device (0.42/8 um) between the switch and VSS, SAED followed SAE by 0.5 ns at ss 0 C, because the long device's own channel, held at VSS, took the stage's charge at once. Next to the output it delays about 2.5 ns a stage. A 20 um long nfet_01v8 failed its operating point at ss, and the kit's pfet_01v8 models stop at 8 um.
- **The latch at its balance point in the simulator.** With ngspice's default charge tolerance (chgtol 1e-14 C, near the whole swing of a sense node) single time steps of 2 to 3 ns crossed the sense enables and the regeneration. The column bench then read 2 of its 4 bits wrong at ss 0 C without mismatch, and in the macro bench at tt both sense nodes of every column settled at 0.766 V, the latch's balance point, and 70 bits were wrong. The energy bench read 4.17 pJ in that state, with the stuck latches drawing current from VDDH. trtol=1 mended the column and the macro at tt, but at fs 70 C one step of 2.4 ns left the latch on the right side and the next flipped it, and the model's reference read gave 16 wrong bits. chgtol=1e-15 C still failed the column at ss 0 C. With chgtol=1e-16 C every bench reads right, and every bench with a sense amplifier now sets it. A macro run at tt then took 14.5 min against 9.1 min with trtol=1 and 8.6 min with the defaults, three runs at once on a shared machine.
- **A small PMOS pair.** In a test deck of 16 amplifiers outside the project, a pair of 1/0.3 um gave an offset sigma of 12 to 15 mV at ss 0 C. 4/0.3 um gave about 9 mV and 6/0.3 um hardly less, since the offset per mV of the pair's threshold difference rose from 1.1 to 1.2 as the pair widened.
- **Read energy over the target.** The first sizes (PMOS 4/0.3 um, 2 um header, 1 um tail) read 3.77 pJ at tt, against the target of 3.6 pJ. The second sizing reads 3.48 pJ, with the offset sigma up from about 9 to 10.6 mV.
- **The model at sf 0 C.** With the wordline taken as settled two driver time constants after half swing, the model's SAE came 34 ns late at sf 0 C. The new sense path takes only 25 ns after SAE there, so the access error rose to 19.1%, over the 15% limit. The settled time is now measured on the decoder's own wordline (CLK to within 10% of VDDL, model bench), which brings sf to 2.7%. At ss 0 C the same change moves SAE 16 ns earlier and the error rises from 10.4 to 13.1%.
- **A read at fs 70 C still decided wrong in one simulator step.** With chgtol=1e-16 C, the standby bench at fs 70 C (`signoff sim signoff/woonap.toml standby --corner ss,sf,fs`, which CI does not run at fs) read word 0 after CLK was parked high for 20 us as the previous word. Run again with more nodes saved, the same deck read that word right and the word before it wrong in column 0, where one accepted step of 3.4 ns took FIRE from 0.21 to 1.66 V, PASS and HDR to VSS, SAE to VDDH and the sense nodes from 0.295 and 0.581 V to 1.93 and 0.04 V, the wrong way round for a 286 mV split. A latch whose offset sigma is about 10 mV cannot resolve a split of that size the wrong way, so it is taken for ngspice's step control and not the design. A bench's verdict could therefore change with its step history. The stimulus generator now writes a PWL source on a node of its own with a corner every 2 ns from 10 to 520 ns after each read's CLK rise. That window spans SAE over the corners, 12.9 ns at ff 70 C, 0.6 V (model bench) and 485 to 490 ns at ss 0 C, 0.5 V (the five reads of the macro bench), and runs on for the regeneration and SAED. ngspice takes a time point at every corner and restarts after it at a tenth of the interval, so the step stays under about 1 ns across the window. On commit 646f58a the standby bench at fs 70 C reads every word with it (`signoff sim signoff/woonap.toml standby --corner fs`, extracted array, 9.264 uA, 714 CPU s), and the same deck without the source reads word 0 after the high park as 0xaaaa (32 wrong bits, 636 CPU s). The energy, standby and model stimuli and the column and latch benches carry the breakpoints. The macro bench does not, because they add 63% to each of its twelve runs at the charge tolerance that every bench keeps (CPU, below).

### CPU

The whole sign-off run is timed from `.ci/run` on a clean clone (README). These runs show where the time goes. Each is one ngspice run of one deck, timed by `/usr/bin/time` on this machine's eight cores with other runs beside it. The first two were timed on commit 4b5948a, which brought in the grounded netlist, the next six on commit 7b1f91b, and the last two on the macro deck of commit f5e221f at tt 70 C, copied out of a sign-off run.

| Run | CPU time | Result |
|---|---|---|
| macro at sf 0 C, Magic's netlist of the array (before the sense path change) | 303 s | reference |
| the same on the grounded netlist | 252 s | 17% less, kept |
| macro at tt, chgtol 1e-16 C (the benches' setting) | 941 s | reads right |
| macro at tt, ngspice's default chgtol (1e-14 C) | 595 s | reads right |
| macro at fs 70 C, default chgtol | 573 s | 50 wrong bits |
| macro at fs 70 C, chgtol 1e-15 C | 755 s | 32 wrong bits |
| macro at fs 70 C and tt, trapezoidal method, default chgtol | 506 and 527 s | every bit right, but access 511 and 505 ns against 160 and 45 ns, the latch resolving late |
| macro at tt 70 C with signoff's start-up file (ngbehavior=hsa) | 701 s | 9.6 s subcircuit expansion, 4.1 s parsing, 693 s analysis |
| the same deck without signoff's start-up file | 854 s | 258 s subcircuit expansion, 75 s parsing |

The charge tolerance costs 1.6 times a macro run and cannot be eased while the latch needs it. The first timings of subcircuit expansion (323 s of a 488 s run of the first 6.1 us) had expansion take a third of every macro run. They match the run above without signoff's start-up file; how they were run was not recorded, so they are taken to have been made the same way. Under signoff's settings, which CI uses, expansion takes 10 s. The analysis takes the rest. In the run above it accepted 7904 time points and rejected 2902 in 39085 Newton iterations, and loading the devices took 524 s, 13.4 ms an iteration. 6540 of the accepted steps were shorter than 1 ns, in the first tens of nanoseconds after each clock edge, where the charge tolerance holds every switching node to 1e-16 C. The 1042 steps of 10 ns or more cover 20.4 of the 22.1 us. Fewer devices per deck would shorten each iteration but not cut their number, and the bench's 23 input flip-flops are 552 of the 4025 kit devices of a macro deck.

Breakpoints across the sense window were timed on the macro deck at tt (extracted array, ngspice on copies of signoff's deck under its start-up file, `/usr/bin/time` on this machine with other runs beside it). Each corner of the breakpoint source costs about four time points, so corners 0.5 ns apart force about 9 points per ns and corners 2 ns apart about 2. A PULSE source with a pulse count does not force its corners the same way.

| Breakpoints | Charge tolerance | CPU time | Analysis |
|---|---|---|---|
| none (commit 4417d5c) | 1e-16 C | 864 s, 250 s of it expansion without the start-up file | 600 s |
| 0.5 ns apart, 10 to 520 ns | 1e-16 C | 1566 s | 1533 s |
| 2 ns apart, 10 to 520 ns (commit 646f58a) | 1e-16 C | 992 s | 979 s |
| 2 ns apart, 10 to 520 ns | default | 527 s | 480 s |

SAE moves from 13 ns to 490 ns over the corners, so no common window is narrow. With the charge tolerance kept, the breakpoints add 63% to a macro run's analysis, 12% to a standby run and 58% to a column run. With the breakpoints in place the macro bench read every bit at all twelve of its conditions at ngspice's default tolerance, in 516 to 734 CPU s against 992 to 1128 s at 1e-16 C (runs on 646f58a; the 1e-16 C references were run at tt, ss 0 C and fs 70 C only). The figures moved, however. At tt the read energy fell from 3.498 to 3.352 pJ (4.2%) and the write time rose from 3.30 to 4.86 ns, a figure then read off the 5 ns grid of the linearized data. Since a figure moved by more than 1%, every deck keeps 1e-16 C. The macro bench then goes without the breakpoints, because they would add about 100 core-minutes to the whole run, and its twelve runs read every bit at 1e-16 C in every sign-off run so far. The column bench at the default tolerance and the standby bench at tt and ff were not run.

In `.ci/run` the faults are planted only after every row has run, and signoff gives each of the three faults a third of the cores. The wordline driver fault then runs the model bench at five corners two at a time, which took 887 s of wall time on commit f5e221f, while the generator gate fault's one standby run took 652 s. The model bench used to start its read path deck only when both the reference read and the array deck had ended. It now starts it as soon as the array deck ends, beside the reference read, which takes about 80 s off a model run at ss (the reference read alone takes 275 s there).

## Periphery with wire loads

Every net above the leaf cells now carries an estimated wire load beside its instance in the SPICE above the leaves (spice/woonap.spice, spice/column.spice, spice/control.spice, spice/row_decoder.spice), and the model bench's read-path deck carries the same loads. Each estimate is a length from the floorplan at 0.1 fF/um on metal 1 or 2, and the gates and drains on the net stay in the leaves. The floorplan places the control and decoder left of the array and the data latches and column circuits below it, at the array's 6.44 um column pitch and 1.7 um row pitch.

| Nets | Length | Load |
|---|---|---|
| PASS, HDR, SAE, SAED, RST | across the 16 columns (103 um) and 7 um to the sense enable gate | 11 fF each |
| WEN | across the 16 columns | 11 fF |
| PCH | across the 16 columns and the replica column | 12 fF |
| DOPEN (data latch opening) | under the 16 data latches | 13 fF |
| WD and WDB (write data) | through the column circuits' height | 2.5 fF each |
| SL and SR (sense nodes), DL and DLB | within the sense amplifier and to the shifter, 10 um | 1 fF each |
| PULL and LEVEL (shifter) | across the shifter, 5 um | 0.5 fF each |
| Q | from the shifter to the macro's pin, 20 um | 2 fF |
| predecode lines and WLEN in the decoder | along the 16 rows, 30 um | 3 fF each |
| VWL | along the 17 wordline drivers | 3.5 fF |
| address lines, RDEN, control and decoder locals | 3 to 30 um | 0.3 to 3 fF |

The sense nodes and the shifter's PULL and LEVEL became ports of their leaf cells to carry these loads. LEVELB, MIRROR and REF of the shifter join two devices each and carry none. The write data nets, which were named DL and DLB like the output latch's nodes, are now WD and WDB.

### Read energy and access with the loads

The loads alone took read energy at tt from 3.49 to 3.96 pJ, over the target of 3.6 pJ and within 1% of the specification's 4 pJ. Two changes brought it back to 3.48 pJ. The output latch's kick cancellation then added 0.36 pJ, and a third change took back 0.06 pJ. Each step was run with `signoff sim signoff/woonap.toml energy --corner tt` on the extracted array:

| Change | Read energy at tt |
|---|---|
| none, before the loads (clean-clone run of b89cf45) | 3.49 pJ |
| wire loads | 3.96 pJ |
| data latches open only ahead of a write (DOPEN) | 3.72 pJ |
| shifter's LEVEL pull-up MPOUT from 2 to 0.42 um | 3.48 pJ |
| output latch's kick cancelled and keepers resized (Output latch: kick and hold) | 3.84 pJ |
| bitline precharge devices from 1 to 0.6 um | 3.78 pJ |

The energy split of the loaded macro before the last two changes (`tclsh scripts/studies/energy_split.tcl`, whose blocks summed to 3.938 pJ against the bench's 3.963 pJ) gave the level shifters 1.134 pJ, the sense enable gate with its five lines 0.813 pJ, the sense amplifiers 0.564 pJ, the precharge enable 0.281 pJ, the latch opening 0.232 pJ and the clock and delay line 0.234 pJ, all from VDDH.

- **Data latch opening.** Every cycle opened all 22 input latches, so a read swung the 16 data latches' opening line and their inner inverters for nothing. The control now makes DOPEN from LOPEN and the latched WE (one nand2_h and one inv4_h), so the data latches open only while the next cycle is a write. They close with LOPEN at CLK's rise, one gate later, and the data inputs change only after CLK's fall. After a write the first opening can still pass a short DOPEN pulse until WE's latch takes the new value, which loads the data latches with the read cycle's inputs and has no other effect.
- **Shifter pull-up.** A test deck of one shifter with a flip-flop D pin on its own supply, DL and DLB ramps of 10 ns and the wire loads above gave 60.4 fJ from VDDH a toggle at tt, almost all of it switched capacitance (2 and 30 ns ramps gave within 1.5% of it). MPOUT, which feeds LEVEL from the diode's node MIRROR, was 2 um wide, although the diode sets its current, and it loaded PULL through its gate and LEVEL through its drain. At 0.42 um the deck gives 46.7 fJ at tt. CLK-to-Q of the shifter moved from 8.2 and 9.1 ns to 8.3 and 7.7 ns at tt, from 86 and 69 ns to 84 and 52 ns at ss 0 C, 0.5 V, and from 23 to 43 ns (rise) at sf 0 C, where reads are fastest. A long hvt inverter input of 0.5 um instead of 1 um would have saved 3 fJ more, but the kit's pfet_01v8_hvt model at 0.42 by 0.5 um fails its parameter check at ss.

The energy split after both changes (`tclsh scripts/studies/energy_split.tcl` on commit ac05e87, tt, extracted array, charge tolerance as the energy bench) sums to 3.484 pJ against the bench's 3.483 pJ. Each of the five sense lines leaves the sense enable gate through a zero-volt source of its own in the split's copy of the macro, and VDDH times the charge that flows into the line while it rises is the line's part.

| Block | VDDL (pJ) | VDDH (pJ) |
|---|---|---|
| level shifters | 0.0 | 0.809 |
| sense enable gate and its lines | 0.012 | 0.814 |
| of which the PASS line | | 0.088 |
| of which the HDR line | | 0.097 |
| of which the SAE line | | 0.065 |
| of which the SAED line | | 0.136 |
| of which the RST line | | 0.083 |
| sense amplifiers | -0.024 | 0.587 |
| precharge enable | | 0.295 |
| clock buffer and delay line | | 0.237 |
| address and control latches | | 0.177 |
| decoder | | 0.121 |
| latch opening (LOPEN and DOPEN) | | 0.117 |
| wordline enable | | 0.095 |
| write and read enables | | 0.053 |
| wordline supply | 0.023 | 0.0 |
| data latches | | 0.001 |
| columns (precharge, write drivers) | 0.080 | |
| array | 0.087 | |
| total | 3.484 | |

The five lines take 0.469 pJ together. SAED is the largest, since it enables four devices in each output latch.

- **Precharge width.** The bitline precharge devices (pfet_01v8_lvt, L 0.35 um) were 1 um wide with no reason given for the width. At 0.6 um PCH carries about a third less gate, the bitline less drain, and the macro bench at ss 0 C still reads every bit, 5.7 ns faster (576.3 against 582.0 ns), since the bitlines are lighter.

The target of 3.6 pJ is missed at 3.78 pJ with all of these, and stands in signoff/pending. The specification's row 7 (4 pJ) is met.

Read access at ss 0 C, 0.5 V with the loads is 580.0 ns before the data latch opening and the shifter change, 579.7 ns after them, 582.0 ns with the output latch's cancellation and 576.3 ns with the narrower precharge, against 575.0 ns without loads (`signoff sim signoff/woonap.toml macro --corner ss --at temp=0`, extracted array, access measured on ngspice's native time points since the later run).

## Output latch: kick and hold

The output latch now cancels the charge that SAED's fall puts on DL and DLB, and its keepers hold a low at fs 70 C. A minimum inverter on VDDH in each sense amplifier makes SAEDB. SAEDB gates one dummy nfet_01v8 0.42/0.15 on DL and one on DLB, each with source and drain on its node, half the joint width of the node's two enables. A 34 fF MIM capacitor (cap_mim_m3_1, 4 by 4 um) from each node to VSS holds the node for the 0.1 ns before the dummy acts. The NMOS keepers are nfet_01v8_lvt 0.42/0.3 and the PMOS keepers stay minimum pfet_01v8.

At fs 70 C the new NMOS keeper conducts 86 nA against the off PMOS keeper's 1.1 nA, where the old one gave 1.7 nA. At sf 0 C the PMOS keeper conducts 0.60 nA against 0.73 pA of lvt NMOS leakage. A longer or hvt PMOS would give only about 4 pA there.

The column bench prints latch_kick_mv. For each read it measures the largest distance of DL and DLB from the level that they held when RDEN fell, up to the next RDEN rise. The latch bench (one column, a 1 and a 0 each held for 20 us) prints latch_hold_mv, the larger distance of DL and DLB from their rails. Both measures are ngspice measures in benches/measure, with their tests in tests/latch_measures.test. The project rows hold latch_kick_mv to 25 mV at tt, ss and fs under the sense row's conditions, and latch_hold_mv to 50 mV at every corner.

Column and latch benches without mismatch, schematic of e4d71bb (before) against commit 08e9e0b (after):

| Corner | latch_kick_mv before | after | latch_hold_mv before | after |
|---|---|---|---|---|
| tt 27 C 0.5 V | 98.6 | 20.7 | | |
| tt 27 C 0.55 V | | 20.4 | 0.017 | 0.0035 |
| ss 0 C 0.5 V | 87.5 | 16.3 | 1.70 | 0.057 |
| fs 70 C 0.5 V | 105.0 | 19.9 | 170.8 | 0.60 |
| sf 0 C 0.5 V | 88.6 | 20.3 | 0.118 | 0.217 |
| ff 70 C 0.6 V | 98.7 | 23.5 | 0.068 | 0.013 |

Every read of the column bench writes the opposite word into the latch, and all of them read right at all five corners, so the set and clear paths overpower the new keepers. Over the 20 mismatch samples of the sense row's conditions (commit 3495962) the kick is 15.5 to 17.9 mV at ss, 19.8 to 22.4 mV at tt and 18.7 to 21.6 mV at fs, and every sample reads.

The offset study (`tclsh scripts/studies/sense_offset.tcl --jobs 2` on commit 08e9e0b, schematic) gives means of -1.16, -0.81 and -0.34 mV and sigmas of 10.97, 10.69 and 10.70 mV at ss 0 C, tt 27 C and fs 70 C. The same study with the sense amplifier of e4d71bb gives 9.96, 9.87 and 10.60 mV. Since the study reads the decision from DL, the output latch is part of the offset. The column bench's stress is now 14.3 mV (1.3 times 10.97 mV), and the circle uses 10.97 mV. Every circle point reads at ss 0 C, tt 27 C and fs 70 C (`tclsh scripts/studies/sense_circle.tcl --jobs 2` on commit 3495962), with the smallest split at SAE 26.7 mV at ss (the point 3.5 sigma weak, 1.9 offset sigmas against), 59.8 mV at tt and 65.8 mV at fs.

Per column and read at tt the inverter and dummies take 9.9 fJ and the MIM capacitors 8.6 fJ (column bench). On the whole macro the cancellation costs about 0.35 pJ a read in the energy bench, where every bit toggles: 0.175 pJ from VDDL for the MIM capacitors and 0.176 pJ from VDDH for the inverters and dummies (energy bench at tt on commit 3495962 against e4d71bb, both before the data latch opening and the shifter change).

### Failures and fixes

- **Dummies alone left most of the kick.** With the dummies and a minimum inverter, the kick was still 58 to 63 mV at tt, ss and fs. The enables release their charge as SAED falls, but the dummy's channel forms only after SAEDB has risen past the node's level plus a threshold. Even an ideal mirror of SAED (VDDH - SAED) left 30 to 41 mV. The MIM capacitors hold the node over that lag.
- **A complement that leads SAED did worse.** Both leading versions (SAEDB as the inverse of the delay line's SD2 stage, and enables driven from a local buffer behind the dummy's inverter) gave 40 to 73 mV. The dummy formed while the enables still held the node, so its charge came from the rails instead of from DL.
- **A slower SAED fall did not help.** With the sense enable gate's SAED pull-down 1 to 8 um long, the kick stayed at 50 to 70 mV. The NMOS follower cannot hold a high DL once SAED is less than a threshold above VDDL, and RST reset SL and SR while the enables were still partly on.
- **A stronger inverter cost too much energy.** An inverter with a pfet_01v8_lvt 2/0.35 pull-up cut the kick with dummies alone to 36 to 49 mV. With 17 fF on each node it reached 17 to 19 mV, but it cost 54 fJ per column and read.
- **A low crept up at fs 70 C.** The minimum regular keepers let a held low creep to 0.171 V over 20 us, because the off PMOS leaked about as much as the on NMOS conducted. The lvt 0.42/0.3 NMOS keepers hold it within 0.6 mV.
- **The first kick measure looked in the wrong place.** Its windows started at SAED's fall through 0.9 VDDH and took the held level at the window's end. By that crossing DLB had already moved 15 mV, and at fs 70 C the largest distance came from the hold creep at the window's end, not from the kick. The windows now start at RDEN's fall and take the held level there.
- **The node check failed on the new measure.** The node check of make test read `v($kick_node)` as a node name. The measure now works on vector copies of v(dl) and v(dlb).
- **The circle could not find the deck's include.** The circle runs the column deck from its own folder, where the relative `.include` failed. The script now makes the deck's includes absolute.

The sizing runs behind these failures used copies of the column deck outside the project and are not recorded elsewhere.

## Scripts and measurements

### Access on native time points

The macro bench wrote its waveforms after `linearize` onto the 5 ns print grid, so access_ns and write_ns moved in steps of 5 ns and were known to about half a step. The bench now writes ngspice's own time points. The macro check times a crossing only when the samples on either side of it lie at most 2 ns apart, so data on a linearized grid leave both figures out instead of rounding them. The errors check still samples Q 1 ns before each rising edge.

A run keeps about 8000 time points (7.1 to 7.7 MB), and the check takes under a second. Around the crossings that are timed, the samples lie at most 0.53 ns apart (Q at ss 0 C). Around the clock they lie at most 0.02 ns apart, around the write wordline 0.13 ns and around the cell nodes 0.05 ns.

The runs below are `signoff sim signoff/woonap.toml macro` on the extracted array with the leaves from their schematics, before the periphery carried wire loads. The 5 ns figures come from the same run's data resampled onto 5 ns points and checked by the previous macro check. Errors are 0 in every run.

| Condition | Commit | access_ns, 5 ns grid | access_ns, native | write_ns, 5 ns grid | write_ns, native |
|---|---|---|---|---|---|
| ff 0 C 0.5 V, VDDH 1.98 V | 7b3a2d9 | 35.000 | 38.302 | 2.145 | 0.246 |
| ss 0 C 0.5 V, VDDH 1.62 V | 05481ac | 575.006 | 577.855 | 2.597 | 0.640 |
| ss 70 C 0.5 V, VDDH 1.62 V | b7297cf | 150.093 | 153.922 | 2.321 | 0.636 |

Row 2 at ss 0 C is 577.9 ns on native points, against 575.0 ns on the grid, and write_ns falls to a quarter, since the flip that the grid placed up to 5 ns late now lies within a fraction of a nanosecond of the wordline's crossing. The standby bench keeps `linearize`, because it reads settled Q levels at fixed times at least 100 ns after Q has settled and prints no time.

### Failures and fixes of the scripts

Every file under scripts/ was read line by line (gen_stimulus.tcl and column_check.tcl were read while they were being changed for the step control and the output latch).

- **Standby split stopped at its own instance check.** When the sense path moved to VDDH, the split macro gained the port VDDH_COLUMNS, so the study deck had 50 nodes for 51 ports. `make standby-split` and `make bipolar` stopped before simulating. The sense latches now have their own VDDH source, and their current is one of the parts that must add up to the total. The deck also sets chgtol=1e-16 C, as the standby bench does.
- **Energy split without the charge tolerance.** The study's deck had lost chgtol=1e-16 C, although it copies the energy bench's method. It now takes its `.option` and `tran` lines from the energy bench.
- **Cell study printed failed points as dashes.** `make cell-study` ignored ngspice's exit status, could show an earlier run's outputs for a failed point, and exited 0. It now clears each point's outputs before the run and exits 1 when a point gives no figure.
- **Smaller mends.** ground_couplings.tcl named its old path in the netlist header, the macro check kept a procedure that nothing called, the flip-flop standby study an unused variable, and the sense circle's comment misplaced the origin of its 10.63 mV. The node names read the array's cell entry through one parser, and the self-test, reset and flow scripts write their logs through files::write_file.

Runs of the studies after these mends (before the periphery carried wire loads):

| Run | Commit | Result |
|---|---|---|
| `tclsh scripts/studies/standby_split.tcl --jobs 1 tt` (schematic array) | e63b214 | 9 min 42 s on one core. 88.7 nA in both windows (82.7 nA VDDL, 6.0 nA VDDH), VB 331.0 mV, sense latches 0.34 nA from VDDH. The parts add up and VB balances within 1%. ff 70 C and `make bipolar` were not run. |
| `tclsh scripts/studies/energy_split.tcl` at tt (extracted array) | e63b214 | 13 min. The blocks sum to 3.494 pJ, against the energy bench's 3.49 pJ from the run of b89cf45. The largest parts from VDDH are the level shifters at 0.967 pJ, the sense enable gate at 0.636 pJ and the sense amplifiers at 0.551 pJ. |
| `tclsh scripts/studies/cell_study.tcl --jobs 1` | 04886ea | 64 s. It repeats the recorded figures: 4.86 nA for a column with its 40 um generator at tt, and VB 145 mV at sf 0 C and 369 mV at fs 70 C. |

Left as they are: plots.tcl keeps its own reader of named columns; runs::run_decks waits for its runs in start order, which is slower but not wrong; four studies write the same .spiceinit text; bipolar_study.tcl and standby_split.tcl parse --jobs themselves and cap it at two whole-macro runs; crossings.tcl ignores a corner's params, which it does not need; the node check reads benches/*.sp and not the model bench's deck fragments, where a wrong probe fails the model bench; flow.tcl was not run after its log change. The model bench still hands a linearized read.dat to the macro check, which then leaves access out with a note, since the bench reads only errors from it. Found in gen_stimulus.tcl and not changed: pattern values go through expr, so a decimal with a leading zero reads as octal; an unknown cycle kind becomes a read; the period and first rise are not checked; q_init defaults to 0 where the macro check requires it. Found in column_check.tcl: if SAE never falls, DL is judged at the end of the data rather than the read failing.

### Grounded couplings

The merged netlist was checked against Magic's extraction by a script outside the project. Every net sees the same capacitance before and after (largest difference 2e-27 F). The 798 couplings of 0.25 fF or more are kept unchanged, and each net has one capacitor to VSS. The total grows from 1649.82 fF by the 271.75 fF of grounded couplings to 1921.57 fF, as the script prints. With the script's own checks switched off, its tests fail for a factor of 2 on the grounded couplings, for the ground side taken as the net, for both halves put on one net, and for lumps written on the wrong nets.

## Rail-current measurements and the energy split

The first cut's 5.57 pJ of read energy integrated the trapezoidal method's ringing after `linearize` (finding 21 of the review). The energy bench now runs with gear and takes its charge with ngspice's own `meas tran ... integ` on the native time points of each rail, inside the deck: 2.32 pJ at tt on the schematic of the first cut and 2.351 pJ with the drawn array extracted, before the read path changes. The standby bench measures each window's average the same way and prints each rail's peak-to-peak in its windows (VDDH 0.8 nA at tt), and the Tcl integration and averaging that did this before are gone.

`make energy-split` (scripts/studies/energy_split.tcl) runs the energy bench at tt, then a copy of its macro in which every block has rails of its own, with the same stimulus, window and method, on the extracted array. Run with the VDDL latch, before the sense path that regenerates from VDDH:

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

Every block worked at every crossing with the VDDL latch. Of these benches only the column bench was run at the crossings again with the sense path that regenerates from VDDH (Sense path regenerating from VDDH). At fs 70 C, 0.6 V the column bench's two stressed reads (wordline 33 mV low, 11.6 mV of offset against the read) first came out wrong with gear and a 10 ns step cap, although the latch nodes saw a split of about 125 mV at SAE: they still held the previous decision's levels, the low one about 0.1 V below the high one. With the step capped at 5 ns they read right, and so did all 20 mismatch samples of the sense_mismatch row run at that crossing (`signoff sim benches/crossings/crossings.toml column --corner fs_high --at temp=70 --at vdd=0.6`, where the 10 ns cap had left 15 of 20 wrong). The cap changes the sense_mismatch row at ss 0 C from 5 to 4 failing samples of 20 (`signoff sim signoff/woonap.toml column --corner ss`). The same kind of fault hid in the standby bench (Failures and fixes, Benches).

## Array layout

The array is drawn in Magic from one Tcl script, layout/array.tcl (`make layout`, which writes array.gds and the .mag files into build/layout). The script paints four cells from boxes (the bitcell, the replica cell, the tap cell of the strap rows and the generator) and places them in loops, with the wordlines, rings, buses and labels drawn as explicit wires. `make picture` renders doc/array.png from the GDS.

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

`time signoff sim signoff/woonap.toml macro --corner tt`, which runs the three macro rows above (two at a time), took 11 min 50 s of wall time and 11 min 51 s of CPU time, with errors = 0 in every run, access_ns 79.9, 82.7 and 245.2 and write_ns 3.35, 2.63 and 5.42 (27 C, 70 C and 0 C, read on the 5 ns linearized grid that the macro bench used then). The startup command took 1 min 36 s and the retention command 15 s.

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

The idle macro's standby current is split into its parts here, with an estimate of the vertical bipolars under the forward-biased junctions. Every figure in this section comes from the schematic. The tables were made before the periphery carried wire loads, and spice/array.spice has carried none since the array was drawn.

### How the split is measured

- `make standby-split` (scripts/studies/standby_split.tcl) runs benches/study/standby_split.sp at ff 70 C 0.6 V and tt 27 C 0.55 V. The deck runs the standby bench's harness and stimulus on a copy of the macro in which every block has supplies of its own. The script writes that copy from spice/woonap.spice and spice/column.spice at each run and refuses an instance that belongs to no block, so the copy follows the product netlist.
- Every current is ngspice's `meas tran ... avg` on its own time points, with the gear method, over the standby bench's two windows: CLK parked low (10 to 25 us) and parked high (36 to 50 us), each after a read.
- Inside the array, ngspice sums the junction currents (ibs, ibd) of every device whose body is on VB and the channel currents of the generators. The cells' channel leakage is the array's current to VSS less the current through VB. It includes the pass-gate leakage that the precharge feeds through the bit lines, which is taken out of the columns' share. Gate current and GIDL are zero in these models (igcmod, igbmod and agidl are 0).
- The script fails unless the parts add up to the rails, the current into VB equals the current out of it, and the channel share equals the sum over the array's off devices at the end of the run, each within 1%.
- Both study decks set gmin to 1e-18 S (see the failures below). A run of `make standby-split` at tt alone took 9 min 42 s on one core on commit e63b214, and `make bipolar` took about 12 minutes when it last ran.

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

No cheap fix is seen that reaches the 2 uA stretch row without touching the cell or generator sizes. The one cheap saving is the shifter's output PMOS as a pfet_01v8_hvt, as its first inverter already is, which would save about 0.3 uA at ff 70 C (eight shifters at 36 nA), with a slower Q edge at 1.8 V. It has not been made. The remaining 6.4 uA come from the lvt pull-ups and the generator PMOS. Note also that fs 70 C 0.5 V draws more than ff (9.6 uA, `make bipolar`), since the PMOS are fast there.

### Parasitic bipolars

The forward-biased n+ junctions are emitters of vertical npn devices with base and collector on VB (p-well and deep n-well), whose collector current flows from VB to VSS beside the n+ junction current. The forward-biased p+ junctions are emitters of vertical pnp devices with base on VB and collector on the substrate, whose collector current flows from VDDL straight to VSS. Neither is in the MOSFET models.

The kit's sky130_fd_pr__npn_05v5 and sky130_fd_pr__pnp_05v5 come only as fixed-size subcircuits, which take no area parameter (mult only scales their mismatch). The npn comes with emitters of 1 by 1 um and 1 by 2 um, and the pnp with 0.68 by 0.68 um and 3.4 by 3.4 um. Their saturation currents (models_bjt.spice, after the fitting factors) are 4.01e-18 A and 7.26e-18 A for the npn, and 1.40e-18 A and 7.15e-18 A for the pnp. The pnp's current grows with the emitter's perimeter (five times for 25 times the area) rather than its area. Two estimates are therefore given for each:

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

- **gmin at 0 C.** ngspice puts gmin (1e-12 S by default) across every junction, about 0.3 pA at 0 C, which is as much as a junction passes there. In the first bipolar run the kit bipolars at ss and sf 0 C gave 0.27 pA of collector current a device (gmin times VB), and scaled to the emitters they seemed to exceed a tenth of standby at ss. Both study decks now set gmin to 1e-18 S. Standby then falls from 2.33 to 1.32 nA at ss 0 C and from 4.03 to 2.71 nA at sf 0 C, and VB at sf 0 C from 169 to 138 mV, while ff and tt move by less than 1.5%. The standby bench and the cell sizing study keep the default gmin, so their 0 C figures are partly gmin. The VB without generators of 247 to 248 mV at every 0 C corner, close to VDDL/2 as a divider of equal conductances would give, is likely one such figure. An operating point of the array without generators at the low gmin lost the cell states, so there is no sound figure for it yet.

## Timed model

model/woonap.sv is a behavioural model of the macro with the macro's ports, DROWSY and the retention supply (VRET_PIN, with its level as the parameter VRET) among them. Its read access is the sum of four stages, each written as the equation that sets it, with the parameters of one corner passed in (the defaults are those of ss, 0 C):

- Clock and wordline: the VDDH logic from CLK to the wordline driver's input (T_LOGIC), then the driver's pull-up charging the wordline to VDDL/2, C_WL (VDDL/2) / I_WL. The cells conduct fully once the wordline is within 10% of VDDL, T_SETTLE after CLK, which the read path deck measures on the decoder's own wordline.
- Bitline split to SAE: RBL falls from VDDL plus the kick that PCH couples into it when the precharge device turns off, at the replica cells' current, C_RBL ΔV / I_RBL, with the current taken at VDDL above VDDL/2 and at VDDL/2 below it, down to the detector's trip V_TRIP. The sense enable gate then takes T_SAE to raise SAE. The data bitline falls over the same time as C dV/dt = I_CELL - G_BL V, where G_BL is the conductance that the bitline's off devices present to VDDL, which gives the split at SAE.
- Sense amplifier: the latch regenerates from VDDH, so the split grows as e^(t/τ) and the decision is made at T_REGEN + τ ln((VDDH/2) / split), or at T_ENABLE when SAED comes later. The output latch then takes T_OUT. Each is kept for a bit that rises and one that falls.
- Level shifter: its delay from the output latch's crossing to Q at VDDH/2, for each direction.

Writes, reads, CE low and Q held between reads behave as on the transistors. A read whose high phase ends before SAE would fire, a read overtaken by the next rising edge, a write cut short, and an unknown CE, WE, A or CLK give X on Q (and an unknown word for a write).

The model bench (scripts/bench/model_bench.tcl, a command bench of signoff/woonap.toml) makes the parameters at each corner from three decks through signoff's model header and netlist:

| Deck | Circuit | Figures |
|---|---|---|
| benches/model/array_lines.sp | drawn array extracted, with column 0's circuits, RBL's precharge and sense enable gate, every line held by a source | C_BL, C_RBL, C_WL from two opposite ramps (their leakage cancels), G_BL, the read current of the weakest column, the replica current at VDDL, VDDL/2 and VDDL/4, I_WL of one driver at half swing |
| benches/model/read_path.sp | control and row decoder with the wordlines' capacitance, sense enable gate driven by an RBL ramp at the replica's rates, four sense amplifiers at splits of 20 and 100 mV read both ways, four shifters each with a flip-flop load, a line of RBL's capacitance behind a precharge device | T_LOGIC, T_SETTLE, V_TRIP (DC), T_SAE, T_ENABLE (SAE to SAED), τ and T_REGEN from the times at which the two splits grow to VDDH/2, T_OUT from the large split, shifter delays, the PCH kick |
| benches/model/macro_read.sp | whole macro with the extracted array and the bench's flip-flops, one read of word 0 (benches/model.pattern) | the transistor reference: CLK to the last Q bit, CLK to the wordline and to SAE, split at SAE, from ngspice's measures on native time points, and Q checked by scripts/bench/measure/macro_check.tcl |

A wordline that has not come within 10% of VDDL by the end of the read path deck, 998 ns after CLK, has no settling time in that window. The deck then gives the window itself, the bench prints wordline_settled = 0 and says that the model's access is a lower bound, and that bound already exceeds the specification's 1 us. This is what the planted wordline driver fault does at every corner but ff.

The model then runs in Icarus (benches/model/model_tb.sv), reading word 15 and then word 0, and its CLK to the last Q change is compared with the reference.

| Corner | Model access | Transistors | Error | Model SAE | Transistors SAE | Model split | Transistors split |
|---|---|---|---|---|---|---|---|
| tt 27 C 0.55 V | 41.98 ns | 46.51 ns | 9.75% | 31.70 ns | 35.69 ns | 339.9 mV | 348.9 mV |
| ss 0 C 0.5 V | 502.26 ns | 577.85 ns | 13.08% | 414.91 ns | 489.80 ns | 231.3 mV | 244.9 mV |
| ff 70 C 0.6 V | 16.59 ns | 17.67 ns | 6.13% | 12.12 ns | 12.87 ns | 566.3 mV | 531.6 mV |
| sf 0 C 0.5 V | 169.34 ns | 174.10 ns | 2.74% | 144.89 ns | 148.98 ns | 500.0 mV | 507.8 mV |
| fs 70 C 0.5 V | 140.88 ns | 159.90 ns | 11.90% | 120.94 ns | 139.78 ns | 255.5 mV | 313.2 mV |

From the model bench in the whole sign-off run in `.ci/run` on a clean clone of commit b89cf45 (`signoff run signoff/woonap.toml`, build/signoff/woonap/spec/model), which gave the same figures on commit 7b1f91b. The model's wordline time (CLK to VDDL/2) is within 1.2 ns of the transistors' at every corner but sf (52.5 against 47.8 ns).

The sense stage now takes 3.4 to 7.8 ns from SAE to the output latch's crossing, so the access is set by the split to SAE and the shifter. The stage that the model gets most wrong is still the split to SAE. At ss 0 C SAE comes 75 ns early (15%). In the reference RBL falls more slowly than the replica's steady current between 0.45 and 0.35 V, RWL's own coupling lifts RBL above the PCH kick, and below the trip RBL falls more slowly than the ramp on which the detector is timed. Which of these takes the most has not been found yet. At fs 70 C SAE comes 19 ns early (13%) with a model split of 255 mV against 313 mV, which the sense stage hardly feels.

Under the planted wordline driver fault the model and the transistors part. At ff 70 C the regular-threshold pull-up brings the wordline within 10% of VDDL only 891 ns after CLK, so the model reads in 899 ns, while the reference reads in 423 ns, because the cells pull RBL and the bitlines down long before their wordline settles. The model's settling stage holds for the drawn driver, whose wordline settles in 9 to 93 ns, and overstates a slow wordline's read.

### Failures and fixes

- **Cells balanced in an operating point under signoff.** signoff's ngspice start-up file sets HSPICE compatibility, under which the array's `.nodeset` values did not hold: every cell of the operating point sat at 0.26 V on both nodes, and the read current came out at 5 pA. The array deck is now a transient from the cells' `.ic` values, and each column takes the larger of its two bitline currents, so the stored value does not matter.
- **Bitline capacitance from a fast ramp.** A 50 mV step in 20 ns gave 26 fF at ss against 37 fF at 1 MHz, since the sense amplifier's nodes follow the bitline through its pass gates only slowly at ss. At ff 70 C a slow ramp's current was swamped by leakage (the capacitance came out negative). Two opposite ramps at 0.67 V/us, whose currents are subtracted, give 32.6 fF at ss and 39.2 fF at ff.
- **Shifter delay below zero at fs.** Timed from DL at VDDL/2, the shifter's delay for a falling Q was -8.7 ns at fs 70 C, because the shifter responds to DLB as well. Its delay is now taken from the crossing of DL and DLB.
- **Reference timing after linearize.** At ff the reference's access after `linearize` onto 5 ns points was 15.8 ns, and 19.2 ns from ngspice's own measures on the native points. The reference now takes every time from `meas` before `linearize`, which only serves the pattern check and the plot.
- **The model bench stopped under the wordline driver fault.** With the settling time measured on the decoder's wordline, the planted regular-threshold pull-up left the wordline below 90% of VDDL for the whole read path deck at tt, ss, sf and fs (at tt it stayed near 0 V), ngspice's measure failed and the bench exited, so the fault moved no figure. The deck now gives the window as a lower bound and prints wordline_settled = 0 (tests in tests/model.test).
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

- `make bist` (scripts/bench/bist_bench.tcl, benches/bist/bist_tb.sv) runs the controller against the timed model in Icarus, with a good memory and eleven faults that the bench writes into the model's words after each access: stuck-at 0 and 1, a cell that cannot rise and one that cannot fall, two addresses on one word, an address on no word, four coupling faults between words and a state coupling within a word. Each case runs at two read timings (the model's ss default, about 502 ns, and about 965 ns) and must give its expected verdict, first failing address, element and background. One coupling fault is caught only by a descending element, and the state coupling only by the checkerboard.
- `make reset-test` (benches/bist/reset_tb.sv) counts every output bit that is X or Z after reset, first with CLK stopped.
- `make flow` (scripts/bench/flow.tcl, flow/) runs the stock OpenROAD flow on sky130hd with its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries, a clock of 20 ns, a hundred times the macro's rate, and a 5% derate, and reads the router's violations and the worst setup and hold slack of each corner with the final parasitics.

## Standby against flip-flops

`make flipflop-standby` (scripts/studies/flipflop_standby.tcl, benches/study/flipflop_standby.sp) simulates one sky130_fd_sc_hd__dfxtp_1 on VDDH at each corner, holding a 0 and a 1 with CLK parked low and then high, and scales its current to 256 flip-flops. The currents are ngspice's `meas tran ... avg` over a window after the state is clocked in, with gear, and the script fails unless Q holds its value within VDDH/10.

- The kit's SPICE netlist of the cell gives only W and L, so the model would leave every junction out. The script extracts the kit's own layout of the cell with Magic at each run and gives every device of the netlist the areas and perimeters of its match in the layout. It fails unless both hold exactly the same devices.
- The deck sets gmin to 1e-18 S, as the other study decks do. With ngspice's default gmin one flip-flop drew 24 pA at ss and 33 pA at tt instead of 2.5 to 5 pA and 9 to 12 pA (a run once, not kept).
- The kit's typical Liberty lists about 0.008 to 0.009 nW a state for the cell at 1.8 V and 25 C, about 5 pA, against 9 to 12 pA simulated at 27 C.

The datasheet compares these figures with the macro's standby at every corner. The macro draws more at every corner, 32 times as much at tt and 270 to 480 times at 70 C, since its lvt pull-ups and generator PMOS leak far more than the flip-flops' high-threshold devices.

## Drowsy retention mode

In drowsy mode the array's supply VDDA moves from VDDL to the retention supply VRET (0.4 to 0.45 V) through two nfet_01v8 switches in xschem/supply_switch.sch, whose gates swing at VDDH. The column circuits stay on VDDL, so Q holds. The control (spice/control.spice) sequences the switches break before make: a switch's gate rises only after the other gate has fallen and a delay_h stage has passed, since VRET cannot sink the current that both switches on at once would drive. While DROWSY is high CE's input latch is held low (CEG = CE and not DROWSY), so a clock edge starts no access.

Two benches judge the mode, both on the extracted array with the switches, the control, the decoder, one column with its data latch and the other columns' precharge, and the same wire loads as the macro. The drowsy bench (benches/drowsy.sp) starts in drowsy mode, so the operating point puts VB at its drowsy equilibrium, leaves it at 1 us, enters again at 3 us, holds 20 us at VRET with a write clocked at 13 us that must be blocked, leaves at 23 us and reads words 0 and 15 at 25 and 27 us, the first one clock period after DROWSY falls. It prints errors (Q through the hold, and every cell from its post), wake_errors and wake_access_ns. The drowsy entry bench (benches/drowsy_entry.sp) starts active with no access, raises DROWSY at 0.2 us and lowers it at 1.2 us, and prints vret_rise_mv, overlap_pc (the integral of the smaller of the two switch currents), entry_pc and the drops across both switches. The rows on the switch sequence come from the entry bench, so that the planted overlap is judged on a short run. VRET comes from the bench's retention supply (benches/harness.spice), a steep diode from 5 mV above 0.4 V, which sources current and sinks at most 1 nA, with the decoupling that the datasheet states.

### Generators and bitlines in drowsy mode

`make drowsy-options` (scripts/studies/drowsy_options.tcl, benches/study/drowsy_options.sp) solves the operating point of one column of 16 cells on VRET = 0.4 V at every corner, with its generator kept or cut (its supply left open) and its bitlines held at VDDL by precharge or floating. It was run on commit b00ae05 (schematic, junction areas on every device); its files are the same on 6617eb1.

| Corner | Option | VB (mV) | BL (mV) | VRET (nA) | VDDL (nA) | Power (nW) | Smallest cell split (mV) |
|---|---|---|---|---|---|---|---|
| tt 27 C | kept, held | 289.6 | 550.0 | 1.75 | 0.0456 | 0.727 | 400.0 |
| tt 27 C | kept, float | 289.0 | 86.2 | 1.77 | 0.00186 | 0.708 | 400.0 |
| tt 27 C | cut, held | 96.3 | 550.0 | 3.13 | 0.0227 | 1.27 | 399.7 |
| ff 70 C | kept, held | 312.0 | 600.0 | 138 | 1.92 | 56.2 | 399.3 |
| ff 70 C | kept, float | 311.5 | 85.0 | 138 | 0.00211 | 55.3 | 399.3 |
| ff 70 C | cut, held | 75.8 | 600.0 | 277 | 0.474 | 111 | 396.5 |
| fs 70 C | kept, held | 343.5 | 500.0 | 311 | 0.0481 | 125 | 388.8 |
| fs 70 C | kept, float | 343.5 | 247.4 | 311 | 0.00106 | 125 | 388.8 |
| fs 70 C | cut, held | 129.5 | 500.0 | 507 | 0.0142 | 203 | 147.7 |
| ss 0 C | kept, held | 232.7 | 500.0 | 0.0327 | 0.00888 | 0.0175 | 400.0 |
| ss 0 C | cut, held | 203.0 | 500.0 | 0.0236 | 0.00975 | 0.0143 | 400.0 |
| sf 0 C | kept, held | 106.2 | 500.0 | 0.069 | 0.0355 | 0.0454 | 400.0 |
| sf 0 C | cut, held | 89.7 | 500.0 | 0.0584 | 0.0335 | 0.0401 | 400.0 |

The study's other rows (the floating bitlines with the generator cut, and floating at ss and sf) follow the same pattern. Cutting the generator lets VB fall toward VSS, which raises the forward bias of the cells' lvt pull-ups, so the column draws about twice as much from VRET at tt, ff and fs, and at fs 70 C the weakest cell's split falls from 389 to 148 mV. Cutting would also need a drawn switch in every generator. The generators therefore stay on in drowsy mode. They save about a quarter of the column's tiny current at ss and sf 0 C, which does not weigh against the hot corners. Floating bitlines save the VDDL current through the off access devices, 0.04 nA a column at tt and 1.9 nA at ff 70 C, under 4% of the column's drowsy power at every corner, and would need PCH gated by DROWSY and a precharge from about 85 mV before the first read. The bitlines therefore stay precharged, as CE low leaves them, and the control needs no change for them.

### Supply switches

The first cut had an 8 um active switch (4 fingers) and a 2 um retention switch. In the drowsy bench (commit 914bff1 with the first sizes, extracted array) VDDA stood 1.04 mV under VDDL at ff 70 C and 1.55 mV at fs 70 C (VDDH 1.62 V on the gate, about 9 uA idle at 0.5 V), against a target well under a millivolt. The active switch is now 40 um in 20 fingers and the retention switch 4 um in 2 fingers. The drowsy entry bench then gives (`signoff sim signoff/woonap.toml drowsy_entry` on the tree that was merged for the whole run, extracted array):

| Corner | VDDL to VDDA, active | VRET to VDDA, drowsy | Entry charge into VRET | VRET rise, 40 pF | Overlap charge |
|---|---|---|---|---|---|
| tt, 27 C, 0.55 V | 0.003 mV | 0.009 mV | 0.282 pC | 7.16 mV | 5.0e-5 pC |
| ss, 0 C, 0.5 V | 0.000 mV | 0.000 mV | 0.157 pC | 4.04 mV | 3.3e-5 pC |
| ff, 70 C, 0.6 V | 0.210 mV | 0.608 mV | 0.375 pC | 9.53 mV | 6.9e-5 pC |
| sf, 0 C, 0.5 V | 0.000 mV | 0.001 mV | 0.150 pC | 3.82 mV | 3.6e-5 pC |
| fs, 70 C, 0.5 V | 0.311 mV | 1.639 mV | 0.125 pC | 3.19 mV | 4.5e-5 pC |

The entry charge is what VDDA pushes into VRET after DROWSY rises, the integral of the retention switch's current toward VRET (the array's own draw out of VRET left out). Its largest value, 0.375 pC at ff 70 C, over 10 mV is 37.5 pF, so the bench's decoupling, and the datasheet's, is 40 pF. With it VRET rises 9.53 mV at ff, within 10 mV by a small margin, since the rule ties the capacitor to that corner. The overlap charge of a correct sequence is the two switches' leakage, under 1e-4 pC. With the planted fault (tests/faults/drowsy_overlap.patch, ACTIVE's fall delayed by a delay stage and RETAIN no longer waiting for it) the entry bench at tt gave 1.93 pC and a VRET rise of 52.8 mV (`signoff sim signoff/woonap.toml drowsy_entry --corner tt` on a patched copy, with the behavioural supply described below). The retention switch carries the array's drowsy current, about 5 uA at fs 70 C, with 1.6 mV across it, while the cells keep 389 mV of split there.

The drowsy bench at every corner (same tree) held every cell and Q through the hold and the blocked write, and read words 0 and 15 right 2 us after DROWSY fell, in 46.6 ns at tt, 617.2 ns at ss 0 C, 17.9 ns at ff 70 C, 201.1 ns at sf 0 C and 155.4 ns at fs 70 C. The macro bench's slowest read, with VB at its active level, is 576.3 ns at ss 0 C (clean-clone run of c226927); the first read after a sleep comes about 41 ns later there, near the 45 ns that the design review foresaw for VB's drowsy equilibrium, though the drowsy bench holds one column's circuits and the macro bench sixteen.

### Level shifter output PMOS

`make shifter-idle` (scripts/studies/shifter_idle.tcl, benches/study/shifter_idle.sp) holds one level shifter at Q = 0 and one at Q = 1 from VDDH, each with a dfxtp_1 D pin and the wire loads of spice/column.spice, prints the mean drain current of every device over the last 10 us of a 20 us hold, and times one toggling shifter. With the output buffer's PMOS (MPINV2) a regular pfet_01v8, that device and its NMOS carried 0.343 of the 0.374 nA that a shifter holding 0 drew at tt, and 35.9 of 40.0 nA at ff 70 C (run on commit b00ae05). As a pfet_01v8_hvt of the same size (run on commit 914bff1):

| Figure | tt 27 C, 1.8 V | ff 70 C, 1.98 V | ss 0 C, 1.62 V |
|---|---|---|---|
| VDDH, 16 shifters, 8 holding each level, regular MPINV2 | 3.24 nA | 352 nA | 0.027 nA |
| VDDH, 16 shifters, hvt MPINV2 | 0.495 nA | 64.7 nA | 0.016 nA |
| DL/DLB to Q rising, regular | 8.23 ns | 3.82 ns | 84.58 ns |
| DL/DLB to Q rising, hvt | 8.26 ns | 3.83 ns | 85.13 ns |

The hvt device adds 0.55 ns to the slowest shifter edge at ss 0 C, against 274 ns of room in the read access. The mirror's own devices (MPREF, MPCUT, MPDIODE, MPOUT and the lvt inputs) now take most of the rest, about 2 nA each at ff 70 C.

### Failures and fixes

- **A `let` with `>` wrote a file.** The drowsy bench's `let errors = (q_entry > half) + ...` made ngspice take `> half)` as an output redirect (a file named `half)` appeared in the run folder) and the run stopped with "ambiguous output redirect". The comparisons are now ngspice's `gt` and `lt`.
- **The cells' start values pumped VRET to VDDL.** The first drowsy run included benches/ic/retention.spice, whose `.ic` values are `{vdd}`, here VDDL at 0.55 V. The operating point, taken in drowsy mode, held the cells' high nodes at 0.55 V, which fed VDDA and VRET through the pull-ups, and VRET, which cannot sink, started at 0.55 V. scripts/generate/gen_ic.tcl takes `--level NAME`, and benches/ic/drowsy.spice starts the cells at `{vret}`.
- **The bench's diode became a short at 70 C.** The first retention supply was a diode of n = 0.02. The kit's temperature scaling of its saturation current, exp(Eg / (n Vt) (T / Tnom - 1)), grew by about e^268 at 70 C, so at ff and fs VRET sat at the feed and never rose at entry (vret_rise_mv = 0). The diode now has eg = 0 and xti = 0.
- **So steep a diode made every operating point slow.** With VRET in the benches the operating point went into gmin stepping: about 36 s of the entry bench's 70 s a run, and the macro and standby benches at tt stepped as well. A behavioural one-way conductance of 10 mS was worse: the drowsy bench's operating point at ss 0 C took 237 s (dynamic gmin stepping failed, then true gmin stepping), and a linear conductance in the same behavioural source stepped too, while a plain 100 ohm resistor in its place solved in 18 s (copies of the run decks with tran cut to the first nanoseconds, ngspice with the start-up lines that signoff writes but numdgt and sourcepath). The diode is back, with a 100 ohm switch across it that is closed for the operating point and opens 10 ns into the transient, before any transition. The same copy of the drowsy deck at ss 0 C then solved its operating point and 0.3 us in 20.5 s. Nodesets put VRET and VDDA near their levels in every bench with VRET. This is not a full cure: in the sign-off runs the drowsy bench at tt and sf and the entry bench at tt, ff and sf still step gmin, and a copy of the entry deck stepped with the switch alone and no diode, but not with a plain resistor in its place.
- **The drowsy power first left out the array's draw from the decoupling.** The standby bench first took VRET's current from the supply's feed. After an entry the 40 pF capacitor returns the entry charge to the array for about 10 us at tt, so the feed delivered less than the array drew: 13.4 nA in the window against about 28 nA for 16 columns in `make drowsy-options`. The bench now measures the current into the macro's VRET pin through a zero-volt source.
- **The entry charge counted the array's draw.** Integrated over 1 us, the retention switch's net current included the array's drowsy current out of VRET, 2.2 uA at ff 70 C. The bench now integrates only the current toward VRET.
- **The first switch sizes were simulated from a stale netlist.** The widened switch changed nothing until `make netlist` ran, since signoff reads build/netlist. The figures above come from runs after it.

### CPU

The first cut judged every drowsy row on the drowsy bench, so the planted fault ran it again at five corners: 967 CPU s for the five corners (commit 6617eb1, about 180 s a run), about 32 core-minutes with the fault, against the 10 core-minutes that the mode may add to the whole run. The rows on the switch sequence then moved to the drowsy entry bench, which the fault runs alone: 428 CPU s for its five corners with the diode, whose operating point stepped gmin. The start switch across the diode cut the drowsy bench's operating point at ss 0 C. In the whole run of 2c125c9 the drowsy bench took 18.2 core-minutes at five corners, the entry bench 5.3, and the standby bench's drowsy window added about 3.2 to its two runs (25.6 against 22.4 core-minutes in the run of c226927); the planted fault runs the entry bench again at five corners. The whole run's figures are in the README's bench table.
