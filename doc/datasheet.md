# Woonap datasheet

Woonap is a 256-bit SRAM hard macro, 16 words of 16 bits, for the always-on domain of a wake-up radio on SKY130. The array and its column circuits run from VDDL (0.5 to 0.6 V), and the interface, row decoder and access control from VDDH (1.62 to 1.98 V). Every row is one word, so there is no column multiplexer and no cell is ever half-selected. The wells of the array are forward biased from one node, VB, which a two-transistor generator in every column sets between the NMOS and PMOS leakage. Writes are assisted by driving the written row's wordline to VDDH.

The array, its replica and dummy columns, generators, well taps and deep n-well are drawn in Magic and extracted. The periphery is simulated on its schematic, with an estimated wire load on every net above its leaf cells, from the floorplan at 0.1 fF/um. Every figure below names the run that made it and says whether it comes from the extracted array, the schematic or the timed model.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDL | supply | 0.5 to 0.6 V | column circuits, and the array and its generators through the active switch |
| VRET | supply | 0.4 to 0.45 V | the array and its generators in drowsy mode, through the retention switch; from a retention regulator with at least 40 pF of decoupling |
| VDDH | supply | 1.62 to 1.98 V | decoder, control, wordline write level, level shifters and Q |
| VSS | ground | 0 V | common ground and p-substrate |
| CLK | input | VDDH | rising edge starts an access |
| CE | input | VDDH | access enable, sampled at the rising edge of CLK |
| WE | input | VDDH | write when high, read when low |
| A[3:0] | input | VDDH | word address |
| D[15:0] | input | VDDH | write data |
| DROWSY | input | VDDH | high holds the array on VRET and blocks accesses; changes only while CE is low |
| Q[15:0] | output | VDDH | read data, held until the next read |

VB is internal to the macro and labelled on the drawn array for probing. Each Q output was simulated with one sky130_fd_sc_hd__dfxtp_1 D pin as its load.

## Operation

The input latches are transparent while CLK is low and close at its rising edge. With CE high the addressed wordline rises one delay stage after the edge and stays up for the high phase of CLK, at VDDL for a read and at VDDH for a write.

- A read lets two replica cells discharge the replica bitline RBL. While the latched read enable is high, NMOS pass gates join each column's bitlines to the nodes of its sense amplifier. When RBL falls to about VDDL/2 the sense enable gate isolates the bitlines and lets the amplifier's cross-coupled pair regenerate from VDDH. A few nanoseconds later the decision is copied through NMOS into an output latch on VDDL, which holds the word and drives its level shifter, so Q changes only after a read and holds between reads. When the copy ends, half-width dummy devices on the latch's nodes take back the charge that the enables release, so the held levels move by less than 25 mV, and lvt keepers hold them within 1 mV of their rails over a 20 us park at every corner. At the end of the read the sense nodes return to VDDL, so the next read starts with no memory of this one.
- A write pulls one bitline of every column low through NMOS write drivers with VDDH gates, while the wordline is at VDDH.
- At the falling edge of CLK the wordline falls first, precharge returns one delay stage later and the input latches open a stage after that. Inputs launched on the falling edge therefore never reach a selected word. The data latches open only when the latched WE is high, so a read does not swing them.
- Bitlines and RBL are precharged to VDDL whenever no access is active, whatever level CLK rests at.
- Standby is CE low with CLK stopped at either level. Only leakage and the well junction currents flow.
- Drowsy mode is DROWSY high, entered and left while CE is low. The array and its generators move from VDDL to VRET, break before make, and CE is held low inside the macro, so no clock edge starts an access. Q and the column circuits stay on VDDL, so Q holds the last word read. The first access may start 2 us, one clock period, after DROWSY falls (Drowsy retention mode, below).

```
            rising edge: access starts          falling edge: launch next
                 |                                    |
CLK      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________/‾‾‾‾
CE WE A D ==X====== held ==============================X==== next access ===========
WL       __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________
BL/BLB   ‾‾‾‾‾‾‾‾‾‾‾‾\_____ split ____/‾‾‾‾‾ (precharge after WL falls) ‾‾‾‾‾‾‾‾‾‾‾‾
SAE      ___________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________
Q        ==== previous read =================X=========== this read ==============
                 |<-------- read access ---->|                           |
                                                       Q sampled here ---+
```

