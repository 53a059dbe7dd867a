# Woonap datasheet

Woonap is a 256-bit SRAM hard macro, 16 words of 16 bits, for the always-on domain of a wake-up radio on SKY130. The array and its column circuits run from VDDL (0.5 to 0.6 V), and the interface, row decoder and access control run from VDDH (1.62 to 1.98 V). Every row is one word, so there is no column multiplexer and no cell is ever half-selected.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDL | supply | 0.5 to 0.6 V | array, column circuits and generators |
| VDDH | supply | 1.62 to 1.98 V | decoder, control, wordline write level, level shifters and Q |
| VSS | ground | 0 V | common ground and p-substrate |
| CLK | input | VDDH | rising edge starts an access |
| CE | input | VDDH | access enable, sampled at the rising edge of CLK |
| WE | input | VDDH | write when high, read when low |
| A[3:0] | input | VDDH | word address |
| D[15:0] | input | VDDH | write data |
| Q[15:0] | output | VDDH | read data, held until the next read |

## Operation

The input latches are transparent while CLK is low and close at its rising edge. With CE high the addressed wordline rises one delay stage (5 to 20 ns) later and stays high for the high phase of CLK. A read drives it to VDDL and a write to VDDH. A write pulls one bitline of every column low through NMOS write drivers with VDDH gates. A read lets two replica cells discharge the replica bitline RBL, and SAE fires once RBL falls below the detector's trip, but only while the latched read enable is high. Each column's latch sense amplifier resolves into an SR latch on VDDL, which holds the word and drives the level shifter with complementary levels, so Q changes only after a read.

At the falling edge of CLK the wordline falls first, precharge returns one delay stage later and the input latches open one stage after that. New inputs launched on the falling edge therefore never reach a selected word. Bitlines and RBL are precharged to VDDL whenever no access is active, whatever level CLK rests at. The clock is at most 500 kHz at 0.5 V, with high and low phases of at least 1 us.

Standby is CE low with CLK stopped at either level.

## Forward body bias

The array NMOS are nfet_01v8_lvt in an isolated p-well over deep n-well, and the pull-ups pfet_01v8_lvt in an n-well. One node, VB, drives both wells. In every column a generator of two devices, each with its gate tied to its source, sets VB: an nfet_01v8_lvt of 40 um from VB to VSS and a pfet_01v8_lvt of 1 by 0.35 um from VDDL to VB, both with their bodies on VB. VB settles where the currents into the node balance. At sf the fast NMOS pulls VB down, which strengthens the pull-ups against the pass gates, and at fs the fast PMOS pulls VB up, which strengthens the NMOS against the pull-ups.

The generator is the direct body-bias circuit after Bryant et al., as described in Ultra-low-voltage SRAM cells with body bias (A. de Souza Lima, master's dissertation, Federal University of Santa Catarina, 2008, in Portuguese), section 4.4. What changed here, and why:

- The supply is 0.5 to 0.6 V instead of 0.2 to 0.4 V, because SKY130's thresholds put 0.5 V at the edge of weak inversion for the lvt devices and below it for pfet_01v8.
- The NMOS sit in a p-well isolated by deep n-well, so that VB can forward bias them without biasing the substrate. The deep n-well joins the n-well at VB, so the p-well to deep n-well junction carries no bias, and VB reverse biases the deep n-well to substrate junction.
- Both wells hang on one node. The published circuit biases each well from its own generator. One node needs a single generator type and puts the array's source junctions in a diode divider between VDDL and VSS (section 4.4.2 of the same work), which holds VB near VDDL/2 and carries nanoamps.
- Because of that divider, the generator must be far larger than a minimum pair to move VB. The pfet_01v8_lvt leaks about 40 times the lvt NMOS per um, so 1 um of PMOS balances 40 um of NMOS near VDDL/2 at tt.
- The generator is repeated once per column, on the one VB node, so that the well is fed evenly and its strength scales with the array.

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

One-column DC study (`make cell-study`, schematic), described in doc/design_notes.md.

Writes cannot rest on body bias, since the NMOS to PMOS strength ratio spans about three decades between sf at 0 C and fs at 70 C. The written row's wordline is driven to VDDH instead, which costs nothing in stability because no cell is half-selected.

## Not yet characterised

Figures at every corner, mismatch closure, the drawn array and the timed model are not part of this release. The results that exist are in the README's table, each with the run that made it.
