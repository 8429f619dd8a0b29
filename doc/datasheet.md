# sawtail datasheet

sawtail is a 256-bit register file, 16 words of 16 bits, with one write port and one read port on
one 200 MHz clock, for SKY130 (nfet_01v8, pfet_01v8, the MIM capacitor and sky130_fd_sc_hd). It
works from 1.62 to 1.98 V and from -40 to 85 C. Each bit is an 8T cell, a 6T write port plus a
two-transistor read port. The 16 read ports of a column return to a virtual ground through one
shared footer (Ntail) that is on only while the column reads. In standby the virtual ground floats
up and every read port sees a negative gate-source voltage, so the read ports leak tens of times
less than with the footer held on.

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
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Sense-enable code, static. Code 0 is the slowest and code 7 the fastest. The chosen code is 5 at every corner. |
| VREF | analog input | Sense reference, VDD - 0.2 V, through the user's source. The macro holds 1 pF of MIM capacitance on it. |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operation

The input latches are open while CLK is low, so addresses, enables and data must be set up before
the rising edge and held briefly after it. The rising edge starts the cycle's read and write. A
write raises the addressed write wordline until CLK falls and writes the whole 16-bit row. A read
raises the addressed read wordline and turns Ntail on, SE fires at the trimmed time, and the sense
amplifiers drive Q. Once every column has decided, the read ends (wordline, Ntail and SE fall and
the precharge restores RBL), and the falling clock edge ends it at the latest. Q then holds until
the next read.

A read and a write of the same row in one cycle return undefined read data. With RE and WE low
the macro is in standby: every wordline is low, Ntail is off and RBL is held at VDD.

## Timing

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| Setup at the pins (ns) | 0.21 | 0.90 | 0.07 | 0.84 | 0.33 | control block run of the model bench, schematic periphery |
| Hold at the pins (ns) | 0.15 | 0.23 | 0.13 | 0.21 | 0.18 | control block run of the model bench, schematic periphery |
| Clock to Q, whole macro (ns) | 1.44 | 2.28 | 1.09 | 1.84 | 1.97 | pattern bench, extracted column |
| Clock to Q, model (ns) | 1.36 | 2.15 | 1.05 | 1.74 | 1.79 | model bench, model |
| SE to Q at 200 mV of overdrive (ns) | 0.53 | 0.80 | 0.42 | 0.69 | 0.68 | sense decks of the model bench, extracted column |

All figures are at the chosen code (5 at every corner) and come from the `signoff run` named under
Results. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V,
85 C, low R and C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C). Clock to Q is the rising
clock's 50% point to Q's 50% point, worst over every bit and read of the pattern, into a
sky130_fd_sc_hd__inv_2 and 10 fF. Setup and hold are estimates: setup is the larger of the pin to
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
| Smallest SE step between codes (ps) | 62.9 | 121.9 | 39.2 | 68.0 | 94.7 |
| The same step in read-0 bitline fall (mV) | 244 | 308 | 210 | 237 | 213 |
| Model's read-0 margin at codes 7 / 6 / 5 (mV) | -150 / 95 / 342 | -167 / 155 / 465 | -145 / 65 / 284 | -183 / 57 / 303 | -178 / 40 / 255 |

The edge lies between codes 6 and 7 at every corner. Code 7 fires SE before the bitline has fallen
to VREF, so the model fails it, and code 6 passes with 40 to 155 mV on the nominal die, so the trim
chooses code 5 everywhere. Each step is sized to cover 60 mV plus three sigma of the read-0
margin's spread near the edge (about 50 mV, most of it the selected cell's turn-on) and the shift
of the mismatch mean, so code 5 keeps the margin rows at every corner. The transistor read path
still passes code 7, because the latch goes on integrating the falling bitline after the sense
point, so the model chooses conservatively.

## Self-test

