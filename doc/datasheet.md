# sawtail datasheet

sawtail is a 256-bit register file, 16 words of 16 bits, with one write port and one read port on
one 200 MHz clock, for SKY130 (nfet_01v8, pfet_01v8, the MIM capacitor and sky130_fd_sc_hd). It
works from 1.62 to 1.98 V and from -40 to 85 C. Each bit is an 8T cell, a 6T write port plus a
two-transistor read port. The 16 read ports of a column return to a virtual ground through one
shared footer (Ntail) that is on only while the column reads. In standby the virtual ground floats
up and the current through Ntail falls. The read ports' own current falls much less at the
slow-nMOS corners, where the virtual ground barely rises.

A read is single-ended. The addressed cell pulls its precharged read bitline (RBL) down if it
stores 0, and a StrongARM sense amplifier compares RBL with a local copy of VREF once a trimmed
delay line raises sense enable (SE). Each amplifier samples VREF onto its own reference node while
the precharge holds RBL, and both inputs float during the read on about the same capacitance, so
the amplifier's kickback moves them alike. The delay line starts when the read decoder's replica
wordline rises. 32 copies of the read stack discharge a ramp whose capacitance the 3-bit code on
the TRIM pins switches in binary-weighted MIM units, so SE follows the read current over the
corners and every step moves SE by about the same bitline voltage. The code is chosen once for
each corner by the production trim described below.

The amplifier decides on the bitline where SE rises through 10% of the supply, before the input
pair conducts. We call this the sense point. The model and the margin bench both take the bitline
there, so a read-0 margin means the same in both.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, 200 MHz, 45 to 55% duty cycle |
| WE, WADDR[3:0], D[15:0] | input | Write enable, row and data, captured at the rising edge |
| RE, RADDR[3:0] | input | Read enable and row, captured at the rising edge |
| SLEEP | input | Sleep, active high, captured at the rising edge like RE and WE. While it is high, reads and writes are ignored, Q holds and the array keeps its data. |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Sense-enable code, static. Code 0 is the slowest and code 7 the fastest. The chosen code is 5 at every corner. |
| VREF | analog input | Sense reference, VDD - 0.2 V, through the user's source. The macro holds 1 pF of MIM capacitance on it. |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operation

The input latches are open while CLK is low, so addresses, enables and data must be set up before
the rising edge and held briefly after it. Inside the low phase the address and RE latches open as
soon as the previous cycle's wordline enables have fallen, and the data, WE and SLEEP latches once
both replica wordlines have fallen, so a change early in the low phase never reaches the row still
selected. The rising edge starts the cycle's read and write. A
write raises the addressed write wordline until CLK falls and writes the whole 16-bit row. A read
raises the addressed read wordline and turns Ntail on, SE fires at the trimmed time, and the sense
amplifiers drive Q. Once every column has decided, the read ends (wordline, Ntail and SE fall and
the precharge restores RBL), and the falling clock edge ends it at the latest. Q then holds until
the next read.

A read and a write of the same row in one cycle return undefined read data. With RE and WE low
the macro is in standby: every wordline is low, Ntail is off and RBL is held at VDD.

Every pMOS that sits off in standby is drawn at L = 0.25 um, where the kit's pfet_01v8 leaks
thousands of times less than at its minimum length, so the standby current is small with or
without sleep. The write drivers float the supply of their clear and set gates' pull-ups in every
cycle without a write: the two gates share one pMOS switch that only WEN turns on.

## Sleep

SLEEP passes through an input latch like RE and WE, so it takes effect at a rising edge. A cycle
that samples SLEEP high is asleep: the latched RE and WE are forced low, so no wordline or SE rises
and Q keeps the last read, and the headers of the wordline drivers (one 100/0.25 pMOS in each row
decoder) and of the delay line's SE driver and trip inverter (700/0.25) turn off. The row gates and
predecoders stay on VDD, so every driver's nMOS holds its wordline at 0 V while its rail floats.
The array's supply is never gated, so the cells keep their data.