| Parameter | Value | Note |
|---|---|---|
| Clock period | 2 us or more | 500 kHz at most, at 0.5 V |
| CLK high, CLK low | 1 us or more each | a read needs SAE to fire within the high phase |
| CE, WE, A, D | launched on the falling edge before the access | held until the falling edge that ends it |
| Read access, CLK to Q | 576.8 ns worst (ss, 0 C, 0.5 V) | Q is sampled at the next rising edge |
| Write, wordline to cell flip | 0.65 ns worst | |
| DROWSY, rise or fall | only while CE is low | CE is held low inside the macro while DROWSY is high |
| DROWSY fall to the first CLK rise | 2 us or more | VB from its drowsy equilibrium |

## Results

The figures come from the whole sign-off run in `.ci/run` on a clean clone of commit 2c125c9 (`signoff run signoff/woonap.toml`, report in build/signoff/woonap/spec/table.md), unless a row says otherwise. In that run the model bench failed, since its read-path deck still had the control's ports from before the drowsy mode; the bench is fixed on commit 16efb89, and the model rows and the model's table below are from the whole run of 16efb89. The macro, energy, standby, start-up and retention benches simulate the drawn array extracted by Magic, with couplings under 0.25 fF merged to ground, and the periphery on its schematic. The cell and column benches simulate their cells' schematics. The model rows come from the timed model, whose parameters are simulated on the extracted array and the periphery's schematic at the same corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| 1. Checkerboard and inverse, words 0 and 15 | 0 bits | 0 bits | every corner, 0.5 V, 0 and 70 C | extracted array |
| 2. Read access, CLK to latched Q | 1000 ns | 576.8 ns | ss, 0 C, 0.5 V | extracted array |
| 3. Write time, wordline to cell flip | 500 ns | 0.65 ns | ss, 0 C, 0.5 V | extracted array |
| 4. Read SNM, mean - 4 sigma, 100 samples | 25 mV | 41.6 mV | mean 76.3 mV, sigma 8.7 mV, sf 0 C | schematic |
| 5. Bitline write margin, mean - 4 sigma | 50 mV | 490.0 mV | mean 498.6 mV, sigma 2.2 mV, sf 70 C | schematic |
| 6. Standby current, tt, 0.55 V | 0.5 uA | 0.083 uA | CLK parked low and high | extracted array |
| 7. Read energy, tt, 0.55 V | 4 pJ | 3.73 pJ | word and inverse alternately, 2 us period | extracted array |
| Function at tt | 0 bits | 0 bits | tt, 27 C, 0.55 V | extracted array |
| Function at every corner | 0 bits | 0 bits | tt and ff at their own supply and temperature, the rest under row 1 | extracted array |
| Well bias start-up | 2000 us | 350.6 us | ss, 0 C | extracted array |
| Sense under mismatch, 20 samples | 0 bits | 0 bits | tt, ss and fs, 0.5 V | schematic |
| Model read access against the transistors | 15% | 13.08% | ss, 0 C | model against extracted array |
| Model read access (project row) | 1000 ns | 502.1 ns | ss, 0 C | model |
| Self-test bench, wrong verdicts | 0 | 0 | two read timings, twelve memories | model and RTL |
| Reset test, unknown outputs | 0 | 0 | | RTL |
| Flow, router violations | 0 | 0 | | routed controller |
| Flow, setup slack with a 5% derate | 0 ns | 3.466 ns | slow and fast corners | routed controller |
| Flow, hold slack with a 5% derate | 0 ns | 0.108 ns | slow and fast corners | routed controller |
| Standby budget before margin (project row) | 0.3 uA | 0.083 uA | tt | extracted array |
| Output latch kick (project row) | 25 mV | 22.1 mV | tt, 0.5 V, 20 samples | schematic |
| Output latch hold after 20 us (project row) | 50 mV | 0.60 mV | fs | schematic |
| Drowsy hold, 20 us at VRET, cells and Q (project row) | 0 bits | 0 bits | every corner | extracted array |
| Drowsy wake, first reads 2 us after DROWSY falls (project row) | 0 bits | 0 bits | every corner | extracted array |
| Drowsy wake read access (project row) | 1000 ns | 617.2 ns | ss, 0 C, VB from its drowsy equilibrium | extracted array |
| VRET rise at a transition, 40 pF (project row) | 10 mV | 9.53 mV | ff, 70 C | extracted array |
| Switch overlap charge (project row) | 0.01 pC | 6.9e-5 pC | ff, 70 C | extracted array |
| Drowsy power from every rail, tt (project row) | 20 nW | 18.27 nW | VRET 0.4 V | extracted array |
| Retention at 0.4 V for 10 us (stretch) | 0 bits | 0 bits | every corner | extracted array |
| Standby at ff, 70 C, 0.6 V (stretch) | 2 uA | 6.57 uA | ff | extracted array |

