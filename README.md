# sawtail

sawtail is a 256-bit register file (16 words of 16 bits) for the descriptor queues of a network
switch chip, on SKY130. It has one write port and one read port, both acting on the rising edge
of one 200 MHz clock, and works from 1.62 to 1.98 V and from -40 to 85 C. The array is built from
8T cells, a 6T write port plus a two-transistor read port. The read ports use fine-grained
read-bitline stacking: the 16 read ports of a column return to a virtual ground through one
shared footer (Ntail), which is on only while that column reads. In standby the virtual ground
floats up and the current through Ntail falls. The read ports' own current falls much less at the
slow-nMOS corners, where the virtual ground barely rises.

The macro is hand-written SPICE on nfet_01v8, pfet_01v8, the kit's MIM capacitor and
sky130_fd_sc_hd cells, sized by the Python scripts in sizing/ from gm/ID and delay tables made in
ngspice at the corners. A real-number SystemVerilog model and a March C- self-test controller
come with it, and doc/datasheet.md gives the pins, timing, trim procedure and results.

## Block diagram

```
 WE WADDR[3:0] D[15:0]      CLK      RE RADDR[3:0] SLEEP
      |          |           |            |       |
 +----v----------v-----------v------------v-------v----+
 | sawtail_ctrl: input latches (open while CLK |
 | low, addresses once WWLEN and REN are low,  |
 | data once both replicas are low), enables   |
 | from the rising edge, HOLD after all DONE   |
 +----+--------------+--------------+----------+               TRIM[2:0]
      | WWLEN        | DL, WEN      | REN, PRE_B, NTAIL_EN         |
 +----v-----+   +----v-----+   +----v-----+  RWLR (replica) +------v-----+
 | sawtail_ |   | sawtail_ |   | sawtail_ |---------------->| sawtail_   |--> SE
 | rowdec   |   | wdrv x16 |   | rowdec   |                 | delay      |
 +----+-----+   +----+-----+   +----+-----+                 +------------+
      | WWL[15:0]    | WBL, WBLB    | RWL[15:0]
 +----v--------------v--------------v--------------------------+
 | 16 x sawtail_column: 16 sawtail_cell, Ntail on VVSS, RBL    |
 | precharge, sawtail_sense (StrongARM against a sampled VREF, |--> Q[15:0]
 | SR latch)                                                   |
 +-------------------------------------------------------------+
   VREF: from the bench through its source resistance, 1 pF MIM capacitor in the macro
```

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, 200 MHz, 45 to 55% duty |
| WE, WADDR[3:0], D[15:0] | input | Write enable, row and data, captured at the rising edge |
| RE, RADDR[3:0] | input | Read enable and row, captured at the rising edge |
| SLEEP | input | Sleep, captured at the rising edge; reads and writes are ignored while it is high, and the first access may come one full cycle after it falls |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Sense-enable delay code, static; code 0 is the slowest, code 5 at every corner |
| VREF | analog input | Sense reference, VDD - 0.2 V |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read and a write of the same row in one cycle return undefined read data.

## Standby and sleep

At ff_hot a minimum-length pfet_01v8 that sits off leaks about 37 nA per micrometre of width, and
at L = 0.25 um about a picoampere, so every pMOS that is off in standby is drawn at L = 0.25 um
with its width scaled for the drive it had. These are the wordline and replica drivers' pull-ups
(8.5/0.25 and 56/0.25), the SE driver's pull-ups (ten of 9.3/0.25) and the trip inverter's
(16/0.25), the write drivers' data inverter and switch, and the cells' pull-ups (0.42/0.25, in the
same 6.6 by 1.2 um cell). The long pull-ups load their gates 3.5 times more, so the rows' address
devices are 4 um wide, the predecoders are nor2_4, REN comes from an inv_8 and the delay line has
36 legs in place of 32, which brought its codes back near their former times.

