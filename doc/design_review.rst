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
     - Precharge gates swing at VDDH (PCH), so an off precharge device sees 1.3 V of cut-off. The sense amplifier samples the bitlines through NMOS pass gates (nfet_01v8, 0.42/0.15 um) gated by PASS at VDDH. PASS is high only from the read enable until the replica bitline fires the sense enable gate, so the pass gates isolate the sense nodes before the latch regenerates. Between reads NMOS gated by RST at VDDH return the sense nodes to VDDL.
     - column bench and sense_mismatch row at fs 70 C, pattern row at fs 70 C
   * - 3
     - A reset latch sense amplifier rests with both outputs at VDDL, so each level shifter sees equal inputs and 16 of them draw about 2 uA from VDDH.
     - High
     - An output latch on VDDL (DL and DLB) holds the word behind each sense amplifier and gives the shifter complementary inputs at all times. It is set and cleared only through NMOS stacks enabled by SAED, SAE delayed by three starved stages, whose other device is gated by one of the regenerated sense nodes. The latch therefore takes the decision after the sense latch has regenerated and keeps it between reads.
     - standby row (VDDH current included), macro bench checking Q after every cycle
   * - 4
     - Inputs launched on the falling edge of CLK pass the reopened input latches while the written word's wordline and write drivers are still on.
     - Medium-high
     - At the falling edge WLEN falls with CLK, precharge returns one delay stage later (CLK_D1) and the input latches open a stage after that (CLK_D2).
     - macro bench (inputs from flip-flops on the falling edge, word 15 written right after word 0)
   * - 5
     - With a 100 mV nominal split and the read current's spread, the failing point is only 3.8 sigma away, and 20 samples see only failure rates above 5 %.
     - Medium
     - The split budget is held on the joint 4 sigma circle of pass gate and sense offset (finding 16). The RBL detector now trips at 0.24 to 0.25 V at every corner, and RWL carries a wordline's load, so SAE waits for the read wordline.
     - column bench at radius 2 under the sense_mismatch row's 20 samples; the circle of ``make sense-circle`` (doc/design_notes.md)
   * - 6
     - A background equal to the written data hides a failed write, a failed measure keeps a stale write time, and Q was checked only after reads.
     - Medium
     - Cells start from the inverse of each word's first write, Q is checked after every cycle (a CE-low cycle included) at the next rising edge, and a write with no flip leaves write_ns unmeasured. A last read of word 0 makes every read of the sequence change Q.
     - macro bench, tests of scripts/bench/measure/macro_check.tcl
   * - 7
     - The locked rows imply about 140 core-minutes before standby, energy, start-up, retention and the faults.
     - Medium
     - Budget of 180 core-minutes, each planted fault aimed at a short bench, and a table of every bench with its measured run time. The four faults rerun the standby bench at tt, LVS, the self-test bench and the model bench. Open: see finding 19.
     - bench table in README.md, from a whole run; cpu_budget in signoff/pending
   * - 8
     - A series PMOS gated from the 0.5 V side still sees 1.1 V or more, so a contention-reducing shifter cannot flip at fs 0 C.
     - Medium
     - The shifter's pull-up is a diode-connected PMOS mirror, so its current never exceeds what the input NMOS sinks, and a stacked PMOS cuts the mirror once the output is high.
     - pattern and read_access rows at fs 0 C
   * - 9
     - With the generator PMOS gate on VB the node gets stiffer and settles faster, so the start-up row would not catch that fault.
     - Medium
     - The fault is aimed at standby. The locked row's 0.5 uA does not catch it at tt (0.43 uA with the fault), so it is aimed at the project's standby_budget row, which holds the standby bench to 0.3 uA at tt, the budget before margin.
     - fault generator_gate (tests/faults/generator_gate.patch), caught by spec:standby_budget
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
     - The premise was wrong: the standby split at ff 70 C, 0.6 V (``make standby-split``, schematic array) gives 7.01 uA, of which the cell channels take 3.75 uA (3.49 uA in the off lvt pull-ups), the generator PMOS channels 2.63 uA, the shifters 0.40 uA from VDDH and the junction divider only 4.2 nA. The stretch row is printed as unmet.
     - standby_ff_hot stretch row, ``make standby-split``
   * - 13
     - The read energy budget counted leakage over a 2 us cycle four times too low.
     - Low
     - Budget corrected, margin 1.1 pJ.
     - read_energy row at a 2 us period
   * - 14
     - The parasitic vertical bipolars of the forward-biased junctions are not in the device models.
     - Low
     - Estimated with the kit's npn_05v5 and pnp_05v5 scaled to the emitter areas at every corner: at most 1.4% of the standby current, below a tenth everywhere, so nothing is added to the netlist.
     - ``make bipolar`` (doc/design_notes.md), not CI
   * - 15
     - About 770 forward-biased junctions a side hold VB near VDDL/2 unless the generators are large.
     - Medium
     - Each column's generator is an nfet_01v8_lvt of 40 um and a pfet_01v8_lvt of 1 um, which moves VB from 0.145 V at sf 0 C to 0.369 V at fs 70 C (``make cell-study``, schematic). The study gives VB with and without the generators.
     - startup bench (prints VB), one-column study
   * - 16
     - The stressed read of finding 5 is a 5.7 sigma event: with the cell 4 sigma weak and 50 mV of offset against it the first cut failed 58 of 60 samples.
     - High
     - The column bench's stressed read sits at radius 2 (wordline 33 mV low, 1.5 sigma of the pass gate, and 13.8 mV of offset against the read, 1.3 times the largest offset sigma measured, 10.63 mV), and the samples add the rest. The five points of the 4 sigma circle are read without mismatch at ss 0 C, tt 27 C and fs 70 C. Since the sense path regenerates from VDDH (finding 22), every point of the circle and every sample of the row reads right at the three conditions.
     - sense_mismatch row; ``make sense-offset`` and ``make sense-circle``, whose results are in doc/design_notes.md
   * - 17
     - With no substrate tap on VSS a column drawn without deep n-well merges the substrate into VB, and netgen still matches.
     - Medium
     - A labelled p+ substrate ring on VSS outside the n-well ring, so the slip shorts VB to VSS.
     - fault deep_nwell_short (tests/faults/deep_nwell_short.patch), caught by lvs:array
   * - 18
     - The revised energy budget did not add up, and a sense enable at VDDH adds energy.
     - Medium
     - Every block has its line, and the per-block split is measured again with each change and matched to the energy bench within 5% (``make energy-split``). The sense enable gate's five lines at VDDH (PASS, HDR, SAE, SAED, RST) and the latch's swing to VDDH cost about 0.7 pJ over the VDDL latch, and the latch PMOS, header, tail and line drivers were sized down to 3.49 pJ at tt against the 3.6 pJ target.
     - read_energy row, the split in doc/design_notes.md
   * - 19
     - The CPU budget has no room for the extracted array.
     - Medium
     - One extracted macro run was timed as soon as the array extracted (three conditions in 11 min 50 s at tt), and the whole run of both configurations is timed against the budget. The model takes its parameters from short block decks and compares itself with one read of the whole macro, not the full pattern. Open, with finding 25: the whole run is over its budget (signoff/pending).
     - bench table and CPU time in README.md, from a whole run of .ci/run; cpu_budget in signoff/pending
   * - 20
     - The extracted array is flat, so start values and probes of the schematic's node names miss, and LVS fails on VB and the dummy column.
     - Medium
     - VB is a port of the array, the dummy column is in the schematic, scripts/lib/cells.tcl gives every .ic and probe its node name for the view that signoff/woonap.toml sets, and a test fails when a bench names a node that its deck does not have. The model bench's array deck starts its cells from the same .ic values and reads each column's current on whichever bitline its cell pulls down.
     - nodes-benches test (tests/spice_nodes.test), macro bench and model bench on the extracted array
   * - 21
     - Rail-current figures integrated the trapezoidal method's ringing: 5.57 pJ of read energy against 2.32 pJ with gear.
     - High
     - Energy and standby come from ngspice's own measures on native time points inside the decks, with gear, and the standby bench prints each rail's peak-to-peak in its windows. The Tcl integration that this made redundant is gone.
     - energy and standby benches, standby.test
   * - 22
     - A sense node that swings to VDDH cannot keep PMOS pass gates: a p+ drain in the VDDL n-well is forward biased by 1.12 V at ss (1.38 V at ff), and in the VDDH well the same device's threshold rises by about 0.27 V, so at ss 0 C the sense node would follow its bitline with a time constant near 10 us.
     - High
     - NMOS pass gates (0.42/0.15 um) gated by PASS at VDDH sample the bitlines and isolate them, NMOS gated by RST at VDDH return the sense nodes to VDDL after every read, and every PMOS on a node that reaches VDDH (the latch pair and its header) sits in the VDDH well. The output latch takes the decision through NMOS. The offset's mean is within 1.31 mV of zero, so no decision carries into the next read.
     - sense_mismatch row of the sign-off run (column bench, 20 samples at each of tt, ss and fs); ``make sense-circle`` at ss 0 C, tt 27 C and fs 70 C and ``make sense-offset`` (doc/design_notes.md)
   * - 23
     - The first read after a long sleep meets an unsettled VB. In drowsy mode VB settles below its active level with a time constant near 100 us, so a short bench hardly moves it, and 2 us of wake-up restores little of the difference; the first read then runs with less cell current.
     - Medium
     - The drowsy bench starts in drowsy mode, so its operating point puts VB at its drowsy equilibrium (0.299 V at tt), and reads words 0 and 15 one clock period after DROWSY falls. The first access may start 2 us after DROWSY falls, which the datasheet and the model state.
     - drowsy_wake and drowsy_wake_access rows at every corner (0 wrong bits, 617.2 ns at most, at ss 0 C, against 1000 ns), drowsy bench on the tree of the whole run
   * - 24
     - An overlapping switch sequence moves no row when VRET is an ideal source: both switches on at once drive current from VDDL into VRET, while every cell holds and every read is right.
     - Medium
     - Every bench feeds VRET from a bench supply that sources and cannot sink (a steep diode, with a switch across it only for the operating point) and 40 pF of decoupling. The switches are sequenced break before make, and a row holds VRET's rise at each transition within 10 mV.
     - drowsy_vret_rise row at every corner on the drowsy entry bench (9.53 mV at most, at ff 70 C), and the drowsy_overlap fault, which the entry bench catches at tt with a 52.8 mV rise and 1.93 pC of overlap
   * - 25
     - The CPU target had no working lever: the step cap is already below what the latches need, and a whole run on a slower 8-core machine took 80.5 minutes against CI's limit of 120.
     - Medium
     - The locked function row adds only tt and ff, so the macro bench runs 12 times instead of 15. The array's netlist is the project's own with couplings under 0.25 fF merged to ground, which took 252 CPU s against 303 s for one macro run at sf 0 C. The sense path that regenerates from VDDH needs a charge tolerance of 1e-16 C, which costs 1.6 times the macro bench's CPU, spent in sub-nanosecond steps after every clock edge (subcircuit expansion takes 10 s of a run under signoff's settings). The model bench runs its read path deck beside the reference read, and the three longest benches have a 60 minute time-out for slower machines. Open: the whole run took 344 core-minutes and 57 minutes of wall time, which a machine 2.7 times slower would take past CI's limit, with the attempts in signoff/pending.
     - bench table and CPU time in README.md, from a whole run of .ci/run; cpu_budget in signoff/pending
   * - 26
     - The drowsy mode leaves the macro above the flip-flops' power at tt: at 0.4 V the off lvt pull-ups and the generator PMOS still draw from VRET, and the shifters from VDDH, against 4.9 nW for 256 dfxtp_1.
     - Low
     - The level shifters' output PMOS are high-threshold devices (the shifters' VDDH current from 3.2 to 0.5 nA at tt, `make shifter-idle`). The generators stay on, since cutting them raised the array's drowsy current and weakened the hold at fs 70 C (`make drowsy-options`). Open: in drowsy mode the macro draws 18.3 nW at tt (11.2 nW from VRET, 6.5 nW from VDDH), 2.7 times less than in active standby but 3.7 times the flip-flops' 4.9 nW; the datasheet states the comparison in power.
     - drowsy_power row at tt (20 nW; 18.27 nW) on the standby bench's drowsy window, and the datasheet's drowsy power table, whole run of .ci/run on a clean clone of 2c125c9
   * - 27
     - The SPICE levels above the leaves and the harness carry no wire load, so the five sense lines across 16 columns (about 103 um, 10 to 15 fF each), PCH, WEN, the sense nodes, DL, DLB and the shifters' nodes are simulated without it. Read energy would rise from 3.49 to about 4.0 pJ against 4 pJ, and the model row has 2 to 13 ns of room at the five corners.
     - High
     - Estimated wire loads beside every instance in the SPICE above the leaves, and the same loads in the model bench's read-path deck. They give way to the extraction's own where a block is drawn. The loads took read energy to 3.96 pJ. The data latches now open only ahead of a write, the shifter's LEVEL pull-up is minimum and the precharge devices are 0.6 um wide. Open: the read energy target of 3.6 pJ is missed, at 3.78 pJ once the output latch's kick was cancelled and 3.73 pJ with the shifters' high-threshold output PMOS (run of 2c125c9, signoff/pending), while row 7 is met.
     - read_access, read_energy and model_agreement rows with the loads in place, whole run of .ci/run on a clean clone of 671526d (576.3 ns at ss 0 C, 3.78 pJ at tt, 2.5 to 13.1%)
   * - 28
     - The drawn slice would be checked apart from the array it abuts: the array's supply bus becomes VDDA with the drowsy mode, and a column slice that takes VDDL from it would short VDDL to VDDA, and to VRET in drowsy mode, which neither block's own LVS sees.
     - Medium
     - The drawn array's supply bus and its pin are labelled VDDA (layout/array.tcl), and the array's SPICE (spice/array.spice, generated) names its supply VDDA, apart from the column circuits' VDDL. Open until the column circuits are drawn: the core's DRC and LVS with VDDA and VDDL apart, and the planted fault that joins them.
     - the array configuration's LVS, DRC and start-up rows (SIGNOFF PASS, `signoff run signoff/array.toml` on the drowsy tree and in the whole run)
   * - 29
     - The VRET rise row judges the bench's capacitor, not the sequence: a correct entry pushes VDDA's charge into a rail that cannot sink it, about as much as a nanosecond of overlap, so with a small capacitor a correct design fails the row and with a large one a short overlap passes.
     - Medium
     - The datasheet states the entry charge (0.375 pC at ff 70 C, 0.282 pC at tt) and the decoupling that holds VRET within 10 mV, 40 pF, which every bench uses. A row holds the charge through the VDDL switch while the retention switch conducts at 0.01 pC, and the planted overlap is aimed at it.
     - drowsy_overlap row at every corner (6.9e-5 pC at most, at ff 70 C) and the drowsy_overlap fault (1.93 pC at tt), drowsy entry bench
   * - 30
     - SAED's fall couples into DL and DLB through the enable devices' overlap capacitance on every read. At ss 0 C DL falls from 0.50 to 0.41 V and DLB from 0 to -0.12 V within a nanosecond, and the keepers take several hundred nanoseconds to restore them, so the shifter's input shrinks after each read.
     - Low
     - The kick is cancelled by half-width dummies on DL and DLB gated by SAED's complement from a minimum inverter in each sense amplifier, and a 34 fF MIM capacitor on each node holds it for the tenth of a nanosecond before the dummy's channel forms. The column bench prints the kick as latch_kick_mv, and a project row holds it to 25 mV at tt, ss and fs.
     - latch_kick row on the column bench, whole run of .ci/run on a clean clone of 671526d (22.4 mV at most over 20 samples at tt, ss and fs)
   * - 32
     - A whole-macro run holds 2.2 GB, and signoff runs eight at once, about 18 GB. Beside three more runs of that size on a 23 GB machine the out-of-memory killer ended two of them and then the sign-off's own macro run at tt (exit code -9), and the function rows failed.
     - Medium
     - .ci/run gives signoff its cores from the free memory as well as from the cores, at about 2.5 GB a whole-macro run, and the README's bench table gives each bench's peak memory.
     - the README's bench table with peak memory, from the whole run of .ci/run on a clean clone of 671526d (2.14 GB at most a run, signoff given 8 runs at once with 23 GB free)
   * - 33
     - The output latch's held low drifts at fs 70 C. In the standby bench DL, holding a 0, rises from 0.097 to 0.171 V over the 20 us that CLK is parked high, because the minimum regular-threshold keepers leak through the off PMOS about as much as the on NMOS conducts. A low at 0.17 V half opens the shifter's lvt input device.
     - Medium
     - The keepers are resized so that the on device outpulls the off one by a wide margin at every corner. DL and DLB must stay within 50 mV of their rails after a 20 us park at every corner (latch_hold_mv).
     - latch_hold project row at every corner, whole run of .ci/run on a clean clone of 671526d (0.60 mV at most, at fs)
   * - 34
     - At fs 70 C the standby bench read word 0 after the 20 us high park as 0xaaaa, and read it right with breakpoints every 0.2 ns across the read. One accepted step of a few nanoseconds crossed the sense enables and the regeneration, so the verdict depended on the step history.
     - Medium
     - The stimulus generator writes breakpoints every 2 ns across each read's sense window (10 to 520 ns after CLK) into the energy, standby and model stimuli, and the column and latch benches include the same. Open: the macro bench goes without them, since they add 63% to each of its twelve runs at the charge tolerance of 1e-16 C that every bench keeps (signoff/pending).
     - standby bench at fs 70 C on commit 646f58a (every word right with the breakpoints, 32 wrong bits without) and the energy, standby, model, column and latch benches in the whole run of .ci/run on a clean clone of 671526d