Read access and write time at every corner, 0.5 V:

| Corner | Access, 0 C | Access, 70 C | Write, 0 C | Write, 70 C |
|---|---|---|---|---|
| tt | 118.8 ns | 54.2 ns | 0.38 ns | 0.40 ns |
| ss | 576.8 ns | 151.5 ns | 0.65 ns | 0.64 ns |
| ff | 38.4 ns | 26.6 ns | 0.25 ns | 0.28 ns |
| sf | 198.9 ns | 55.2 ns | 0.53 ns | 0.52 ns |
| fs | 549.4 ns | 157.1 ns | 0.31 ns | 0.34 ns |

The macro bench times its crossings on ngspice's own time points, which lie at most 0.53 ns apart around a Q edge. The figures before commit 7b3a2d9 were read from waveforms resampled every 5 ns, which placed a cell's flip up to 5 ns late, so the write times above are a fraction of those published earlier. At their own supply and temperature, tt reads in 47.1 ns and ff in 18.6 ns.

Every row of the specification is met. The stretch standby row at ff 70 C misses by 3.4 times.

## Read path

The plots of this datasheet are drawn by `make plots` (scripts/studies/plots.tcl) from the sign-off run above and from the studies named under each. The plot of VB at each corner was drawn on commit 4542d25 from `make cell-study`, and the bitcell and generator have not changed since.

![Read at ss 0 C](read_ss.png)

A read of word 0 at ss, 0 C, 0.5 V with VDDH at 1.62 V, the slowest corner, from the model bench's transistor reference in the same sign-off run (whole macro with the extracted array, build/signoff/woonap/spec/model/ss/reference). The wordline reaches VDDL/2 31.9 ns after CLK, SAE fires at 485.3 ns with 233.8 mV of split on column 0, and the last Q bit crosses VDDH/2 at 577.1 ns. Of the 92 ns after SAE the level shifter takes about 82 ns.

The sense amplifier of each column samples its bitlines through NMOS pass gates gated at VDDH, so they pass VDDL with about 0.5 V of gate drive even at ss, 0 C. When the replica fires the sense enable gate, the pass gates turn off and a cross-coupled pfet_01v8 pair in the VDDH well, fed through a header, regenerates the split toward VDDH, with a small lvt NMOS pair pulling the losing node to VSS. Its offset sigma is 9.5 to 10.5 mV and its mean within 1.3 mV of zero at ss 0 C, tt 27 C and fs 70 C (`make sense-offset`, 64 samples at each, schematic). The output latch on VDDL is set and cleared through NMOS whose gates are the sense nodes, enabled by SAED a few nanoseconds after SAE, and keeps the shifter's inputs complementary at all times.

![Read butterfly at sf 0 C](read_butterfly.png)

Read butterfly of the cell at its worst corner (sf, 0 C, 0.5 V, wordline at VDDL), the 100 fixed-seed mismatch samples of the cell bench in the same sign-off run, on the schematic with the generator in place. The red pair is the sample with the lowest read SNM (47.7 mV). The mean is 76.3 mV and the sigma 8.7 mV, so mean minus 4 sigma is 41.6 mV against the specification's 25 mV.

## Forward body bias

Each column's generator is an nfet_01v8_lvt of 40 um from VB to VSS and a pfet_01v8_lvt of 1 by 0.35 um from VDDL to VB, each with its gate tied to its source and its body on VB. VB settles where the currents into the node balance. At sf the fast NMOS pull VB down, which strengthens the pull-ups against the pass gates, and at fs the fast PMOS pull VB up, which strengthens the NMOS against the pull-ups.

![VB at each corner](vb_corners.png)

