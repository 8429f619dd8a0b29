Design review
=============

The plan of sawtail was reviewed against the specification before any circuit was designed, and
a second reading of the plan later added three cases (S1 to S3). Each
row gives the failing case, its severity, the fix that is now in the design, and the bench or run
that shows the fix. Findings are numbered as in the plan review (sawtail plan review, table of
findings). A row marked open names the part that will cover it once that part is built. Times and
voltages in the failing cases of R1 to R13 are the plan review's hand estimates from the kit's
Liberty and models, not simulations. The design's own figures, all from the schematic, are in the
README with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With flip-flop inputs, back-to-back reads raised the last row's RWL for 0.2 to 0.45 ns
       after the edge, which drained a stored 1's bitline and launched SE early.
     - Input latches in sawtail_ctrl are open only while CLK is low. The rising edge enables the
       row NANDs, whose addresses are already predecoded.
     - pattern bench at every corner (errors, stray_wordline_v, and the project row
       stray_wordline below 0.3 V)
   * - R2
     - serious
     - Back-to-back writes had the same race on WWL, longer than a cell flip at ss.
     - As R1.
     - pattern bench (consecutive writes of opposite data, errors)
   * - R3
     - serious
     - A write swing on WBL coupled onto a floating RBL and cost up to 0.18 V of read-1 margin.
     - The write data and enable come from latches that change only while CLK is low, so WBL and
       WBLB move only while the precharge holds RBL.
     - margin bench (write of opposite data to another row of the same column in the read cycle)
   * - R4
     - serious
     - Kickback of 16 StrongARMs onto an undecoupled VREF moved it by up to 0.5 V.
     - A MIM capacitor of about 1 pF on VREF in the top level and in the margin bench, a 1 kOhm
       source in every bench, and the offset measured on the real bitline.
     - margin bench with 16 sense amplifiers on VREF
   * - R5
     - serious
     - The read budget assumed 0.45 ns from CLK to REN where the kit's cells take 1.15 ns, so the
       decision came after a 45% clock's falling edge.
     - Latches take the flip-flop out of the read path. DONE of all 16 columns ends the read, and
       the falling edge ends it at the latest.
     - pattern bench at 45% duty at every corner (access row)
   * - R6
     - serious
     - Trimming each mismatch sample put samples a whole step apart around a code edge.
     - Trim once per corner on the nominal die and hold the code for every sample.
     - open: the trim table and its tests (listed in signoff/pending)
   * - R7
     - serious
     - A March C- sweep of every code on transistors takes far longer than CI.
     - The trim table is built once per corner and committed. The transistor sweep is a make
       target.
     - open: the trim table and the CI time in the README
   * - R8
     - serious
     - A model within 10% on access could still fail one code later than the transistors.
     - The model fails a read on bitline against VREF and offset at SE, with per-code figures.
     - open: the model bench
   * - R9
     - serious
     - A leakage bench that forced NTAIL_EN in both cases could not see an inverted enable.
     - The standby column takes NTAIL_EN from sawtail_ctrl. Only the twin column has it held high.
     - leakage bench, and the planted fault with Ntail's enable inverted
   * - R10
     - serious
     - The plan budgeted the write at sf and the precharge at fs, the wrong way round for this
       kit.
     - Write and read current are sized at fs_hot and ss_cold, the precharge at sf_cold and
       ss_cold.
     - sizing tables (sizing/tables/strength.csv), pattern bench at fs_hot and sf_cold
   * - R11
     - serious
     - The planted wrong-address fault of the self-test was never caught, and the change of
       direction read and wrote one row in one cycle.
     - Overlapped schedule with an idle read slot at each change of direction, faults at a
       mid-array address.
     - open: the self-test bench
   * - R12
     - minor
     - The periphery was counted at 1,250 transistors.
     - Count restated.
     - none needed
   * - R13
     - minor
     - The power estimate left out the clock energy of the input storage.
     - Estimate restated at about 0.8 mW.
     - power bench
   * - S1
     - serious
     - The user's flip-flops put the next cycle's data and address on the pins soon after the
       rising edge. Latches that open at the falling edge could pass them to the write drivers and
       the decoder while the written row's WWL was still high, and overwrite that row.
     - The latch gate is the NOR of CLKI and both replica wordlines (inverted), so the latches
       open only after the wordlines have fallen. Each input also passes a delay cell ahead of its
       latch, because the latches close 0.43 ns after the CLK pin rises at ss_cold (sizing/ctrl.py,
       schematic) and the pattern bench in CI (schematic) showed that data changed 0.3 ns after
       the edge got through there.
     - sizing/ctrl.py (latch outputs move only after both replicas fall, every corner), and the
       pattern bench, whose inputs change 0.3 ns after each rising edge (checkerboard row)
   * - S2
     - serious
     - The overlapped March C- reads row 6 in the same cycle that writes row 5, so a coupling
       fault from row 5 to row 6 can be read before it acts and then be overwritten.
     - Not built yet. The self-test must finish each write before the next row is read, and its
       bench must inject coupling faults between adjacent rows in both directions.
     - open: the self-test bench (listed in signoff/pending)
   * - S3
     - serious
     - A read ended early by DONE, at a fast corner and 55% duty, could restart while CLK was still
       high, and a sense enable already in the delay line could then capture a precharged bitline.
     - A HOLD latch in sawtail_ctrl (dlrtp) is set when all 16 DONE outputs are high and cleared
       while CLK is low, and REN is gated by it.
     - sizing/ctrl.py (HOLD check at every corner), and the project row read_hold_55 (pattern at
       55% duty, ff_hot)
