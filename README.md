# Woonap

Woonap is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130 for the always-on domain of a wake-up radio. The array and its column circuits run from a low rail VDDL of 0.5 to 0.6 V, and the 1.8 V interface, row decoder and access control run from VDDH. The wells of the array are forward biased from one node, VB, set by a two-transistor generator in every column, which pulls the skewed process corners back toward balance. Writes are assisted by driving the written row's wordline to VDDH. In drowsy mode (DROWSY high) the array and its generators are held on a retention supply VRET of 0.4 to 0.45 V through their own supply switch, while Q holds.

This release builds the whole specification: the bitcell array drawn in Magic and extracted back into the macro, a read path whose sense amplifier samples at VDDL and regenerates from VDDH, which meets read access and the sense rows at every corner and both temperature ends, a timed SystemVerilog model checked against the transistors at every corner, a drowsy retention mode whose array supply VDDA moves between VDDL and VRET through a break-before-make switch pair, and a March C- self-test controller in sky130_fd_sc_hd with its bench, reset test and OpenROAD flow. What is not met stands in [signoff/pending](signoff/pending).

## Block diagram

```
        VDDH (1.8 V)                                   VDDL (0.5-0.6 V)
 CLK,CE,WE,A,D  +---------------------------+   +-----------------------------------+
 -------------->| input latches, LOPEN DOPEN|   | 16 x 16 bitcells, replica and     |
                | control: CLK_D1, CLK_D2,  |   | dummy columns, 16 fbb_gen, every  |
                | WLEN, PCH, WEN, RDEN      |   | well on VB (drawn and extracted), |
 DROWSY ------->| ACTIVE, RETAIN: break     |==>| on VDDA = VDDL (ACTIVE) or VRET   |
                |   before make; CE blocked |   |   (RETAIN), supply_switch         |
                | row decoder, 17 wl_driver |==> WL[15:0], RWL on VWL             |
                | vwl_switch: VWL = VDDL    |   +-----------------------------------+
                |   (read), VDDH (write)    |   | per column: precharge, write      |
                | sae_gate: PASS, HDR, SAE, |   | driver, sense amplifier (samples  |
                |   SAED, RST from RBL      |   | at VDDL, regenerates from VDDH),  |
                |                           |   | output latch on VDDL, its kick    |
                |                           |   | cancelled by dummies              |
                +------------+--------------+   +-----------------+-----------------+
                             | PCH WEN PASS HDR SAE SAED RST      | 16 level shifters
                             +----------------------------------->+-------> Q[15:0] (VDDH)
```

The ports, the operation, the results at every corner, the body-bias generator, the standby against flip-flops, the drowsy retention mode, the timed model and the self-test controller are described in [doc/datasheet.md](doc/datasheet.md). The sizing studies, the read path's closure, the drawn array and every design failure met so far are in [doc/design_notes.md](doc/design_notes.md), and the design review is in [doc/design_review.rst](doc/design_review.rst).

![Drawn array](doc/array.png)

## Results