| Corner, temperature | VB with generators | VB without generators | Read SNM with | Read SNM without |
|---|---|---|---|---|
| sf, 0 C, 0.5 V | 145 mV | 247 mV | 88.4 mV | 71.8 mV |
| sf, 70 C, 0.5 V | 165 mV | 186 mV | 92.4 mV | 89.3 mV |
| fs, 0 C, 0.5 V | 447 mV | 248 mV | 120.4 mV | 71.2 mV |
| fs, 70 C, 0.5 V | 369 mV | 188 mV | 93.8 mV | 54.8 mV |
| ss, 0 C, 0.5 V | 266 mV | 247 mV | 153.2 mV | 155.7 mV |
| ss, 70 C, 0.5 V | 217 mV | 186 mV | 157.4 mV | 157.6 mV |
| ff, 0 C, 0.5 V | 406 mV | 247 mV | 134.5 mV | 138.6 mV |
| ff, 70 C, 0.5 V | 337 mV | 186 mV | 130.3 mV | 123.8 mV |
| tt, 0 C, 0.5 V | 337 mV | 247 mV | 144.4 mV | 150.8 mV |
| tt, 70 C, 0.5 V | 279 mV | 186 mV | 145.0 mV | 141.3 mV |
| tt, 27 C, 0.55 V | 332 mV | 221 mV | 159.8 mV | 164.4 mV |

One column of 16 cells with its generator and its share of the deep n-well junction, in DC (`make cell-study`, schematic, default gmin). Without generators the junctions alone hold VB near VDDL/2 and move it the wrong way at fs 70 C, where the read SNM falls to 55 mV. Note that ngspice's default gmin (1e-12 S across every junction) is as large as a junction's own current at 0 C, so the 0 C figures without generators are partly gmin. On the whole extracted array the start-up bench settles VB at 338 mV at tt, 282 mV at ss and 365 mV at ff.

The generator is the direct body-bias circuit after Bryant et al., as described in Ultra-low-voltage SRAM cells with body bias (A. de Souza Lima, master's dissertation, Federal University of Santa Catarina, 2008, in Portuguese), section 4.4. What changed here, and why:

- The supply is 0.5 to 0.6 V instead of 0.2 to 0.4 V, because SKY130's thresholds put 0.5 V at the edge of weak inversion for the lvt devices and below it for pfet_01v8.
- The NMOS sit in a p-well isolated by deep n-well, so that VB can forward bias them without biasing the substrate. The deep n-well joins the n-well at VB, so the p-well to deep n-well junction carries no bias, and VB reverse biases the deep n-well to substrate junction.
- Both wells hang on one node. The published circuit biases each well from its own generator. One node needs a single generator and puts the array's source junctions in a diode divider between VDDL and VSS (section 4.4.2 of the same work), which holds VB near VDDL/2 and carries nanoamps.
- Because of that divider the generator is far larger than a minimum pair. The pfet_01v8_lvt leaks about 40 times the lvt NMOS per um, so 1 um of PMOS balances 40 um of NMOS near VDDL/2 at tt.
- The generator is repeated once per column, on the one VB node, so that the well is fed evenly and its strength scales with the array.

Writes cannot rest on body bias, since the NMOS to PMOS strength ratio spans about three decades between sf at 0 C and fs at 70 C. The written row's wordline is driven to VDDH instead, which costs nothing in stability because no cell is half-selected.

## Standby against flip-flops

| Corner | Macro from VDDL | Macro from VDDH | Macro in all | 256 dfxtp_1 from VDDH | Macro over flip-flops |
|---|---|---|---|---|---|
| tt, 27 C, 0.55 V, VDDH 1.8 V | 43.4 nW (79.0 nA) | 6.60 nW (3.66 nA) | 50.0 nW | 4.91 nW (2.73 nA) | 10.2 |
| ff, 70 C, 0.6 V, VDDH 1.98 V | 3810 nW (6350 nA) | 429 nW (217 nA) | 4240 nW | 51.9 nW (26.2 nA) | 82 |

The macro's figures are each rail's average current in the standby bench's window with CLK parked high at tt and low at ff, the window of its idd_ua, times the rail's voltage, on the extracted array from the sign-off run above. The flip-flops' figure is 256 times the mean of one dfxtp_1 holding 0 and holding 1 with CLK parked high, the worse level at every corner (`make flipflop-standby`, the kit's netlist with junction areas from its extracted layout), times VDDH.

![Standby against 256 flip-flops](standby_flipflops.png)