When SLEEP falls, the headers turn on in the low phase before the next edge. That cycle is the
wake-up cycle and must not read or write. The first access may come one full cycle after SLEEP
falls, that is at the second edge that samples SLEEP low. The model gives X on Q for a read in the
wake-up cycle and makes the row of a write in it unknown.

| Cycle | SLEEP at the edge | RE, WE |
|---|---|---|
| asleep | high | ignored |
| wake-up | low, after a cycle asleep | must be low |
| first access | low | as usual |

## Timing

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| Setup at the pins (ns) | 0.25 | 0.64 | 0.17 | 0.64 | 0.18 | control block run of the model bench, schematic periphery |
| Hold at the pins (ns) | 0.16 | 0.24 | 0.13 | 0.21 | 0.19 | control block run of the model bench, schematic periphery |
| Clock to Q, whole macro (ns) | 1.45 | 2.31 | 1.10 | 1.91 | 1.99 | pattern bench, extracted column |
| Clock to Q, model (ns) | 1.40 | 2.20 | 1.07 | 1.84 | 1.83 | model bench, model |
| SE to Q at 200 mV of overdrive (ns) | 0.53 | 0.81 | 0.43 | 0.71 | 0.69 | sense decks of the model bench, extracted column |

All figures are at the chosen code (5 at every corner) and come from the `signoff run` named under
Results. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V,
85 C, low R and C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C). Clock to Q is the rising
clock's 50% point to Q's 50% point, worst over every bit and read of the pattern, into a
sky130_fd_sc_hd__inv_2 and 10 fF. It is measured with inputs that change early in the previous
cycle, 0.3 ns after its rising edge. Inputs that arrive at the setup time start REN and SE later
and lengthen clock to Q. Setup and hold are estimates: setup is the larger of the pin to
latch output less CLK to latch enable and the pin to predecode less CLK to REN, and hold is CLK to
latch enable less the pin to latch input, all between 50% points. The latch's own setup and hold
(tens of picoseconds in the kit's Liberty) are not included. The 3.5 ns access limit and the
2.5 ns goal hold at every corner. SE to Q is the amplifier's decision time plus its output delay
(decide_ns plus output_ns).

## Trim

The code is chosen once for each corner on the nominal die, and the same procedure serves a tester
with the self-test below. At each corner:

1. The trim bench (benches/trim.py) simulates the read path's blocks at the corner: the control
   and read decoder, the delay line at every code, the extracted column's bitline and the sense
   amplifier's offset and decision time. It fits the model's parameters from them.
2. For each code from 0 (slowest) to 7 (fastest) it runs the March C- self-test on the model
   (sawtail/production.py with benches/march_tb.sv). A read of the model passes only when the
   bitline at SE lies beyond VREF by the offset and the latch decides before the read ends.
3. The fastest passing code f is found, and the chosen code is f - 1, one step slower.
4. The trim fails when no code passes, when f is 0, or when f - 1 did not pass.
5. `make trim-table` writes the chosen codes into trim/codes.csv, which every other bench reads.
   In CI the project row trim_table holds the committed code equal to the trim bench's choice, and
   the pattern bench confirms each chosen code on transistors (row checkerboard).

The codes and steps below come from the trim and model benches of the run named under Results
(model, and the transistor read path on the extracted column; the SE steps from the delay line's
schematic).

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Fastest passing code (model / transistors) | 6 / 7 | 6 / 7 | 6 / 7 | 6 / 7 | 6 / 7 |
| Chosen code | 5 | 5 | 5 | 5 | 5 |
| Smallest SE step between codes (ps) | 61.6 | 120.0 | 34.4 | 68.3 | 94.3 |
| The same step in read-0 bitline fall (mV) | 246 | 305 | 193 | 251 | 213 |
| Model's read-0 margin at codes 7 / 6 / 5 (mV) | -57 / 189 / 450 | -119 / 187 / 501 | -23 / 178 / 394 | -109 / 161 / 436 | -108 / 112 / 332 |

The edge lies between codes 6 and 7 at every corner. Code 7 fires SE before the bitline has fallen
to VREF, so the model fails it, and code 6 passes with 112 to 189 mV on the nominal die, so the trim
chooses code 5 everywhere. Each step is sized to cover 60 mV plus three sigma of the read-0
margin's spread near the edge (about 50 mV, most of it the selected cell's turn-on) and the shift
of the mismatch mean, so code 5 keeps the margin rows at every corner. The transistor read path
still passes code 7, because the latch goes on integrating the falling bitline after the sense
point, so the model chooses conservatively.

