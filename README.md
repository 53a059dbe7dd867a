# Woonap

Woonap is a 256-bit SRAM hard macro (16 words of 16 bits) on SKY130 for the always-on domain of a wake-up radio. The array and its column circuits run from a low rail VDDL of 0.5 to 0.6 V, and the 1.8 V interface, row decoder and access control run from VDDH. The wells of the array are forward biased from one node, VB, set by a two-transistor generator in every column, which pulls the skewed process corners back toward balance. Writes are assisted by driving the written row's wordline to VDDH.

This release is the first cut of the whole macro on transistors. Every block is present, the macro writes and reads its pattern at the typical corner, and every transistor row of the specification has a bench that runs and prints its figure. Nothing is drawn yet, so every figure below comes from the schematic.

## Block diagram

```
        VDDH (1.8 V)                                   VDDL (0.5-0.6 V)
 CLK,CE,WE,A,D  +---------------------------+   +-----------------------------------+
 -------------->| input latches (LOPEN)     |   | 16 x 16 bitcells + replica column |
                | control: CLK_D1, CLK_D2,  |   | 16 fbb_gen, every well on VB      |
                | WLEN, PCH, WEN, RDEN      |   +-----------------------------------+
                | row decoder, 17 wl_driver |==> WL[15:0], RWL on VWL
                | vwl_switch: VWL = VDDL    |   +-----------------------------------+
                |   (read), VDDH (write)    |   | per column: precharge, write      |
                +------------+--------------+   | driver, latch sense amplifier and |
                             | PCH, WEN (VDDH)  | SR latch, SAE from RBL            |
                             +----------------->+-----------------+-----------------+
                                                                  | 16 level shifters
                                                                  +-------> Q[15:0] (VDDH)
```

The ports, the operation and the body-bias generator are described in [doc/datasheet.md](doc/datasheet.md). The sizing study and every design failure met so far are in [doc/design_notes.md](doc/design_notes.md), and the design review is in [doc/design_review.rst](doc/design_review.rst).

## Results

Figures from the whole sign-off run that `.ci/run` made on a clean clone of this release (`signoff run signoff/woonap.toml`, report in build/signoff/woonap), all on the schematic with estimated wire loads. Worst means the worst over the corners and temperatures that the row names.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| 1. Checkerboard and inverse, words 0 and 15 | 0 bits | 0 bits | every corner, 0.5 V, 0 and 70 C | met (schematic) |
| 2. Read access, CLK to latched Q | 1000 ns | 1135 ns | ss, 0 C, 0.5 V | missed (schematic) |
| 3. Write time, wordline to cell flip | 500 ns | 4.6 ns | ss, 0 C, 0.5 V | met (schematic) |
| 4. Read SNM, mean - 4 sigma, 100 samples | 25 mV | 41.6 mV | mean 76.3 mV at sf 0 C, sigma 8.7 mV | met (schematic) |
| 5. Bitline write margin, mean - 4 sigma | 50 mV | 490.0 mV | mean 498.6 mV at sf 70 C, sigma 2.2 mV | met (schematic), see below |
| 6. Standby current, tt, 0.55 V | 0.5 uA | 0.092 uA | CLK parked low | met (schematic) |
| 7. Read energy, tt, 0.55 V | 4 pJ | 5.57 pJ | 4.48 pJ from VDDH | missed (schematic) |
| Function at tt | 0 bits | 0 bits | tt, 27 C, 0.55 V | met (schematic) |
| Function at every corner | 0 bits | 0 bits | five corners at their own supply and temperature | met (schematic) |
| Well bias start-up | 2000 us | 703 us | ss, 0 C | met (schematic) |
| Sense under mismatch, 20 samples | 0 bits | 2 bits | tt, ss and fs, with the cell 4 sigma weak | missed (schematic) |
| Retention at 0.4 V for 10 us (stretch) | 0 bits | 0 bits | every corner | met (schematic) |
| Standby at ff, 70 C, 0.6 V (stretch) | 2 uA | 7.0 uA | ff | missed (schematic) |