| Corner | Macro (VDDL and VDDH) | 256 dfxtp_1 on VDDH | Macro over flip-flops |
|---|---|---|---|
| tt, 27 C, 0.55 V, VDDH 1.8 V | 82.6 nA | 2.73 nA | 30 |
| ss, 0 C, 0.5 V, VDDH 1.62 V | 2.82 nA | 1.03 nA | 2.7 |
| ff, 70 C, 0.6 V, VDDH 1.98 V | 6567 nA | 26.2 nA | 251 |
| sf, 0 C, 0.5 V, VDDH 1.62 V | 6.49 nA | 1.05 nA | 6.2 |
| fs, 70 C, 0.5 V, VDDH 1.98 V | 9264 nA | 20.1 nA | 461 |

Current from both rails at every corner, the plot's figures. The macro's tt and ff figures come from the sign-off run above, and its ss, sf and fs figures from `signoff sim signoff/woonap.toml standby --corner ss,sf,fs` on commit b89cf45 (extracted array), which gave the same figures on commit 7b1f91b and were not run again with the wire loads, so the plot keeps them. In that run at fs 70 C the read after CLK was parked high for 20 us put the wrong word on Q (32 bits over its last two checks), a simulator step that crossed the sense latch's regeneration. With breakpoints across the sense window the same bench reads every word at fs 70 C (commit 646f58a, 9.264 uA).

The macro draws more than the flip-flops that it would replace at every corner. The flip-flops are built from high-threshold and standard devices on a 1.8 V rail and leak a few picoamps each, while the macro's low-threshold pull-ups and generator PMOS, forward biased by VB, leak nanoamps at 27 C and microamps at 70 C. The macro meets row 6 of the specification (0.5 uA at tt), but on this kit it does not lower the sleep power against dfxtp_1 flip-flops.

## Drowsy retention mode

In drowsy mode the array and its generators are held on VRET (0.4 to 0.45 V) while the column circuits, the output latches and Q stay on VDDL and VDDH, so Q keeps the last word read. The macro's array supply VDDA is joined to VDDL by a 40 um nfet_01v8 switch in active mode and to VRET by a 4 um one in drowsy mode, both with gates at VDDH, sequenced break before make inside the control.

```
            CE low throughout; no CLK edge starts an access while DROWSY is high
DROWSY  ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
ACTIVE  ‾‾‾‾‾\____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RETAIN  __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________
VDDA    ‾‾‾‾‾‾‾‾‾‾\___ VRET ________________________________________/‾‾‾ VDDL ‾‾‾‾‾‾
VRET    ----------/\___ entry charge returns to the array ______________________
             |<-->|  about 10 ns, neither switch on             |<-->|
                                                      |<--- 2 us or more --->| first CLK rise
```

| Figure | tt, 27 C | ff, 70 C | Note |
|---|---|---|---|
| DROWSY rise to ACTIVE fall | 0.4 ns | | VDDH/2 crossings, drowsy bench |
| ACTIVE fall to RETAIN rise | 9.5 ns | | the break, one delay stage |
| DROWSY fall to RETAIN fall | 0.6 ns | | |
| RETAIN fall to ACTIVE rise | 9.6 ns | | |
| Entry charge into VRET | 0.282 pC | 0.375 pC | VDDA's charge above VRET, drowsy entry bench |
| VRET rise at entry, 40 pF | 7.16 mV | 9.53 mV | at most 10 mV at every corner |
| VDDA under VDDL, active | 0.003 mV | 0.210 mV | 0.311 mV at fs 70 C |
| VDDA under VRET, drowsy | 0.009 mV | 0.608 mV | 1.64 mV at fs 70 C |
| First read after DROWSY falls | 46.6 ns | 17.9 ns | 617.2 ns at ss 0 C, VB from its drowsy equilibrium |

VRET must come from a supply that holds it within the retention range while the entry charge flows in. A retention regulator sources current and sinks none, so that charge is held by its decoupling: the largest entry charge, 0.375 pC at ff 70 C, over 10 mV is 37.5 pF, and the benches use 40 pF. With a supply that can sink, no decoupling is needed beyond its own. The switches conduct together for under 1e-4 pC at every corner, their leakage, so no current flows from VDDL into VRET at either transition.

The figures come from `signoff sim signoff/woonap.toml drowsy` and `drowsy_entry` at every corner (extracted array, the periphery on its schematic, the first read from one column), run on commit 2c125c9 before its whole sign-off run, which gave the same figures. In the drowsy bench every cell and Q held through 20 us at VRET and a write clocked in drowsy mode, and the first reads of words 0 and 15 after DROWSY fell were right, at every corner.

