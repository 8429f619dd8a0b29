Design review
=============

The plan of sawtail was reviewed against the specification before any circuit was designed, and
a second reading of the plan later added three cases (S1 to S3). Each
row gives the failing case, its severity, the fix that is now in the design, and the bench or run
that shows the fix. Findings are numbered as in the plan review (sawtail plan review, table of
findings). A row marked open names the part that will cover it once that part is built. Times and
voltages in the failing cases of R1 to R13 and R20 to R26 are the reviewers' estimates from the
kit's Liberty and models, not simulations. R14 to R19 come from a reading of the first cut with
the pattern bench rerun on the schematic. R27 to R35 come from a review of the built specification
that read its netlists, benches and run files; R30 and R36 to R41 came with the standby and sleep
work and are closed by it, and R42 came from a review of the clock's duty range. The design's own figures, with the runs that made them
and whether they are schematic or extracted, are in the README.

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
     - trim bench and trim/codes.csv (one code a corner, on the nominal die), the project row
       trim_table, tests/test_trim.py, and the margin rows at the chosen codes
   * - R7
     - serious
     - A March C- sweep of every code on transistors takes far longer than CI.
     - The trim table is built once per corner and committed. The transistor sweep is a make
       target.
     - trim bench, eight codes a corner on one column, with the table committed and held by the
       project row trim_table; CI time in the README
   * - R8
     - serious
     - A model within 10% on access could still fail one code later than the transistors.
     - The model fails a read on bitline against VREF and offset at SE, with per-code figures.
     - model bench at every corner (clean-clone CI run of 0a1c310, model against the extracted
       column): model and transistors both pass code 7 and agree on access within 0.9 to 2.5% at
       the chosen code; the model bench also bisects how late the wordline
       may rise on transistors before a read of 0 fails, and the model gives up first (144 to
       294 ps earlier); pattern bench confirms the chosen code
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
       mid-array address. Replaced by R19's separate read and write cycles.
     - self-test bench (stuck-at and coupling faults at rows 5 and 6, each with its reported
       address); the planted next-address fault caught by selftest_bench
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
   * - R14
     - serious
     - A code chosen on the nominal die leaves a die whose read-0 margin is just above zero at the
       fastest passing code with one step at the chosen code, and the smallest step (101 mV at
       fs_hot on 20 fF) does not cover 60 mV plus three sigma of a 12 to 15 mV offset.
     - The drawn sense amplifier's systematic offset was brought from +50 to -6 mV at tt
       (doc/failures/sense_offset_attempts.rst). Its sigma is 16.5 mV over 8 seeds at tt on the
       extracted column, and the code step at the chosen code is 39 to 124 mV, so neither half of
       the rule holds. The margin rows hold because the passing edge lies beyond code 7 at every
       corner, so the chosen code's margin is far more than one step.
     - margin rows at the chosen codes (20 samples a corner); open in signoff/pending
       (sense_offset_budget)
   * - R15
     - serious
     - ss at 1.62 V and 85 C gave more access than ss_cold, and no locked corner holds it.
     - The crossings run outside CI at the code of the locked corner with the same process.
     - ``make crossings`` (sawtail/crossings.py), results in the README
   * - R16
     - minor
     - The pattern bench took steps of up to 0.1 ns and interpolated Q's 50% point between them.
     - The pattern bench was run at tt with a 20 ps largest step against its default step: 1.708
       ns and 0 errors against 1.799 ns and 0 errors (``signoff sim`` at tt on a scratch copy of
       the configuration, and the signoff run named in the README; extracted column). The default step reads access 91 ps slow,
       on the safe side of the 3.5 ns limit, at less than half the cost, so CI keeps it.
     - pattern bench at tt with both steps, figures in the README
   * - R17
     - minor
     - At ss_cold the standby current was too small to settle, and the stretch row had no figure.
     - The leakage bench now runs with abstol and gmin of 1e-15, which moved the tt ratio from 122
       to 29.7, since the default gmin had drained VVSS. At ss_cold the currents still lie below
       what ngspice resolves, and three ways round it failed (doc/failures/leakage_ss_cold.rst).
     - leakage bench at every corner; the ss_cold figure is open in signoff/pending
   * - R18
     - serious
     - Margin samples of 68 s took most of CI, and the extracted column adds nodes.
     - A bisection step settles for 1 ns instead of 2 and stops once the latch has decided. The
       15 amplifiers that only load RBL, VREF and SE are simulated as one whose currents are
       scaled by 15, and the bisection takes 5 steps over 0.2 V instead of 6 over 0.3 V. A
       sample now takes 26 CPU seconds at tt and 28.5 at ss_cold, against 46 and 66 before
       (two-sample ``signoff sim`` runs of the margin bench, extracted column).
     - margin bench (same figures to 0.1 mV on the nominal die with one amplifier for fifteen);
       CI time and CPU-minutes in the README
   * - R19
     - serious
     - A self-test that reads one row while it writes the one before misses a coupling fault.
     - Reads and writes in separate cycles.
     - self-test bench: a transition written into row 5 that forces a bit of row 6 is found at
       address 6, and one written into row 6 that forces row 5 at address 5, for rising and
       falling transitions
   * - R20
     - serious
     - The planted delay-leg fault moved no row, since the model is rebuilt from the same netlist.
     - The delay bench (the delay line at every code, on its own so that the fault reruns one
       short deck) holds the smallest code step positive and at least 10 ps.
     - project row sense_enable_step (first design: 16.95 ps at ff_hot, the smallest, clean-clone
       CI run of 0a1c310; second design: 39.2 ps at ff_hot, the smallest, delay-line schematic,
       clean-clone CI run of 8726dce); the planted fault, the four-unit TRIM2 group drawn with
       three units, gave 2.3 to 2.8 ps (fault run of the clean-clone CI run of e067f53) and
       fails it
   * - R21
     - serious
     - Once the column is drawn, a bench that includes the schematic or probes its hierarchical
       names would stop or quietly judge the schematic.
     - Every bench takes the column from signoff's netlist and names its inner nets through
       sawtail/netlist.py, which also tells a flat column from a hierarchical one.
     - project rows column_wiring (pattern) and column_wiring_margin (margin), at least 100 fF of
       wiring in the simulated column
   * - R22
     - serious
     - The new stages would take CI past 50 minutes before extraction adds any element.
     - A budget for each bench and the margin sample cut (R18), and faults aimed at the short
       model and self-test benches: the clean-clone CI run of 0a1c310, with the model, trim,
       self-test and flow benches, took 36.5 minutes and 140.2 CPU-minutes on 8 cores, against 180.
     - CI time and CPU-minutes in the README
   * - R23
     - serious
     - The column's configuration had no locked limits file, so nothing held the column.
     - signoff/sawtail_column.toml includes the locked limits: DRC, LVS and column_read at tt,
       ss_cold and ff_hot.
     - column configuration, and the planted VVSS break caught by column_read
   * - R24
     - minor
     - Steps were turned into millivolts on 20 fF, where the column's bitline is about 24 fF.
     - The trim bench measures the read-0 split at every code on the extracted column itself.
     - trim bench (split0_codeN_mv, step_chosen_mv)
   * - R25
     - minor
     - The crossings had no code.
     - A run takes the code of the locked corner with its process (sawtail/deck.py).
     - crossings make target
   * - R26
     - minor
     - If code 7 passes everywhere, the trim never finds an edge.
     - The trim bench prints the read-0 split of every code. Code 7 passes at every corner, and
       from its waveforms the edge lies 95 ps (ff_hot) to 370 ps (ss_cold) of sense enable beyond
       it. The first design kept that range. R27 replaced it.
     - trim bench, recorded in the README
   * - R27
     - serious
     - The trim never found its edge. Code 7 passed at every corner, so code 6 was chosen everywhere,
       with 205 to 558 mV of read-0 margin, and access at ss_cold was 2.81 ns.
     - The delay line starts from the read decoder's replica wordline and discharges a ramp of binary
       MIM units with 32 replica read stacks, so code 7 fires SE before the bitline has fallen
       0.2 V at every corner. The amplifier decides on a sampled reference and is faster.
     - project row trim_edge (model bench), access_stretch (pattern bench), margin rows
   * - R28
     - serious
     - The model took the bitline at SE's 50% point and the margin bench at 10%.
     - One sense point, SE rising through 10% of the supply, for the model's SE times, its decision
       and the margin bench (sawtail/rig.py). The datasheet names it.
     - margin rows at the chosen code, with the edge inside the range
   * - R29
     - serious
     - The read-0 margin's spread was about 11% of the bitline's fall, so a step sized for the offset
       alone left the margin rows short.
     - The spread was taken apart (doc/read_margin_spread.rst). Most of it is the selected cell's
       turn-on, which does not shrink with the fall, so the step was sized for about 50 mV of
       sigma near the edge and the replica current averages 32 stacks.
     - margin rows at the chosen codes, and at the two crossings of the passives
   * - R30
     - serious
     - The macro drew 7.97 uA in standby at ff_hot, 63% of it in the wordline drivers and 21% in
       the SE driver, while the read ports that the stacking serves drew 0.04%.
     - Every pMOS that is off in standby is drawn at L = 0.25 um (R40), and sleep gates the
       wordline drivers and the delay line's pull-ups behind headers, with the standby current of
       every block printed awake and asleep.
     - standby_current row; standby and sleep rows of every block; sleep stretch rows
   * - R31
     - minor
     - `make pattern` failed on a fresh clone, because the column's layout was not built.
     - The pattern target draws the column first.
     - the README's commands on a fresh clone
   * - R32
     - minor
     - The input pair's comment claimed an offset sigma under 8 mV that was never measured.
     - The amplifier was redesigned, and its comments give measured figures with their run or none.
     - reading the netlist
   * - R33
     - minor
     - The leakage bench and the standby deck disagreed on one current at fs_hot.
     - The leakage bench printed the last point of a current on which the trapezoidal rule rings.
       It now prints the settled mean, as the standby deck does
       (doc/failures/standby_current_ringing.rst).
     - leakage bench and standby deck at fs_hot (0.0248 pA from both)
   * - R34
     - serious
     - The step must also carry the spread of the selected cell's read current and of the shared
       SE time, not only the offset.
     - As R29. The delay line's own SE sigma is 1.8 to 7.8 ps over its corners (sizing/delay.py).
     - margin rows at the chosen codes
   * - R35
     - serious
     - The ramp started with REN, so it timed the decoder with a MIM capacitor, and the crossing with
       low passives could take a whole step.
     - The ramp starts from the replica wordline. The margin bench runs its 20 samples at both
       crossings of the passives, where signoff judges the margin rows (make crossings).
     - margin rows at the passives crossings, recorded in the README
   * - R36
     - serious
     - The SE driver's 40 um pull-up on the read decoder's gated rail would pull that rail down while
       the selected read wordline must stay high.
     - The delay line has a header of its own (700/0.25) for its SE driver and trip inverter, and the
       read decoder's replica driver stays on VDD. The model's SE times come from the delay line on
       its gated rail.
     - rail_sag row (pattern bench), access rows, model_access_agreement
   * - R37
     - serious
     - A macro cut of 85% in sleep was beyond the plan's own block rows.
     - Superseded by R40. The absolute standby current gates, and the cuts of sleep print beside
       the stacking paper's figures as stretch rows.
     - standby_current row; wordline_driver_cut, write_driver_cut and sleep_current_cut
   * - R38
     - serious
     - Sleep as five whole-macro runs of its own would take CI past 180 CPU-minutes.
     - The pattern bench appends eight cycles (three asleep with RE and WE asserted, the wake-up
       cycle and four reads) and prints sleep_errors, wake_access_ns and rail_sag_pct.
     - sleep_pattern, wake_access and rail_sag rows; CI time in the README
   * - R39
     - serious
     - March C- with all-zero and all-one words never sees a state coupling fault between two bits of
       one word (bit 4 of row 5 forced to 1 while bit 3 holds 1).
     - The controller runs the March a second time with 5555 and AAAA (hex) as its words, and done
       now rises 323 cycles after start.
     - self-test bench, eight state coupling cases between bits 3 and 4 of row 5, all at address 5
   * - R40
     - serious
     - The standby current was a device choice: minimum-length pfet_01v8 that sits off leaks 37 nA
       per micrometre at ff_hot, and power gating alone would leave the cells' 0.94 uA.
     - The wordline and replica drivers, the SE driver, the trip inverter, the write drivers'
       switch and data inverter and the cells' pull-ups are drawn at L = 0.25 um, widths scaled for
       drive, and the cell and column were redrawn (DRC and LVS clean).
     - standby_current row at ff_hot, printed at every corner; the planted fault that draws the
       wordline drivers' pull-ups back at 4/0.15
   * - R41
     - minor
     - The paper's floating write driver floats the pull-downs' virtual ground, which leaks 0.07 nA
       of a driver's 19 nA here.
     - The clear and set gates share one WEN-gated pMOS (2.0/0.25) as the switch of their pull-ups'
       supply, which floats in every idle cycle.
     - standby_wdrv and write_driver_cut rows
   * - R42
     - serious
     - At 55% duty and ss_cold the latches waited for both replicas, so addresses led REN and WWLEN
       by only 0.20 ns.
     - Address and RE latches open once WWLEN and REN are low.
     - read_margin_0_duty50/55 and the address-lead rows

Repairs from the review of the first cut: the leakage bench reads femtoamperes at every corner
but ss_cold (R17), the pattern bench's step was checked (R16), a margin sample takes 26 to 28.5
CPU seconds against the 25 s aimed for (R18), the row decoder's sizing bench loads its wordlines
with the drawn wire, and the sizing scripts use sawtail/waveform.py and sawtail/measure.py
instead of their own copies.