Unless a row says otherwise, the figures come from the whole run of `.ci/run` on a clean clone of commit 2c125c9 (`signoff run signoff/woonap.toml`, report in build/signoff/woonap/report.json), in which every row was met but the model bench's two rows, which failed to run because the bench's read-path deck still had the control's ports from before the drowsy mode. That deck is fixed on commit 16efb89, whose whole run is described under Benches and gives the model rows below. The macro, energy, standby, start-up and retention benches simulate the drawn array with the periphery on the schematic, which carries an estimated wire load on every net above its leaf cells (doc/design_notes.md, Periphery with wire loads). Their array netlist is the project's own (build/extracted/array_grounded.spice from `make extract`): Magic's extraction with every coupling under 0.25 fF merged to ground on both its nets, which signoff matches to the schematic and which keeps 1921.6 fF of capacitance against Magic's 1649.8 fF. It is faster than Magic's netlist (252 against 303 CPU s for one macro run at sf 0 C), so every bench uses it. The cell and column benches simulate their cells' schematics. The model rows compare the timed model with one read of the whole macro on the extracted array. Worst means the worst over the corners and temperatures that the row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| 1. Checkerboard and inverse, words 0 and 15 | 0 bits | 0 bits | every corner, 0.5 V, 0 and 70 C | met (extracted array) |
| 2. Read access, CLK to latched Q | 1000 ns | 576.8 ns | ss, 0 C, 0.5 V, on ngspice's own time points | met (extracted array) |
| 3. Write time, wordline to cell flip | 500 ns | 0.65 ns | ss, 0 C, 0.5 V | met (extracted array) |
| 4. Read SNM, mean - 4 sigma, 100 samples | 25 mV | 41.6 mV | mean 76.3 mV at sf 0 C, sigma 8.7 mV | met (schematic) |
| 5. Bitline write margin, mean - 4 sigma | 50 mV | 490.0 mV | mean 498.6 mV at sf 70 C, sigma 2.2 mV | met (schematic), see below |
| 6. Standby current, tt, 0.55 V | 0.5 uA | 0.083 uA | CLK parked low and high | met (extracted array) |
| 7. Read energy, tt, 0.55 V | 4 pJ | 3.73 pJ | 7% under the limit, over the target of 3.6 pJ | met (extracted array) |
| Function at tt | 0 bits | 0 bits | tt, 27 C, 0.55 V | met (extracted array) |
| Function at every corner | 0 bits | 0 bits | tt and ff at their own supply and temperature | met (extracted array) |
| Well bias start-up | 2000 us | 350.6 us | ss, 0 C | met (extracted array) |
| Sense under mismatch, 20 samples | 0 bits | 0 bits | tt, ss and fs, 0.5 V, every sample | met (schematic) |
| Model read access against the transistors | 15% | 13.08% | ss, 0 C; 2.5 to 13.1% over the five corners | met (model against extracted array) |
| Model read access (project row) | 1000 ns | 502.1 ns | ss, 0 C | met (model) |
| Self-test bench, wrong verdicts | 0 | 0 | twelve memories at two read timings | met (RTL with the model) |
| Reset test, unknown outputs | 0 | 0 | | met (RTL) |
| Flow, router violations | 0 | 0 | | met (routed controller) |
| Flow, setup slack, 5% derate | 0 ns | 3.466 ns | slow and fast libraries, 20 ns clock | met (routed controller) |
| Flow, hold slack, 5% derate | 0 ns | 0.108 ns | slow and fast libraries | met (routed controller) |
| Standby budget before margin (project row) | 0.3 uA | 0.083 uA | tt | met (extracted array) |
| Output latch kick (project row) | 25 mV | 22.1 mV | tt, 0.5 V, 20 samples | met (schematic) |
| Output latch hold after 20 us (project row) | 50 mV | 0.60 mV | fs | met (schematic) |
| Drowsy hold, 20 us at VRET, cells and Q (project row) | 0 bits | 0 bits | every corner | met (extracted array) |
| Drowsy wake, first reads 2 us after DROWSY falls (project row) | 0 bits | 0 bits | every corner | met (extracted array) |
| Drowsy wake read access (project row) | 1000 ns | 617.2 ns | ss, 0 C, VB from its drowsy equilibrium | met (extracted array) |
| VRET rise at a transition, 40 pF (project row) | 10 mV | 9.53 mV | ff, 70 C | met (extracted array) |
| Switch overlap charge (project row) | 0.01 pC | 6.9e-5 pC | ff, 70 C | met (extracted array) |
| Drowsy power from every rail, tt (project row) | 20 nW | 18.27 nW | VRET 0.4 V | met (extracted array) |
| Retention at 0.4 V for 10 us (stretch) | 0 bits | 0 bits | every corner | met (extracted array) |
| Standby at ff, 70 C, 0.6 V (stretch) | 2 uA | 6.57 uA | ff | missed (extracted array) |

With the wordline at VDDH the pass gates outpull the cell, so every cell writes at the first millivolts of bitline split, and the figure of row 5 is close to VDDL at every corner. The drawn array passes Magic's and the kit's KLayout DRC, LVS and extraction in `signoff run signoff/array.toml`, which ends SIGNOFF PASS. All five planted faults were caught in the run of c226927 or, for the switch overlap, on a patched copy (the entry bench at tt: 1.93 pC, against 0.01): the generator's PMOS gate on VB by the standby budget row, the deep n-well drawn one column short by the array's LVS, a wordline driver drawn with a regular-threshold PMOS by the model's read access (above 1 us at tt, ss, sf and fs, where the wordline never comes within 10% of VDDL in the model bench's window), a March C- element run upward by the self-test bench, and the supply switches made to overlap at drowsy entry by the overlap row. Outside CI, `make sense-offset` (commit 08e9e0b, with the quiet output latch) measures an offset sigma of 10.97 mV at most with a mean within 1.16 mV of zero, `make sense-circle` (commit 3495962) reads every point of the joint 4 sigma circle at ss 0 C, tt 27 C and fs 70 C, and the column bench reads every bit at every crossing of the specification's ranges (commit 16ae449). `make crossings` last found every block working at every crossing before the sense path regenerated from VDDH. The macro draws more standby power than the 256 flip-flops that it would replace, 10 times at tt and 82 times at ff 70 C, and in drowsy mode 3.7 and 26 times (doc/datasheet.md). All of these are in doc/design_notes.md, and everything unmet is in [signoff/pending](signoff/pending).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine, which this project needs and does not provide. It runs every bench of `signoff/woonap.toml` at the corners and over the mismatch samples that the locked limits in `signoff/woonap.limits.toml` ask for, and compares each figure with its limit. Only a last line of SIGNOFF PASS is signed off. `signoff/array.toml` and `signoff/woonap.toml` both end SIGNOFF PASS in the run above. [signoff/pending](signoff/pending) holds what is open beyond the checks that signoff makes, under the project's own keys, which signoff does not judge and `.ci/run` prints after the sign-off runs: the CPU target, the macro bench's step control across the sense windows, the read energy target of 3.6 pJ, the stretch standby row at ff 70 C, and the drowsy mode's share of the CPU. `make pending` prints the list.