With the wordline at VDDH the pass gates outpull the cell, so every cell writes at the first millivolts of bitline split. The write margin's sigma is a few millivolts, and the figure of row 5 is close to VDDL at every corner. The array is not drawn, so rows 1 to 3 and 6 are not yet signed off after extraction, and the timed model, the self-test controller and the planted faults are not built. All of these stand in [signoff/pending](signoff/pending).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine, which this project needs and does not provide. It runs every bench of `signoff/woonap.toml` at the corners and over the mismatch samples that the locked limits in `signoff/woonap.limits.toml` ask for, and compares each figure with its limit. Only a last line of SIGNOFF PASS is signed off. This release ends SIGNOFF OPEN: everything that fails stands in [signoff/pending](signoff/pending) with its reason, and `make pending` prints it.

## Getting started

The machine needs ngspice 45, xschem, tclsh with tcllib, make, the `signoff` command and the sky130A kit under `$PDK_ROOT`. On a fresh machine of this kind two commands do all the set-up and the work:

```
make macro    # netlists the leaf cells, then the whole macro writes and reads its pattern at tt
make test     # the tests of the measurement scripts
```

`make macro` prints `errors`, `access_ns` and `write_ns` for the typical corner and for tt at 0.5 V and both temperature ends. `make sim BENCH=column CORNER=ss` runs one bench at one corner while working, `make signoff` runs the whole sign-off, and `make cell-study` reruns the bitcell and generator sizing study. `.ci/run` is what CI runs: it installs what is missing, builds everything from source, runs the tests and the whole sign-off, and prints the pending list.

## Benches

Times are from one whole run of `.ci/run` on a clean clone, on 8 cores with up to 8 simulations at once, so each run's wall time includes sharing the machine. That run had six reads in the energy bench, whose eight-read version took 215 s run alone. Other whole runs took up to 1.6 times as long a run on a busier host.

| Bench | Circuit and stimulus | Prints | Runs | Wall time a run |
|---|---|---|---|---|
| cell | one column of 16 cells with its generator, butterfly with the wordline at VDDL, BL sweep with it at VDDH | read_snm_mv, write_margin_mv | 1000 (100 samples at 10 conditions) | 2.6 s |
| column | one column with its replica column, reads of a 1 and a 0, then again with the wordline 87 mV low and 50 mV of sense offset against the read | errors, split_mv | 60 (20 samples at 3 corners) | 3.0 s |
| macro | whole macro, inputs from dfxtp_1 flip-flops on the falling edge, W0 = C, W15 = ~C, R0, R15, W0 = ~C, W15 = C, R0, R15, a CE-low cycle and R0, Q checked at every rising edge | errors, access_ns, write_ns | 15 | 240 s (312 s at most) |
| energy | whole macro reading words 0 and 15 alternately at a 2 us period, eight reads, of which the fourth to the seventh are measured | read_pj | 1 | 211 s (six reads) |
| standby | whole macro with CLK parked low, then high, each followed by a read whose Q is checked | idd_ua, errors | 2 | 181 s (231 s at most) |
| startup | two copies of the array with their generators, wells starting at VSS and at VDDL | settle_us, vb_mv | 10 | 39 s |
| retention | array with its generators at 0.4 V for 10 us | errors | 5 | 11 s |

The whole of `.ci/run` (netlists, tests and the sign-off run) took 17.3 minutes of wall time and 122 core-minutes of CPU time (user and system), against a budget of 180 core-minutes for one sign-off run.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics and symbols |
| spice/ | hand-written subcircuits above the leaf cells: array, column, control, row_decoder and the top, woonap |
| benches/ | ngspice benches, their patterns and generated stimulus |
| scripts/ | netlisting and generators in Tcl, and the measurement scripts in scripts/measure |
| tests/ | tcltest cases of the measurement scripts, with their inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes and design review |

`spice/array.spice`, `benches/ic/*.spice` and `benches/stimulus/*.spice` are generated by the scripts named in their first line and are committed. `make generate` remakes them.