Sleep follows the stacking paper's other two techniques. Each row decoder's 16 wordline drivers
take their pull-ups' supply from a rail behind a 100/0.25 pMOS header, and the delay line's SE
driver and trip inverter from one behind a 700/0.25 header. SLEEP is latched with RE and WE, turns
every header off and forces the latched RE and WE low, so no wordline or SE rises and Q holds. The
row gates and predecoders stay on VDD, so each driver's nMOS holds its wordline at 0 V, and the
array's supply is never gated. The read decoder's replica driver stays on VDD, because on the rail
it sagged it by 114 mV at ss_cold (run with ngspice outside signoff, schematic). The write driver's clear and set
gates share one 2.0/0.25 pMOS that only WEN turns on, so the supply of their pull-ups floats in
every cycle without a write, which is this kit's form of the floating write driver (the paper
floats the pull-downs' ground, which leak little here).

After the length change almost nothing is left behind the headers, so sleep cuts little: what the
macro draws in standby is mostly the columns (their sense amplifiers and cells) and the kit cells of
the control. The table gives each block's supply current in nanoamperes with the clock stopped,
awake (SLEEP low) and asleep (SLEEP high), from the model bench's standby deck in the signoff run
named under Results (every block on its own supply, extracted column). Before the length change the
macro drew 10,300 nA at ff_hot, 3,681 nA of it in each row decoder and 1,657 nA in the delay line
(signoff run of e8b7ec4).

| Block (copies) | tt awake | tt asleep | ss_cold awake | ff_hot awake | ff_hot asleep | sf_cold awake | fs_hot awake | fs_hot asleep |
|---|---|---|---|---|---|---|---|---|
| control (1) | 0.355 | 0.355 | 0.088 | 13.83 | 13.64 | 0.098 | 6.31 | 6.30 |
| delay line (1) | 0.0026 | 0.0026 | 0.0003 | 0.572 | 0.567 | 0.0003 | 0.110 | 0.102 |
| write decoder (1) | 0.034 | 0.034 | 0.0059 | 1.892 | 1.873 | 0.0078 | 0.619 | 0.588 |
| read decoder (1) | 0.034 | 0.034 | 0.0059 | 1.892 | 1.873 | 0.0078 | 0.619 | 0.588 |
| write drivers (16) | 0.045 | 0.045 | 0.0059 | 5.16 | 5.16 | 0.0076 | 0.250 | 0.250 |
| columns (16) | 1.078 | 1.078 | 0.301 | 33.49 | 33.49 | 0.271 | 33.21 | 33.21 |
| macro | 1.55 | 1.55 | 0.41 | 56.8 | 56.6 | 0.39 | 41.1 | 41.0 |

At -40 C the rails asleep float on femtoamperes and the sleep deck's currents do not settle (a run
of 20 us at ss_cold with ngspice outside signoff still drifted by tens of percent,
doc/failures/sleep_deck_settling.rst), so the sleep figures and cuts are judged at
tt, ff_hot and fs_hot only, and the model takes the current awake as its sleep current at the cold
corners. Against the stacking paper's cuts (96.8% for wordline-driver power gating, 78.7% for the
floating write driver, 75% for the macro), sleep cuts the two decoders' current by 0.08, 0.98 and
5.04% at tt, ff_hot and fs_hot, the write drivers' by 0% (their supply floats in every idle cycle,
awake too) and the macro's by 0.0, 0.4 and 0.2%. The figures gate nothing: the gated devices hold
almost nothing once they are long, and the length change cut the macro's current at ff_hot 183
times where the paper's techniques would have cut it about four times.

| Sleep row (pattern bench) | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| sleep_pattern (bit errors, 128 judged) | 0 | 0 | 0 | 0 | 0 | 0 |
| wake_access (ns) | at most 3.5 | 1.440 | 2.307 | 1.099 | 1.914 | 2.004 |
| rail_sag (% of VDD) | at most 5 | 2.80 | 2.12 | 3.04 | 2.16 | 2.98 |
| standby_current (uA, model bench) | at most 0.3 at ff_hot | 0.0015 | 0.0004 | 0.0568 | 0.0004 | 0.0411 |