## Getting started

The machine needs ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh with tcllib, make, the `signoff` command and the sky130A kit under `$PDK_ROOT`. `make plots` also needs gnuplot (Debian's gnuplot-nox). On a fresh machine of this kind two commands do all the set-up and the work:

```
make macro    # netlists the leaf cells, draws and extracts the array, then the whole macro writes and reads its pattern at tt
make test     # the tests of the measurement scripts (after make extract)
```

`make macro` prints `errors`, `access_ns` and `write_ns` for the typical corner and for tt at 0.5 V and both temperature ends. `make sim BENCH=column CORNER=ss` runs one bench at one corner while working, and `make signoff` runs the whole sign-off. `make layout`, `make extract` and `make picture` draw the array, extract it and render doc/array.png. `make bist`, `make reset-test` and `make flow` run the self-test controller's bench, its reset test and its flow by hand. The recorded studies outside CI are `make cell-study` (bitcell and generator sizing), `make energy-split`, `make standby-split`, `make bipolar`, `make sense-offset`, `make sense-circle`, `make crossings`, `make flipflop-standby` (256 kit flip-flops at every corner), `make drowsy-options` (generators and bitlines in drowsy mode) and `make shifter-idle` (each level shifter device's VDDH current). `make plots` draws the datasheet's plots from the sign-off run in build/signoff/woonap and the studies' outputs. `.ci/run` is what CI runs: it installs what is missing, builds everything from source, draws and extracts the array, runs the tests and the whole sign-off of both configurations, and prints the pending list.

## Benches

Times of each run from the file times of its command and log in the whole run of `.ci/run` on a clean clone of commit 2c125c9 (the model bench's and the planted faults' from the run of 16efb89), on 8 cores with up to 8 simulations at once, so each includes sharing the machine. Core-minutes are the sum of a bench's run times, each run on one core, except the model bench, which runs two decks at once for most of a run. Peak memory is the largest resident set of one ngspice process of the bench, sampled every 5 s with ps during the same run (outside `.ci/run`).