![Drowsy transitions at tt](drowsy_transitions.png)

VDDA, VB and VRET over the drowsy bench at tt, and the switch gates at entry: the drowsy bench in the whole run of 2c125c9 (extracted array), drawn by `tclsh scripts/studies/plots.tcl drowsy_transitions`. VB starts at its drowsy equilibrium, 0.299 V, and VRET carries the entry charge at 3 us back to the array over about 12 us.

Power in drowsy mode against active standby and the flip-flops, from the standby bench (extracted array), whose third window holds the macro in drowsy mode with VRET at 0.4 V. Each rail's power is its average current over the window, from 5 us after entry, times its voltage; VRET's current is the one into the macro's pin.

| Rail | tt, 27 C, drowsy | tt, active standby | ff, 70 C, drowsy | ff, active standby |
|---|---|---|---|---|
| VDDL (0.55 / 0.6 V) | 0.61 nW (1.10 nA) | 43.4 nW (79.0 nA) | 19.9 nW (33.1 nA) | 3810 nW (6350 nA) |
| VDDH (1.8 / 1.98 V) | 6.47 nW (3.59 nA) | 6.60 nW (3.66 nA) | 429 nW (217 nA) | 429 nW (217 nA) |
| VRET (0.405 / 0.400 V) | 11.20 nW (27.7 nA) | | 890 nW (2223 nA) | |
| All rails | 18.27 nW | 50.0 nW | 1339 nW | 4240 nW |
| Against 256 dfxtp_1 (4.91 / 51.9 nW) | 3.7 times | 10.2 times | 25.8 times | 82 times |

Drowsy mode takes the macro's sleep power down 2.7 times at tt and 3.2 times at ff 70 C, from the standby bench in the whole run of 2c125c9 (the drowsy window from 5 us after entry; active standby with CLK parked high at tt and low at ff, as the standby figures above). It meets the drowsy power row (20 nW at tt) but stays above the 256 flip-flops that it would replace, 3.7 times at tt. What remains is the array on VRET (the cells' off lvt pull-ups and the generators at 0.4 V) and the VDDH logic, whose leakage drowsy mode leaves as it is.

The generators stay on and the bitlines stay precharged in drowsy mode (doc/design_notes.md, Drowsy retention mode): cutting the generators lets VB fall, which raises the cells' pull-up leakage, about twice as much current at tt and ff and a weaker hold at fs 70 C, and floating bitlines would save under 4% of the array's drowsy power. The level shifters' output PMOS are high-threshold devices, which took the shifters' VDDH current from 3.2 to 0.5 nA at tt and from 352 to 65 nA at ff 70 C (`make shifter-idle`); the macro's VDDH standby fell from 6.38 to 3.66 nA at tt.

## Parasitic bipolars

The forward-biased source junctions are emitters of vertical bipolars that the MOSFET models leave out: n+ to p-well to deep n-well (npn, collector on VB) and p+ to n-well to substrate (pnp, collector on VSS). The kit's sky130_fd_pr__npn_05v5 and sky130_fd_pr__pnp_05v5 were scaled to the emitters' area and perimeter at every corner (`make bipolar`, schematic array with every block on its own rails).

| Corner | npn, fitted | pnp, fitted | Standby | Larger share |
|---|---|---|---|---|
| tt 27 C 0.55 V | 0.461 nA | 0.002 nA | 85.6 nA | npn 0.5% |
| ss 0 C 0.5 V | 0.0007 nA | 0.00006 nA | 1.32 nA | npn 0.1% |
| ff 70 C 0.6 V | 96.6 nA | 0.581 nA | 7009 nA | npn 1.4% |
| sf 0 C 0.5 V | 0.000006 nA | 0.010 nA | 2.71 nA | pnp 0.4% |
| fs 70 C 0.5 V | 112 nA | 0.114 nA | 9626 nA | npn 1.2% |

No estimate comes near a tenth of the standby current, so the devices stay out of the netlist. The study sets gmin to 1e-18 S, so its 0 C standby is below the standby bench's.

## Area

![Drawn array](array.png)

The drawn array, with its rings and port stubs, is 121.97 um by 45.20 um (5513 um2). The bitcell is 6.44 um by 1.70 um (10.95 um2), drawn under the kit's logic rules. The periphery (decoder, control, columns and shifters) is not drawn yet. The self-test controller routes to 225 cells and 2004 um2 of cell area on a die of 72.8 um square in the stock flow (sky130_fd_sc_hd). Area gates nothing.