In the pattern bench, after the checkerboard reads, SLEEP is high for three cycles in which RE and
WE are asserted (writes of inverted data to rows 5, 2 and 13, reads of rows 7, 9 and 11), low for
the wake-up cycle, and then rows 5, 2, 13 and 8 are read. Every read asleep or after the wake-up
aims at a row of the other parity to the last one read, so a read or write that took place asleep
would change Q, and the outputs are judged on their level at the end of every cycle from the first
cycle asleep on. rail_sag is the largest drop of a header's rail below the supply node in any cycle
that reads or writes awake.

## Trim

The sense-enable code is chosen once at each corner on the nominal die by the trim bench
(benches/trim.py). It fits the model's parameters from block runs at the corner and runs the
March C- self-test on the model at every code from 0 (slowest) to 7 (fastest), then takes the
fastest passing code and chooses one step slower (sawtail/production.py). The table
trim/codes.csv is generated by `make trim-table`, and the project row trim_table holds it equal
to what the bench finds in CI. Every other bench reads its corner's code from that table, and a
run at a crossing of the ranges takes the code of the locked corner with the same process. The
datasheet gives the procedure step by step.

The delay line starts its ramp when the read decoder's replica wordline rises. The replica row has
no address stack and a strong driver, so it leads every read wordline, and 32 copies of the read
stack discharge the ramp. TRIM switches binary-weighted MIM units onto the ramp (code 0 all of them,
code 7 none), so the steps are nearly equal. The smallest step between two codes is 34 to 120 ps
(delay bench's se_step_min_ps), which is 193 to 305 mV of read-0 bitline fall at the model
bench's bitline slope, depending on the corner (run named under Results; the schematic's delays by code are in
sizing/tables/delay.csv). Code 7 fires SE before the bitline has fallen to VREF at every
corner, so the model's fastest passing code is 6 and the chosen code 5 at every corner. The step is
sized for the spread of the read-0 margin near the edge, which is mostly the selected cell's
turn-on and does not shrink with the fall (doc/read_margin_spread.rst).

## Model and self-test

The real-number model (model/sawtail.sv) has the macro's pins and reads its corner's parameters
from a file. The model bench (benches/model.py) makes that file from block runs at its corner: the
control and read decoder, the delay line at every code, the extracted column's bitline and the
sense amplifier's offset, decision time and standby currents. It runs the model in Icarus, finds
the model's fastest passing code with the March C- self-test, and simulates the transistor read
path itself (one column with its periphery) to compare access at the chosen code and the fastest
passing code. The trim bench makes the same block runs and runs the self-test on the model at
every code. Both the model and the margin bench take the bitline at one sense point, where SE rises
through 10% of the supply. The model's equations and its two conservative cases are in the datasheet.

```
            start  done  pass  fail_addr[3:0]
              |     ^     ^      ^
         +----v-----+-----+------+----+
 clk --->| sawtail_bist: March C-,    |
         | one read or write a cycle  |
         +--+----------------------^--+
            | WE WADDR D RE RADDR   | Q[15:0]
         +--v----------------------+--+
 CLK --->| sawtail (the macro, or the |<--- TRIM[2:0]
         | model in benches)          |
         +----------------------------+
```

The self-test bench (benches/selftest_tb.sv, run by benches/selftest.py) wraps the model at tt
(model/params/tt.params, made by `make model-params`) in a faulty memory of its own: stuck-at-0
and stuck-at-1 cells in row 5, coupling faults between rows 5 and 6 in both directions for
rising and falling transitions, and state coupling faults between bits 3 and 4 of row 5, each bit
the aggressor of the other. Each case must fail with the first failing address, which is the
victim row (5 for the stuck-at cells, the faults inside row 5 and the faults from row 6 into row
5, 6 for faults from row 5 into row 6). A reset test fails on any unknown or floating output, and a
clean memory must pass. The controller runs March C- twice, first with all-zero and all-one words
and then with 5555 and AAAA (hex), because with solid words two bits of one word always hold the
same value and a state coupling fault between them never shows. done rises 323 cycles after start.
The model's SLEEP behaviour has a bench of its own (tests/cases/model_sleep_tb.sv, run by the
tests).
benches/flow.py puts the controller through the stock OpenROAD flow on sky130hd at 200 MHz with
slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty, and times the routed design at both with a
5% derate.