| Bench | Circuit and stimulus | Prints | Runs | Time a run | Core-minutes | Peak memory |
|---|---|---|---|---|---|---|
| cell | one column of 16 cells with its generator, butterfly with the wordline at VDDL, BL sweep with it at VDDH (schematic) | read_snm_mv, write_margin_mv | 1000 (100 samples at 10 conditions) | 2.1 s (2.7 s at most) | 35.7 | 0.06 GB |
| column | one column with its replica column, reads of a 1 and a 0, then again with the wordline 33 mV low and 14.3 mV of sense offset against the read, breakpoints across each sense window (schematic) | errors, split_mv, latch_kick_mv | 60 (20 samples at 3 corners) | 16.4 s (18.6 s at most) | 16.4 | 0.20 GB |
| latch | one column reads a 1 and a 0 and holds each for 20 us (schematic) | latch_hold_mv | 5 | 19.6 s (20.3 s at most) | 1.6 | 0.19 GB |
| macro | whole macro with the extracted array, inputs from dfxtp_1 flip-flops on the falling edge, W0 = C, W15 = ~C, R0, R15, W0 = ~C, W15 = C, R0, R15, a CE-low cycle and R0, Q checked at every rising edge, crossings timed on ngspice's own time points | errors, access_ns, write_ns | 12 | 820 s (935 s at most) | 164.0 | 2.16 GB |
| energy | whole macro reading words 0 and 15 alternately at a 2 us period, eight reads, of which the fourth to the seventh are measured, breakpoints across each sense window | read_pj | 1 | 1141 s | 19.0 | 2.16 GB |
| standby | whole macro with CLK parked low, then high, each followed by a read whose Q is checked, then 20 us in drowsy mode and a read, breakpoints across each sense window | idd_ua, errors, drowsy_nw | 2 (tt, and ff for the stretch row) | 768 s (798 s at most) | 25.6 | 2.16 GB |
| startup | two copies of the extracted array with their generators, wells starting at VSS and at VDDL | settle_us, vb_mv | 10 | 47.1 s (55.2 s at most) | 7.8 | 1.49 GB |
| retention | extracted array with its generators at 0.4 V for 10 us | errors | 5 | 13.4 s (15.8 s at most) | 1.1 | 0.75 GB |
| drowsy | extracted array, control, decoder, supply switches, one column and the other columns' precharge, starting in drowsy mode: exit, entry, 20 us at VRET with a blocked write, exit and reads of words 0 and 15 2 us later | errors, wake_errors, wake_access_ns | 5 | 218 s (241 s at most) | 18.2 | 1.15 GB |
| drowsy entry | the same circuit started active with no access, DROWSY raised at 0.2 us and lowered at 1.2 us | vret_rise_mv, overlap_pc, entry_pc | 5 | 63.5 s (79.1 s at most) | 5.3 | 1.10 GB |
| model | the array's lines and the read path's blocks at the corner, the timed model in Icarus with their figures, and one read of the whole macro with the extracted array as its reference, breakpoints across its sense window | access_ns, transistor_access_ns, access_error_pct and the model's parameters | 5 | 404 s (472 s at most) | 33.7 | 2.16 GB |
| bist | March C- controller against the timed model in Icarus, a good memory and eleven faulty ones at two read timings | failures | 1 | 0.8 s | 0.0 |  |
| reset | the controller's reset in Icarus | unknown_outputs | 1 | 0.0 s | 0.0 |  |
| flow | stock OpenROAD flow of the controller on sky130hd, slack read at the slow and fast libraries | router_violations, setup_slack_ns, hold_slack_ns | 1 | 154 s | 2.6 | not sampled (openroad) |
| generator gate fault | `make netlist extract` on the patched copy, then the standby bench at tt | standby_budget | 1 | 667 s | 11.1 | 2.14 GB |
| wordline driver fault | the model bench at five corners on the patched copy, two decks at a time | model_read_access | 5 | 252 s (330 s at most) | 21.0 | 2.14 GB |
| march order fault | the bist bench on the patched copy | bist_bench | 1 | 0.5 s | 0.0 | |
| array configuration | DRC, LVS and extraction of the drawn array, the start-up bench on it at three corners, and the deep n-well fault | | 3 | 48.9 s (52.5 s at most) | 2.4 | 1.49 GB at most (start-up) |
The whole of `.ci/run` on that clone (netlists, layout and extraction, tests, and the sign-off runs of both configurations with their planted faults) took 59.2 minutes of wall time and 356.7 core-minutes of CPU time (user and system, from `/usr/bin/time -v`), against the target of 150 core-minutes; the benches' own runs above add up to 343 core-minutes, of which the twelve macro runs take 167. The run of 671526d, with the same benches, took 358 core-minutes by the same sum of bench times. The sign-off rows took 46 minutes of wall time and the planted faults 12, so on a machine with 2 cores the whole run would take about 180 minutes, past CI's limit of 120: cpu_budget stays in signoff/pending with its three recorded attempts. The global charge tolerance of 1e-16 C stays, because the runs at ngspice's default tolerance moved figures by more than 1% (doc/design_notes.md, CPU). .ci/run gives signoff no more runs at once than the free memory holds at 2.5 GB each; with 23 GB free on this machine that was 8, and the largest resident set of one run was 2.14 GB. A macro run would take up to about 44 minutes on a machine 2.7 times slower, so the macro, energy and standby benches have a time-out of 60 minutes instead of signoff's 30.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols |
| layout/ | layout/array.tcl, the Magic script that draws the array |
| spice/ | hand-written subcircuits above the leaf cells: array, column, control, row_decoder and the top, woonap |
| benches/ | ngspice benches, their patterns and generated stimulus, the model bench's decks and testbench, and the self-test benches in Icarus |
| scripts/ | scripts/lib (procedures that the others share: netlist reading, run folders, rail splitting, tables), scripts/bench (the commands of the model, self-test, reset and flow benches, and the post steps in scripts/bench/measure), scripts/generate (netlisting, the grounded array netlist and the committed generated files) and scripts/studies (the studies outside CI and the datasheet's figures) |
| tests/ | tcltest cases of the measurement scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | model/woonap.sv, the timed SystemVerilog model |
| rtl/ | rtl/woonap_bist.sv, the March C- self-test controller |
| flow/ | the OpenROAD flow's configuration and constraints for the controller |
| doc/ | datasheet, design notes, design review, the picture of the drawn array (scripts/studies/layout_picture.py) and the datasheet's plots (scripts/studies/plots.tcl) |

`spice/array.spice`, `benches/ic/*.spice` and `benches/stimulus/*.spice` are generated by the scripts named in their first line and are committed. `make generate` remakes them.