The trim bench and the model fit their timing at 45% duty. The address latches open once the
previous cycle's wordline enables have fallen, so at 55% duty and ss_cold the read address still
settles at least 663 ps ahead of REN over 20 samples and row 1's wordline rises 148 to 176 ps after
the replica, which is the decoder's own delay. The read-0 margin at the chosen code is then 281 mV
at 50% duty and 256 mV at 55% (mean less three sigma of 20 samples, margin bench, extracted column),
so the guard band of one code holds over the duty range.

## Self-test

The March C- controller sawtail_bist (rtl/sawtail_bist.sv) is the production tester's entry point.
It runs {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over the 16 words
twice, first with all-zero and all-one words and then with 5555 and AAAA (hex), one read or one
write per cycle, so every write has finished before the next row is read. The second pass finds
state coupling faults between two bits of one word, which solid words never expose. It compares each read's Q two edges after the macro took the read, and reports
the address of the first failing read.

| Port | Direction | Function |
|---|---|---|
| clk | input | The macro's clock |
| rst_n | input | Asynchronous reset, active low, released through two flip-flops |
| start | input | Starts one test from idle. It must be high across one rising edge. |
| done | output | High from the end of the test until the next start, 323 cycles after start is sampled |
| pass | output | Valid with done |
| fail_addr[3:0] | output | First failing read address, valid with done and pass low |
| mem_we, mem_waddr, mem_d, mem_re, mem_raddr | output | To the macro's WE, WADDR, D, RE and RADDR |
| mem_q[15:0] | input | From the macro's Q |

The controller's outputs must reach the macro within the macro's setup time and no earlier than
its hold time after the edge. In the flow bench of the run named under Results, synthesis gives 210 cells, 53 of them flip-flops. After the kit's
stock OpenROAD flow the controller holds 355 cells (with taps and buffers) of 3,030 um2 in a core
of 7,687 um2, at 39% utilisation.

## Results

Every row at every corner comes from `signoff run -j 5` of the macro on commit 2311a0d, run in a
clone outside CI, which ended SIGNOFF PASS (the README gives its time); CI runs it again on every
commit. The column is drawn and
extracted (capacitance only) in every bench of the macro, which the rows column_wiring and
column_wiring_margin show, and the rest of the macro is simulated from its SPICE netlists. Rows
marked model come from the real-number model with parameters from the same corner's block runs.
The four planted faults of the macro's configuration were caught, and the VVSS break was caught
in the column's run on 28eaae1 (the column has not changed since).

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| function_tt, checkerboard (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| access (ns) | at most 3.5 | 1.45 | 2.31 | 1.10 | 1.91 | 1.99 | extracted column |
| access_stretch (ns, goal) | at most 2.5 | 1.45 | 2.31 | 1.10 | 1.91 | 1.99 | extracted column |
| read_margin_0 (mV, mean - 3 sigma of 20 samples) | at least 60 | 271 | 275 | 258 | 268 | 148 | extracted column |
| read_margin_0 at 50 / 55% duty, row 1 after row 0 (mV, 20 samples) | at least 60 | | 281 / 256 | | | | extracted column |
| read / write address ahead of REN / WWLEN at 55% duty (ps, least of 20 samples) | at least 0 | | 663 / 643 | | | | schematic periphery, extracted column |
| read_margin_1 (mV, mean - 3 sigma of 20 samples) | at least 60 | 175 | 179 | 169 | 170 | 184 | extracted column |
| sense_offset_sigma (mV, 20 samples) | at most 8 | 5.28 | 4.48 | 6.77 | 5.15 | 5.12 | extracted column |
| standby_leakage_ratio, leakage.ratio (current through Ntail, held on over standby) | at least 3 | | | 55.9 | | | extracted column |
| supply_power (mW) | at most 2.5 | 2.00 | | | | | extracted column |
| model_access_agreement (%) | at most 10 | 3.32 | 2.49 | 1.34 | 1.37 | 6.48 | model against extracted column |
| selftest_bench (failures) | 0 | 0 | | | | | model (25 cases) |
| flow_setup_slack (ns) | at least 0 | 0.357 | | | | | stock flow, slow and fast Liberty |
| flow_hold_slack (ns) | at least 0 | 0.097 | | | | | stock flow, slow and fast Liberty |
| flow_violations | 0 | 0 | | | | | stock flow |
| column_read (bit errors, column alone) | 0 | 0 | 0 | 0 | | | extracted column |
| sense_enable_step (ps) | at least 10 | 61.6 | 120.0 | 34.4 | 68.3 | 94.3 | delay line, schematic |
| trim_edge (model's fastest passing code) | 2 to 6 | 6 | 6 | 6 | 6 | 6 | model |
| trim_table (mismatches) | 0 | 0 | 0 | 0 | 0 | 0 | model |
| stray_wordline (V) | at most 0.3 | 0.176 | 0.113 | 0.216 | 0.080 | 0.178 | extracted column |
| read_hold_55 (bit errors) | 0 | | | 0 | | | extracted column |
| column_wiring (fF) | at least 100 | 191.2 | 191.2 | 191.2 | 191.2 | 191.2 | extracted column |
| standby_current (uA, clock stopped) | at most 0.3 at ff_hot | 0.0015 | 0.0004 | 0.0568 | 0.0004 | 0.0411 | model bench's standby deck, extracted column |
| sleep_pattern (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| wake_access (ns) | at most 3.5 | 1.44 | 2.31 | 1.10 | 1.91 | 2.00 | extracted column |
| rail_sag (% of VDD) | at most 5 | 2.80 | 2.12 | 3.04 | 2.16 | 2.98 | extracted column |

The flow's slacks are the worst of both Liberty corners (setup at slow, hold at fast).
leakage.ratio is the current through Ntail, which is not all of the read ports' current. Counted
as the current that the ports draw from RBL, the ratio is 14.6 at ff_hot and 1.08 at fs_hot (DC
operating point of the extracted column, every cell storing 0, run with ngspice outside signoff),
so leakage_ratio_stretch fails at fs_hot that way, and it has no figure at ss_cold, where the
read-port currents lie below what ngspice resolves. The binding row is met either way. The model bench's figures at
each corner, with the model's access at the chosen code against the transistor read path's:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Model access at code 5 (ns) | 1.396 | 2.195 | 1.071 | 1.837 | 1.825 |
| Transistor read path at code 5 (ns) | 1.444 | 2.251 | 1.086 | 1.863 | 1.951 |
| Sense amplifier offset, nominal die (mV) | 17.6 | 12.5 | 25.0 | 17.1 | 4.5 |
| End of a read after CLK falls (ns) | 0.75 | 1.14 | 0.61 | 1.02 | 0.87 |
| Standby supply current of the macro (nA) | 1.55 | 0.41 | 56.8 | 0.39 | 41.1 |
| leakage.ratio (current through Ntail, held on over standby) | 29.7 | no figure | 55.9 | 134 | 59.1 |

The transistor read path is one column with its control, delay line, decoders and the loads of
the other 15 columns, so its access is a little shorter than the whole macro's pattern. The
nominal offset includes the sampling step of the reference.

## Standby and sleep results

With the clock stopped the macro draws 56.8 nA at ff_hot awake (standby_current, at most 300 nA),
1.55 nA at tt and 0.4 nA at the cold corners, against 10,300 nA at ff_hot (signoff run of e8b7ec4) before every pMOS that
sits off in standby was drawn at L = 0.25 um. Most of what is left is in the columns (sense
amplifiers and cells) and the control's kit cells, so sleep cuts little. The figures are each
block's supply current in nanoamperes, all its copies included, from the model bench's standby deck
in the run named under Results. The sleep deck's currents do not settle at -40 C, where the rails
asleep float on femtoamperes, so asleep is given at tt, ff_hot and fs_hot.

| Block (copies) | tt awake | tt asleep | ss_cold awake | ff_hot awake | ff_hot asleep | sf_cold awake | fs_hot awake | fs_hot asleep |
|---|---|---|---|---|---|---|---|---|
| control (1) | 0.355 | 0.355 | 0.088 | 13.83 | 13.64 | 0.098 | 6.31 | 6.30 |
| delay line (1) | 0.0026 | 0.0026 | 0.0003 | 0.572 | 0.567 | 0.0003 | 0.110 | 0.102 |
| write decoder (1) | 0.034 | 0.034 | 0.0059 | 1.892 | 1.873 | 0.0078 | 0.619 | 0.588 |
| read decoder (1) | 0.034 | 0.034 | 0.0059 | 1.892 | 1.873 | 0.0078 | 0.619 | 0.588 |
| write drivers (16) | 0.045 | 0.045 | 0.0059 | 5.16 | 5.16 | 0.0076 | 0.250 | 0.250 |
| columns (16) | 1.078 | 1.078 | 0.301 | 33.49 | 33.49 | 0.271 | 33.21 | 33.21 |
| macro | 1.55 | 1.55 | 0.41 | 56.8 | 56.6 | 0.39 | 41.1 | 41.0 |

The stacking paper reports cuts of 96.8% for wordline-driver power gating, 78.7% for the floating
write driver and 75% for the macro. Here sleep cuts the decoders' current by 0.08, 0.98 and 5.04%
(tt, ff_hot, fs_hot), the write drivers' by 0%, since their pull-ups' supply floats in every idle
cycle awake too, and the macro's by 0.4% at most. The header costs little in access: the pattern
bench read 1.417 ns at tt and 2.270 ns at ss_cold with every rail tied to VDD in place of its
header, against 1.430 and 2.287 ns with the headers, 0.9% and 0.7% more (`signoff sim` of the pattern
bench on a copy of commit 28eaae1 whose headers were replaced by 1 mOhm ties, outside CI).

## Area

| Figure | Value | Source |
|---|---|---|
| Read column, drawn | 715 um2 (14.06 by 50.88 um) | sawtail_column.area_um2, signoff |
| Macro, estimate | about 18,000 um2 | 16 columns and the periphery's device and cell areas (README) |
| Self-test controller | 8,246 um2 die, 3,030 um2 of cells | stock OpenROAD flow (flow bench) |

The macro is not drawn, so its area is an estimate and is reported only.

## Curves

The curves are made by doc/plots.py (`make plots`) from signoff's spec/values.csv, here that of
the run named under Results. The model misreads code 7 at every corner, since SE fires before the
bitline has fallen to VREF, so the access curve ends at code 6, and the standby currents at -40 C
lie below what the standby deck resolves, apart from sf_cold with Ntail held on.

![access against code](access_by_code.png)

![read-0 margin against code](margin_by_code.png)

![standby current against temperature](standby_by_temperature.png)

## Model

The model (model/sawtail.sv) has the macro's pins, with VREF as a real input, and reads its
corner's parameters from the file named by +sawtail_params. It holds the SE time of every code, the
read-0 bitline slope and lag, the read-1 level, the sense amplifier's offset, decision time and
regeneration constant, the output delay, setup, hold, the end of a read after the falling clock
edge and the standby currents. A read returns the stored bit only when the bitline at SE is beyond
VREF by the offset and the latch decides before the read ends, and gives X otherwise. A setup or
hold violation, or a read and write of one row, also gives X.

The model takes the bitline at the sense point, where SE rises through 10% of the supply, and
the margin bench takes it at the same point. The transistors go on integrating the falling bitline
after it, so on a read of 0 the model gives up 128 to 246 ps of wordline lateness before the
transistors do (zero_edge_margin_ps: 172 at tt, 246 at ss_cold, 128 at ff_hot, 215 at sf_cold and
236 at fs_hot, model bench of the run named under Results, against the extracted column). This is
why the model fails code 7 at every corner while the transistor read path still passes it, and
the trim, which runs on the model, chooses one code slower than the transistors would.