## Results

Every transistor figure below comes from the extracted column (the drawn read column,
capacitance only) in the macro, at the chosen codes; the periphery is simulated from its SPICE
netlists. The model rows compare the real-number model with the transistor read path, and the
logic rows come from Icarus and the stock flow. All come from `signoff run -j 5 signoff/sawtail.toml`
on commit 2311a0d, run in a clone outside CI with other simulations beside it (69.2 minutes wall,
284 CPU-minutes), which ended SIGNOFF PASS with every row met and every planted fault caught. The
drawn column did not change, and its `signoff run` on 28eaae1 ended SIGNOFF PASS. CI runs both again on every commit. The datasheet
(doc/datasheet.md) gives the same table with each row's source, and the timing at every corner.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function_tt, checkerboard (pattern.errors) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| access (pattern.access_ns) | at most 3.5 ns | 1.45 | 2.31 | 1.10 | 1.91 | 1.99 |
| access_stretch (stretch, same figure) | at most 2.5 ns | met | 2.31, met | met | met | met |
| read_margin_0 (mean - 3 sigma, 20 samples) | at least 60 mV | 271 | 275 | 258 | 268 | 148 |
| read_margin_0_duty50 and _duty55, project rows (50 and 55% duty, row 1 after row 0, 20 samples) | at least 60 mV | | 281, 256 | | | |
| read_address_lead and write_address_lead at 50 and 55% duty, project rows (least of 20 samples, ps) | at least 0 | | 910, 663; 893, 643 | | | |
| read_margin_1 (mean - 3 sigma, 20 samples) | at least 60 mV | 175 | 179 | 169 | 170 | 184 |
| sense_offset_sigma, project row (sigma of margin.offset_mv, 20 samples) | at most 8 mV | 5.28 | 4.48 | 6.77 | 5.15 | 5.12 |
| offset mean, 20 samples (mV) | | 22.4 | 18.8 | 26.7 | 28.5 | 11.5 |
| leakage.ratio (current through Ntail, held on over standby), standby_leakage_ratio at ff_hot at least 3, stretch at least 10 | | 29.7 | no figure | 55.9 | 134 | 59.1 |
| supply_power (power.average_mw) | at most 2.5 mW | 2.00 | | | | |
| column_read (column.errors, sawtail_column) | 0 bits | 0 | 0 | 0 | | |
| read_hold_55, project row (pattern55.errors) | 0 bits | | | 0 | | |
| trim_table, project row | 0 mismatches | 0 | 0 | 0 | 0 | 0 |
| trim_edge, project row (model's fastest passing code) | 2 to 6 | 6 | 6 | 6 | 6 | 6 |
| stray_wordline, project row (V) | at most 0.3 | 0.176 | 0.113 | 0.216 | 0.080 | 0.178 |
| column_wiring and column_wiring_margin, project rows (fF) | at least 100 | 191.2 | 191.2 | 191.2 | 191.2 | 191.2 |
| model_access_agreement (model.access_error_pct) | at most 10% | 3.32 | 2.49 | 1.34 | 1.37 | 6.48 |
| sense_enable_step, project row (delay.se_step_min_ps) | at least 10 ps | 61.6 | 120.0 | 34.4 | 68.3 | 94.3 |
| standby_current, project row (model.standby_current_ua, uA) | at most 0.3 at ff_hot | 0.0015 | 0.0004 | 0.0568 | 0.0004 | 0.0411 |
| sleep_pattern, wake_access (ns), rail_sag (%), project rows | 0, at most 3.5, at most 5 | 0, 1.44, 2.80 | 0, 2.31, 2.12 | 0, 1.10, 3.04 | 0, 1.91, 2.16 | 0, 2.00, 2.98 |
| selftest_bench (selftest.failures) | 0 | 0 | | | | |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | at least 0, 0 | 0.357, 0.097, 0 | | | | |

The header costs 0.9% of access at tt and 0.7% at ss_cold: the pattern bench read 1.417 and 2.270 ns
with every header's rail tied to VDD through 1 mOhm, against 1.430 and 2.287 ns with the headers
(`signoff sim` of the pattern bench on a copy of commit 28eaae1, outside CI).

At ss_cold the margin bench repeats its two reads at 50 and 55% duty, reading row 1 after row 0,
where only A0 changes. These reads share the offset of
the bisection, which decides before the first falling edge at any duty. The rows
read_address_lead and write_address_lead hold every sample's predecoded address ahead of REN and
WWLEN, which the address and RE latches ensure by opening once WWLEN and REN have fallen
(doc/failures/address_latch_replica_wait.rst). The margin rows depend on the mismatch draws, which
shift for every later device under the same seed whenever a netlist gains or loses devices, and
with a read-0 sigma of 47 to 81 mV three sigma of 20 samples moves by tens of millivolts between
draws.

The four planted faults of the macro's configuration were caught in that run: the wordline drivers' pull-ups drawn back at
4/0.15 (standby_current), Ntail's enable inverted in the control
(standby_leakage_ratio), the four-unit TRIM2 group of the delay line drawn with three MIM units
(sense_enable_step: codes 3 and 4 then give the same delay), the self-test reporting the address of
the next read (selftest_bench). The broken VVSS rail of the drawn column (column_read) was caught in
the column's run on 28eaae1. Each
margin sample is two reads at the nominal reference (a 1 and a 0) and a bisection of the reference
in the read of the 1 in four steps; at ff_hot, where REF's switch leaks most, a third read of a 1
at code 2 measures how far REF drifts while it floats. Over the 20 samples at ff_hot REF moved by
at most 1.01 mV in 0.20 ns, against the 5 mV allowed. The 15 amplifiers of the other columns,
which only load RBL, VREF, PRE_B and SE, are simulated as one whose currents are scaled by 15
(sawtail/rig.py).

The sense amplifier compares RBL with a sampled copy of VREF, so its kickback is common mode, and
its offset sigma fell from 12.4 to 17.0 mV (first design, clean-clone CI run of 0a1c310) to 4.4 to
5.8 mV (signoff run of e8b7ec4), and reads 4.5 to 6.8 mV with the draws of the present netlists. The margin bench finds each sample's offset by bisection to within 6.25 mV, so the sigma of
20 samples depends on where the gaps fall: the earlier bisection over 0.2 V in five steps gave 4.6
to 7.5 mV on the amplifier with the kit's buf_1 after each latch output (clean-clone CI run of
8726dce), where the present bisection gave 5.3 to 6.3 mV (clean-clone CI run of e067f53). It
also depends on the draws: on the amplifier signed off before this one, three sets of 20 seeds at
ff_hot gave 6.29, 8.64 and 6.82 mV, and a netlist with other devices takes other draws under the
same seed, so two amplifiers were compared over 60 samples (doc/failures/sense_sampled_reference.rst). The offset's mean of 11
to 29 mV includes the sampling step, PRE_B's rise lifting REF through its switch by 13.0 to 19.5 mV
before the read (margin bench's reference_step_mv over all 100 samples), and the margin rows
include the whole offset. Its time from SE to Q at ss_cold is 0.811 ns (model bench, decide_ns plus
output_ns at 200 mV of overdrive), within the 0.9 ns aimed for, against 1.27 ns in the first design
and 0.910 ns with the kit's buf_1 after each latch output. Each latch output now drives two
high-threshold inverters and Q comes from an o21ai, so that a read of 0 reaches Q one inverter
after the latch. Four output paths were drawn or simulated: buf_2 was slower, standard-threshold
inverters and 1.5/0.65 inverters raised the offset sigma at ff_hot above the budget, and the drawn
1.0/0.42 first stage loads the latch about as buf_1 did (doc/failures/sense_sampled_reference.rst).

The stretch rows gate nothing. leakage.ratio is the current through Ntail's source with Ntail held
on over the same current in standby. It is not the current that the read ports draw. In standby
most of the ports' current leaves the floating VVSS into the substrate through its junctions, and
the bitline's own drain junctions leak whatever the footer does. In a DC operating point of the
extracted column with every cell storing 0 and gmin of 1e-15 (run with ngspice outside signoff),
the current drawn from RBL with Ntail on over Ntail off was 14.6 at ff_hot, 8.0 at tt and 1.08 at
fs_hot, where VVSS rises only 5 mV in standby. Counted that way, leakage_ratio_stretch (10) fails
at fs_hot, and it has no figure at ss_cold, where the read-port currents lie below what ngspice
resolves (doc/failures/leakage_ss_cold.rst). The binding row (at least 3 at ff_hot) is met either
way. The leakage bench runs with abstol and gmin of 1e-15, because the defaults drained VVSS and
gave 122 at tt.

The pattern bench takes ngspice's default time step (up to 0.1 ns). At tt with a 20 ps largest
step (`python3 -m sawtail.deck pattern --max-step-ps 20` in a scratch copy of the configuration,
`signoff sim --corner tt`, extracted column, on the macro netlists of the first design's CI run of
0a1c310) it read 1.708 ns of access and 0 errors, against 1.799 ns and 0 errors with the default
step, so the default step read access 91 ps slow. The 20 ps run took 984 CPU-seconds against 441,
2.2 times as long, so CI keeps the default step.

## Drawn column

The read column is drawn by layout/column.py (gdstk): 16 8T cells in mirrored rows of 6.6 by
1.2 um, Ntail and the precharge above the array, and the sense amplifier below it. One VVSS rail
joins the read ports to Ntail, and RBL runs on met2 between two VSS tracks, away from WBL and
WBLB. The amplifier compares RBL with REF, its own copy of VREF, which a copy of the precharge
device samples while PRE_B holds the precharge. REF carries an nMOS capacitor that matches its
extracted capacitance to RBL's, and REF rises in met3 at the mirror position of RBL's line, so the
amplifier's kickback moves both alike. The input pair is an ABBA pair on two mirrored diffusions,
so that its two drains carry equal junctions, and its drain and input tracks are drawn to equal
lengths; since both inputs float while the latch decides, the pair has no dummies. `make layout` writes build/gds/sawtail_column.gds, and layout/plot.py makes
doc/column_layout.png.

![column](doc/column_layout.png)

| Figure | Value |
|---|---|
| Column area (sawtail_column.area_um2, signoff) | 715 um2, 14.06 by 50.88 um |
| Column wiring (column_wiring, project row of the pattern bench, at every corner) | 191.0 fF |
| Macro area, estimate | about 18,000 um2 |

The macro estimate is 16 columns (11,447 um2), two row decoders and 16 write drivers (520
transistors) at about 4 um2 a transistor, the drawn amplifier's density (2,080 um2), the
control's and decoders' kit cells by their LEF size (878 um2), the delay line (about 600 um2:
seven MIM units of 8.95 um and a half unit of 6.0 um, over its 129 transistors) and the 1 pF
VREF capacitor (500 um2), with 20% for routing. It is reported only.

The planted layout fault (tests/faults/vvss_break.patch) cuts the VVSS rail above row 0 and is
caught by column_read. The planted circuit fault with Ntail's enable inverted in sawtail_ctrl
(tests/faults/ntail_enable_inverted.patch) is caught by standby_leakage_ratio.

## Crossings

`make crossings` runs the shortest bench of each block at the crossings of the ranges that the
locked corners leave out, each on the nominal die at the code of the locked corner with the same
process, and writes build/crossings/results.md. A crossing that only moves the supply or the
temperature of a locked corner runs on the project's configuration with `--at`; the two that
change the passives run on a scratch configuration that holds each row at the crossing when it
shares a process with the row's own corners. Each
row's verdict is the one that `signoff sim` printed. The margin bench also runs its 20 mismatch samples
at the two crossings of the passives, where signoff judges the margin rows. The figures below come
from its run on commit e8b7ec4 (extracted column, `--jobs 3`, 33.6 minutes and 94.5 CPU-minutes).
The longer pull-ups, sleep and the address latch enable came after that commit, and `make
crossings` has not been rerun in full since. The script reported that the tree changed during the
runs: signoff/pending was edited, which no bench reads, so every run simulated the same circuits.

| Crossing | pattern (errors, access ns) | leakage.ratio (current through Ntail, held on over standby) | margin0 / margin1 / offset, nominal (mV) | margin rows over 20 samples (mV) | trim (chosen, code 5 passes) | column errors |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0, 2.30 | 70.3 | 426 / 198 / 12.6 | | 5, yes | 0 |
| ff, 1.98 V, -40 C | 0, 0.93 | 55.9 | 297 / 187 / 34.5 | | 5, yes | 0 |
| ff, 1.62 V, 85 C | 0, 1.53 | 43.4 | 196 / 199 / 17.8 | | 5, yes | 0 |
| ss, 1.62 V, -40 C, low R and C | 0, 2.22 | run failed | 339 / 195 / 19.0 | 109 / 180, offset sigma 4.89 | 5, yes | 0 |
| ff, 1.98 V, 85 C, high R and C | 0, 1.13 | 56.0 | 399 / 185 / 31.1 | 245 / 171, offset sigma 6.04 | 5, yes | 0 |

The margin rows over samples give read_margin_0 / read_margin_1 as mean less three sigma. The one failed
run is the leakage bench at ss with low passives, which stops on its settling check as it does at
ss_cold (standby current about 4e-21 A, below what ngspice resolves; see
doc/failures/leakage_ss_cold.rst and signoff/pending). No block stopped working at a crossing, and
every other row was met. ss at 85 C gives the slowest access, 2.30 ns against 2.28 ns at ss_cold,
which meets the 2.5 ns goal too.

On commit 2311a0d the margin bench ran again at ss, 1.62 V, -40 C with low R and C
(`python3 -m sawtail.crossings --bench margin --crossing ss_cold_rc_low --jobs 2`, extracted
column, 35.8 CPU-minutes). The nominal die gave 410 / 198 / 15.6 mV (margin0 / margin1 / offset),
and 406 and 384 mV of read-0 margin at 50 and 55% duty. Over 20 samples every row was met:
read_margin_0 174 mV, read_margin_1 179 mV, offset sigma 4.75 mV, read_margin_0_duty50 172 mV and
read_margin_0_duty55 143 mV, with the read address at least 663 ps ahead of REN and the write
address at least 644 ps ahead of WWLEN at 55% duty. A whole `make crossings` on the same commit
was stopped after its first run to leave the machine to the CI run. That run, the pattern bench at
ss, 1.62 V, 85 C, read every bit right with 2.33 ns of access, 2.30 ns of wake access and a stray
wordline of 0.175 V.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and judges the
benches against the locked limits in signoff/sawtail.limits.toml. Only a run whose last line is
SIGNOFF PASS is signed off. Every figure that is not met yet, and every part of the specification not built yet, is
listed with its reason in signoff/pending, which CI prints. Today these are the stretch leakage
ratio and one item of the signoff command itself (reason starting 'tool:'). The stretch ratio has
no figure at ss_cold, and counted as the current that the read ports draw rather than the current
through Ntail it fails at fs_hot (1.08 against 10).

## Running it

The tools are ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and `signoff`. Python packages
(numpy, pytest, gdstk and matplotlib) go into a local virtual environment.

```
make pattern      # main job: the whole macro writes and reads its pattern at tt
make test         # tests of the measurement, stimulus, trim and crossing code
make layout       # the drawn column, build/gds/sawtail_column.gds
make trim-table   # rebuild trim/codes.csv from the trim bench at every corner
make model-params # rebuild model/params/tt.params, the self-test bench's corner, from the model bench
make plots        # the datasheet's curves from the last signoff run of the macro
make crossings    # the crossings of the ranges, outside CI
```

`make signoff` runs every bench at every corner, and `.ci/run` does what CI does: it installs
what it needs, runs the tests, draws the column and then runs `signoff run` on every
configuration in signoff/ (the macro and the drawn column).

## CI time

CI runs the tests, draws the column and runs `signoff run -j 5` on both configurations. The
clean-clone run of `.ci/run` on commit e067f53 (empty HOME, 8 cores) took 39.4 minutes of wall time
and 152.1 CPU-minutes (8,904 s user and 223 s sys, all of `.ci/run` and its children), inside the
180 CPU-minutes within which a 2-core machine would finish in CI's 120 minutes. That run lost one
margin sample at sf_cold (see Results), whose last bisection run did not take place, so a full run
takes a few CPU-seconds more. Before it, the run of 8726dce took 48.0 minutes and 183.7
CPU-minutes. Three changes brought it under the budget: the margin bench gives its save list again
after each `delete all`, which had made ngspice save every node in every bisection run; its
bisection is centred on the offsets and takes four steps in place of five for the same 6.25 mV;
and the step row and its planted fault run a delay bench of one short deck in place of the whole
model bench at five corners (the faults took 78 s against 273 s). From the file times of that run,
the 100 margin samples take about 59 minutes of their processes' wall time, the six whole-macro
runs (pattern at five corners and pattern55) 9.7 to 11.7 minutes each, and the model, trim,
leakage and power benches and the flow the rest.

The macro's `signoff run -j 5` on commit e8b7ec4, whose figures stand under Results, took 37.6
minutes of wall time and 146 CPU-minutes (8,534 s user and 225 s sys) in the working tree, outside
CI. The clean-clone runs of `.ci/run` on the commits that carry those circuits ended SIGNOFF PASS
for both configurations (empty HOME, 8 cores): bd04388 took 41.0 minutes of wall time and 159.7
CPU-minutes (9,327 s user and 258 s sys), and 7190cd2 took 36.2 minutes and 139.2 CPU-minutes
(8,111 s user and 241 s sys), inside the 180 CPU-minutes. The clean-clone run of `.ci/run` on bff7425, the first
commit with sleep, ended SIGNOFF PASS for both configurations (empty HOME, 8 cores) in 41.5 minutes
of wall time and 163.5 CPU-minutes (9,580 s user and 229 s sys), inside the 180 CPU-minutes.

With sleep, the macro's `signoff run -j 5` on commit 28eaae1
took 41.5 minutes of wall time and 171 CPU-minutes (10,001 s user and 266 s sys) in the working
tree, outside CI, with other simulations beside it. The sleep cycles lengthen each pattern run by a
quarter, and the sleep deck took 107 s at ss_cold without settling, so it is no longer run below
0 C, which saves about 7 CPU-minutes over the model and trim benches.

The clean-clone run of `.ci/run` on commit b895fbc, the first with the address latch enable and
the margin bench's reads at 50 and 55% duty, ended SIGNOFF PASS for both configurations (empty
HOME, 8 cores) in 66.9 minutes of wall time and 274 CPU-minutes (16,165 s user and 287 s sys).
That is over the 180 CPU-minutes within which a 2-core machine would finish in CI's 120 minutes.
Most of the rise comes from the host on which it ran: each of the five whole-macro pattern runs
took 17 to 19 minutes beside the others, where the run of e067f53 took 9.7 to 11.7 minutes for a
pattern a quarter shorter, and the margin samples away from ss_cold took 50 to 72 s each against
35 s on average. The
duty reads add two reads to each of the 20 samples at ss_cold, 34 CPU-seconds a sample on this
host (86 s for a sample with them and 52 s without, `signoff sim` of the margin bench at
ss_cold on the nominal die), so about 11 CPU-minutes in all.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level sawtail |
| benches/ | bench decks, the margin, delay, trim, model, self-test and flow benches, and the SystemVerilog testbenches |
| sawtail/ | deck runner, rig, stimulus, block runs of the model, trim selection and production trim, crossings and waveform measurements |
| model/ | the real-number SystemVerilog model and its typical parameters |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's configuration, constraints and timing script for the stock OpenROAD flow |
| layout/ | the gdstk script of the drawn column |
| trim/ | the committed trim table |
| sizing/ | sizing scripts and the tables they write (sizing/tables/) |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review and notes on design failures |
| tests/ | pytest tests, with their own inputs in tests/cases/ and planted faults in tests/faults/ |