The March C- controller sawtail_bist (rtl/sawtail_bist.sv) is the production tester's entry point.
It runs {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over the 16 words with
all-zero and all-one words, one read or one write per cycle, so every write has finished before the
next row is read. It compares each read's Q two edges after the macro took the read, and reports
the address of the first failing read.

| Port | Direction | Function |
|---|---|---|
| clk | input | The macro's clock |
| rst_n | input | Asynchronous reset, active low, released through two flip-flops |
| start | input | Starts one test from idle. It must be high across one rising edge. |
| done | output | High from the end of the test until the next start, 163 cycles after start is sampled |
| pass | output | Valid with done |
| fail_addr[3:0] | output | First failing read address, valid with done and pass low |
| mem_we, mem_waddr, mem_d, mem_re, mem_raddr | output | To the macro's WE, WADDR, D, RE and RADDR |
| mem_q[15:0] | input | From the macro's Q |

The controller's outputs must reach the macro within the macro's setup time and no earlier than
its hold time after the edge. In the flow bench of the run named under Results, synthesis gives 210 cells, 53 of them flip-flops. After the kit's
stock OpenROAD flow the controller holds 355 cells (with taps and buffers) of 3,030 um2 in a core
of 7,687 um2, at 39% utilisation.

## Results

Every row at every corner comes from `signoff run -j 5` of the macro on commit e8b7ec4, run in
the working tree outside CI, which ended SIGNOFF PASS (the README gives its time); CI runs it
again on every commit. The column is drawn and
extracted (capacitance only) in every bench of the macro, which the rows column_wiring and
column_wiring_margin show, and the rest of the macro is simulated from its SPICE netlists. Rows
marked model come from the real-number model with parameters from the same corner's block runs.
The four planted faults were caught.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| function_tt, checkerboard (bit errors) | 0 | 0 | 0 | 0 | 0 | 0 | extracted column |
| access (ns) | at most 3.5 | 1.44 | 2.28 | 1.09 | 1.84 | 1.97 | extracted column |
| access_stretch (ns, goal) | at most 2.5 | 1.44 | 2.28 | 1.09 | 1.84 | 1.97 | extracted column |
| read_margin_0 (mV, mean - 3 sigma of 20 samples) | at least 60 | 186 | 251 | 118 | 131 | 89 | extracted column |
| read_margin_1 (mV, mean - 3 sigma of 20 samples) | at least 60 | 177 | 180 | 173 | 175 | 185 | extracted column |
| sense_offset_sigma (mV, 20 samples) | at most 8 | 4.39 | 4.77 | 5.81 | 5.21 | 5.17 | extracted column |
| standby_leakage_ratio | at least 3 | | | 56.0 | | | extracted column |
| leakage_ratio_stretch (goal) | at least 10 | 29.7 | no figure | 56.0 | 134 | 59.1 | extracted column |
| supply_power (mW) | at most 2.5 | 1.80 | | | | | extracted column |
| model_access_agreement (%) | at most 10 | 3.27 | 3.24 | 1.90 | 2.53 | 7.16 | model against extracted column |
| selftest_bench (failures) | 0 | 0 | | | | | model (17 cases) |
| flow_setup_slack (ns) | at least 0 | 0.281 | | | | | stock flow, slow and fast Liberty |
| flow_hold_slack (ns) | at least 0 | 0.110 | | | | | stock flow, slow and fast Liberty |
| flow_violations | 0 | 0 | | | | | stock flow |
| column_read (bit errors, column alone) | 0 | 0 | 0 | 0 | | | extracted column |
| sense_enable_step (ps) | at least 10 | 62.9 | 121.9 | 39.2 | 68.0 | 94.7 | delay line, schematic |
| trim_edge (model's fastest passing code) | 2 to 6 | 6 | 6 | 6 | 6 | 6 | model |
| trim_table (mismatches) | 0 | 0 | 0 | 0 | 0 | 0 | model |
| stray_wordline (V) | at most 0.3 | 0.111 | 0.071 | 0.149 | 0.064 | 0.116 | extracted column |
| read_hold_55 (bit errors) | 0 | | | 0 | | | extracted column |
| column_wiring (fF) | at least 100 | 191.0 | 191.0 | 191.0 | 191.0 | 191.0 | extracted column |

The flow's slacks are the worst of both Liberty corners: setup 0.281 ns at slow and 1.272 ns at
fast, hold 0.206 ns at slow and 0.110 ns at fast. leakage_ratio_stretch has no figure at
ss_cold, where the read-port currents lie below what ngspice resolves. The model bench's figures at
each corner, with the model's access at the chosen code against the transistor read path's:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Model access at code 5 (ns) | 1.363 | 2.148 | 1.049 | 1.738 | 1.785 |
| Transistor read path at code 5 (ns) | 1.409 | 2.220 | 1.069 | 1.783 | 1.923 |
| Sense amplifier offset, nominal die (mV) | 16.7 | 11.4 | 28.3 | 16.6 | 8.3 |
| End of a read after CLK falls (ns) | 0.68 | 1.05 | 0.56 | 0.95 | 0.79 |
| Standby supply current of the macro (nA) | 32.1 | 0.33 | 10,300 | 0.28 | 2,900 |

The transistor read path is one column with its control, delay line, decoders and the loads of
the other 15 columns, so its access is 0.02 to 0.06 ns shorter than the whole macro's pattern.
The nominal offset includes the sampling step of the reference (13 to 20 mV). The standby current
at ff_hot rose from 7,970 nA in the first design to 10,300 nA: the standby deck's supply of each
block gives 3,681 nA to each row decoder against about 2,500 nA before, the rise being the replica
row's 32 um minimum-length pull-up in each decoder, which sits off in standby. The delay line takes
1,657 nA, the 16 columns 958 nA, the 16 write drivers 306 nA and the control 12 nA.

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
after it, so on a read of 0 the model gives up 130 to 243 ps of wordline lateness before the
transistors do (zero_edge_margin_ps: 160 at tt, 242 at ss_cold, 130 at ff_hot, 193 at sf_cold and
243 at fs_hot, model bench of the run named under Results, against the extracted column). This is
why the model fails code 7 at every corner while the transistor read path still passes it, and
the trim, which runs on the model, chooses one code slower than the transistors would.
