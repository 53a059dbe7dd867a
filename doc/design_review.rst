Design review
=============

The plan was reviewed for ordinary operation, for limits, errors and mode
changes, and for its budgets, before any circuit was drawn. Each finding below
has the failing case, its severity, the fix taken (or why there is none) and
the test or run that covers it. "Open" marks a fix that is in place but not yet
shown to hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At 0.55 V the nfet_01v8_lvt is 232 times stronger than the pfet_01v8 per um at sf 0 C and 9 times weaker at fs 70 C, so no 6T sizing both reads at the first and writes at the second.
     - High
     - The pull-up is a pfet_01v8_lvt of L 0.6 um, sized for the read, and writes get an assist: the written row's wordline is driven to VDDH through the switched VWL supply. Decoder and control run on VDDH.
     - cell bench (read_snm and write_margin rows, every corner and both temperatures), one-column study in doc/design_notes.md (``make cell-study``)
   * - 2
     - An off pfet_01v8_lvt precharge device leaks 255 nA/um at fs 70 C, more than the read cell sinks, so the bitline stalls while RBL fires SAE.
     - High
     - Precharge gates swing at VDDH (PCH), so an off precharge device sees 1.3 V of cut-off. Open: the sense amplifier's bitline pass gates are pfet_01v8_lvt with SAE at VDDL. They are on while the split develops and off once the latch has fired, so they cannot hold a bitline up during the read, but the rule of the fix is not met as written.
     - column bench at fs, pattern row at fs 70 C
   * - 3
     - A reset latch sense amplifier rests with both outputs at VDDL, so each level shifter sees equal inputs and 16 of them draw about 2 uA from VDDH.
     - High
     - An SR latch on VDDL, gated by SAE, holds the word behind each sense amplifier and gives the shifter complementary inputs at all times.
     - standby row (VDDH current included), macro bench checking Q after every cycle
   * - 4
     - Inputs launched on the falling edge of CLK pass the reopened input latches while the written word's wordline and write drivers are still on.
     - Medium-high
     - At the falling edge WLEN falls with CLK, precharge returns one delay stage later (CLK_D1) and the input latches open a stage after that (CLK_D2).
     - macro bench (inputs from flip-flops on the falling edge, word 15 written right after word 0)
   * - 5
     - With a 100 mV nominal split and the read current's spread, the failing point is only 3.8 sigma away, and 20 samples see only failure rates above 5 %.
     - Medium
     - The split budget is held with the read cell 4 sigma weak. Open: at tt the split at SAE with the cell 4 sigma weak and 50 mV of offset against it is 17 mV (column bench at tt without mismatch, schematic), so the replica timing is still too early.
     - column bench, which also reads with the wordline 87 mV low (4 sigma of the pass gate) and the sense offset set against the read
   * - 6
     - A background equal to the written data hides a failed write, a failed measure keeps a stale write time, and Q was checked only after reads.
     - Medium
     - Cells start from the inverse of each word's first write, Q is checked after every cycle (a CE-low cycle included) at the next rising edge, and a write with no flip leaves write_ns unmeasured. A last read of word 0 makes every read of the sequence change Q.
     - macro bench, tests of scripts/measure/macro_check.tcl
   * - 7
     - The locked rows imply about 140 core-minutes before standby, energy, start-up, retention and the faults.
     - Medium
     - Budget of 180 core-minutes, each planted fault aimed at a short bench, and a table of every bench with its measured run time.
     - bench table in README.md, from a whole run
   * - 8
     - A series PMOS gated from the 0.5 V side still sees 1.1 V or more, so a contention-reducing shifter cannot flip at fs 0 C.
     - Medium
     - The shifter's pull-up is a diode-connected PMOS mirror, so its current never exceeds what the input NMOS sinks, and a stacked PMOS cuts the mirror once the output is high.
     - pattern and read_access rows at fs 0 C
   * - 9
     - With the generator PMOS gate on VB the node gets stiffer and settles faster, so the start-up row would not catch that fault.
     - Medium
     - The fault is aimed at the standby row, where the extra junction and channel current shows. Not built yet.
     - its [[fault]] entry (pending)
   * - 10
     - With CLK parked high the bitlines float, and replica leakage can fire SAE and change Q without a read.
     - Medium
     - PCH keeps the bitlines and RBL precharged whenever CE is low or CLK is low, and SAE is gated by RDEN, the latched read.
     - standby bench, which parks CLK low, then high, and reads after each
   * - 11
     - Low-threshold PMOS that are off in standby break the standby budgets.
     - Medium
     - Precharge and wordline driver PMOS have VDDH gate levels when off. The cell pull-up is an lvt device of L 0.6 um, and a column of 16 cells with its generator leaks 4.9 nA at tt (``make cell-study``, schematic).
     - standby row, standby_ff_hot stretch row
   * - 12
     - The junction divider alone may draw about 4 uA at ff, 70 C, 0.6 V, so the stretch standby row may be out of reach.
     - Low
     - None in the plan. The stretch row is printed as unmet with this analysis.
     - standby_ff_hot stretch row
   * - 13
     - The read energy budget counted leakage over a 2 us cycle four times too low.
     - Low
     - Budget corrected, margin 1.1 pJ.
     - read_energy row at a 2 us period
   * - 14
     - The parasitic vertical bipolars of the forward-biased junctions are not in the device models.
     - Low
     - To be estimated with the kit's bipolar models and stated in the datasheet. Not done yet.
     - recorded make target (pending)
   * - 15
     - About 770 forward-biased junctions a side hold VB near VDDL/2 unless the generators are large.
     - Medium
     - Each column's generator is an nfet_01v8_lvt of 40 um and a pfet_01v8_lvt of 1 um, which moves VB from 0.145 V at sf 0 C to 0.369 V at fs 70 C (``make cell-study``, schematic). The study gives VB with and without the generators.
     - startup bench (prints VB), one-column study