## Timed model

model/woonap.sv is a behavioural SystemVerilog model with the macro's ports, DROWSY and VRET (VRET_PIN, its level the parameter VRET) among them, whose read access is the sum of its stage delays: clock and wordline, bitline split to SAE, the sense latch and its output latch, and level shifter, each written as the equation that sets it. Its parameters are those of one corner, and its defaults are the ss corner's. The model bench simulates the blocks at each corner to make them, runs the model in Icarus, and compares its read access with one read of the whole macro on the transistors. A read too early, an unknown input or an unknown clock gives X on Q, and so does an access while DROWSY is high or within 2 us after it falls. The model keeps its data through drowsy mode, and makes the whole memory unknown if VRET is below 0.4 V at entry (Drowsy retention mode, below).

| Stage | Equation | Parameters from |
|---|---|---|
| Clock and wordline | T_SETTLE, CLK to the wordline within 10% of VDDL, after which the cells conduct fully | control and row decoder with the wordlines' capacitance, in a transient |
| Bitline split to SAE | C_RBL (VDDL + V_KICK - V_TRIP) / I_RBL, in two steps at the replica currents above and below VDDL/2, then T_SAE; the split from C_BL dV/dt = I_CELL - G_BL V over the same time | extracted array's lines, each held by a source, and the sense enable gate driven at the replica's rates |
| Sense latch and output latch | max(T_ENABLE, T_REGEN + τ ln((VDDH/2) / split)) + T_OUT, for Q rising and Q falling | four sense amplifiers at splits of 20 and 100 mV |
| Level shifter | its delay from the output latch's crossing to Q at VDDH/2, each way | four shifters, each with a flip-flop load |

| Corner | Model | Transistors | Error |
|---|---|---|---|
| tt, 27 C, 0.55 V | 42.59 ns | 47.19 ns | 9.75% |
| ss, 0 C, 0.5 V | 502.14 ns | 577.69 ns | 13.08% |
| ff, 70 C, 0.6 V | 17.46 ns | 18.64 ns | 6.31% |
| sf, 0 C, 0.5 V | 194.45 ns | 199.34 ns | 2.46% |
| fs, 70 C, 0.5 V | 137.69 ns | 156.07 ns | 11.78% |

Read access of one read of word 0 after word 15, model in Icarus against the whole macro with the extracted array, from the model bench in the whole run of 16efb89. The latch regenerates in well under a nanosecond at every corner (τ from 0.08 ns at ff to 0.40 ns at ss), so the access is set by the split to SAE and the shifter. The model errs most on the split to SAE, where SAE comes 75 ns early at ss. The parameters of each corner are printed by the bench (build/signoff/woonap/spec/model/CORNER/command.log) and can be passed to the model as parameter overrides.

## Self-test controller

rtl/woonap_bist.sv runs March C- (up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0, up r0) over the 16 words, once with a solid background and once with a checkerboard, on VDDH in sky130_fd_sc_hd. It launches CE, WE, A and D on the falling edge of CLK and compares Q at the rising edge after each read.

| Port | Direction | Function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, released through two flip-flops |
| start | input | starts a test from idle or done |
| mem_ce, mem_we, mem_address, mem_data | output | to CE, WE, A and D |
| mem_q | input | from Q |
| done | output | the test has finished |
| pass | output | done with no mismatch |
| fail_address, fail_element, fail_background | output | first failing word, March element (0 to 5) and background (0 solid, 1 checkerboard) |

The controller is checked by three benches of the sign-off run, each run once. The self-test bench runs it against the timed model in Icarus with a good memory and eleven faults written into the model's words by the bench (stuck-at 0 and 1, a cell that cannot rise and one that cannot fall, two addresses on one word, an address on no word, four coupling faults between words and a state coupling within a word), at two read timings, about 502 and 965 ns. Every verdict, first failing address, element and background came out as expected. The reset test finds no output X or Z after reset. The stock OpenROAD flow on sky130hd routes it with no violation, and with a 20 ns clock and a 5% derate the worst setup slack is 3.466 ns and the worst hold slack 0.108 ns over its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries.

The controller compares Q with the expected word so that an unknown Q fails the test in simulation too.
