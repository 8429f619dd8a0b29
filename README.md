# sawtail

sawtail is a 256-bit register file (16 words of 16 bits) for the descriptor queues of a network
switch chip, on SKY130. It has one write port and one read port, both acting on the rising edge
of one 200 MHz clock, and works from 1.62 to 1.98 V and from -40 to 85 C. The array is built from
8T cells, a 6T write port plus a two-transistor read port. The read ports use fine-grained
read-bitline stacking: the 16 read ports of a column return to a virtual ground through one
shared footer (Ntail), which is on only while that column reads. In standby the virtual ground
floats up, so every read port sees a negative gate-source voltage and leaks far less.

The macro is hand-written SPICE on nfet_01v8, pfet_01v8, the kit's MIM capacitor and
sky130_fd_sc_hd cells, sized by the Python scripts in sizing/ from gm/ID and delay tables made in
ngspice at the corners.

## Block diagram

```
 WE WADDR[3:0] D[15:0]      CLK      RE RADDR[3:0]     TRIM[2:0]
      |          |           |            |                |
 +----v----------v-----------v------------v----+     +-----v------+
 | sawtail_ctrl: input latches (open while CLK |---->| sawtail_   |--> SE
 | low and both replica wordlines low), enables|<----| delay      |
 | from the rising edge, HOLD after all DONE   |     +------------+
 +----+--------------+--------------+----------+
      | WWLEN        | DL, WEN      | REN, PRE_B, NTAIL_EN
 +----v-----+   +----v-----+   +----v-----+
 | sawtail_ |   | sawtail_ |   | sawtail_ |
 | rowdec   |   | wdrv x16 |   | rowdec   |
 +----+-----+   +----+-----+   +----+-----+
      | WWL[15:0]    | WBL, WBLB    | RWL[15:0]
 +----v--------------v--------------v--------------------------+
 | 16 x sawtail_column: 16 sawtail_cell, Ntail on VVSS, RBL    |
 | precharge, sawtail_sense (StrongARM against VREF, SR latch) |--> Q[15:0]
 +-------------------------------------------------------------+
   VREF: from the bench through its source resistance, 1 pF MIM capacitor in the macro
```

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock, 200 MHz, 45 to 55% duty |
| WE, WADDR[3:0], D[15:0] | input | Write enable, row and data, captured at the rising edge |
| RE, RADDR[3:0] | input | Read enable and row, captured at the rising edge |
| Q[15:0] | output | Read data, held until the next read |
| TRIM[2:0] | input | Sense-enable delay code, static; code 0 is the slowest |
| VREF | analog input | Sense reference, VDD - 0.2 V |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read and a write of the same row in one cycle return undefined read data.

## Results

Every figure below comes from the schematic (transistors with estimated wire loads) and was made
by the CI run of `signoff run -j 5 signoff/sawtail.toml` on a clean clone (run on 2026-12-23).
Nothing is drawn or extracted yet, so the rows that the specification holds on the extracted
column are judged on the schematic for now.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| function_tt, checkerboard (pattern.errors) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| access (pattern.access_ns) | at most 3.5 ns | 1.56 | 2.48 | 1.17 | 1.90 | 2.10 |
| read_margin_0 (margin0_mv, mean - 3 sigma, 20 samples) | at least 60 mV | 815 | 1086 | 716 | 982 | 556 |
| read_margin_1 (margin1_mv, mean - 3 sigma, 20 samples) | at least 60 mV | 202 | 196 | 209 | 189 | 185 |
| standby_leakage_ratio (leakage.ratio) | at least 3, ff_hot | | | 58.6 | | |
| supply_power (power.average_mw) | at most 2.5 mW, tt | 1.18 mW | | | | |
| stray_wordline, project row (pattern.stray_wordline_v) | at most 0.3 V | 0.166 | 0.154 | 0.173 | 0.170 | 0.132 |
| read_hold_55, project row (pattern55.errors) | 0 bits, ff_hot | | | 0 | | |

The stretch rows are printed and gate nothing: access_stretch (2.5 ns) is met at every corner,
worst 2.48 ns at ss_cold. leakage_ratio_stretch (10) reads 122 at tt, 58.6 at
ff_hot, 5,029 at sf_cold and 75 at fs_hot. At ss_cold the standby current is about 1e-22 A, below
what the transient resolves, so the leakage bench's settling check rejects the run and the row is
printed as not measured there.

The sense amplifier's offset on the real bitline has a mean of -27 to -3 mV and a sigma of 12 to
15 mV over the 20 samples of each corner (margin bench in the same CI run, schematic), against the
8 mV sigma of the offset budget. The note doc/failures/sense_kickback.rst shows why, and the
budget stays open in signoff/pending. Both margins meet their rows at code 3. At ss_cold the
amplifier decides after CLK falls, 2.5 to 2.7 ns after the rising edge, and one bisection step
of the 100 samples, within a few millivolts of its threshold, had not decided when SE fell
(doc/failures/margin_undecided_step.rst).

Until the production trim table exists, every bench runs at sense-enable code 3, set once in
sawtail/trim.py. The planted fault with Ntail's enable inverted in sawtail_ctrl
(tests/faults/ntail_enable_inverted.patch) is caught by the standby_leakage_ratio row.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and judges the
benches against the locked limits in signoff/sawtail.limits.toml. Only a run whose last line is
SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN: every row that is not met yet,
and every part of the specification not built yet, is listed with its reason in signoff/pending,
which CI prints.

## Running it

The tools are ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and `signoff`. Python
packages (numpy and pytest) go into a local virtual environment.

```
make pattern    # main job: the whole macro writes and reads its pattern at tt
make test       # tests of the measurement and stimulus code
```

`make signoff` runs every bench at every corner, and `.ci/run` does what CI does: it installs
what it needs, runs the tests and then `signoff run` on every configuration in signoff/.
The CI run that made the results took 40 minutes on 8 cores (165 CPU minutes, five signoff jobs
at a time), over the 30 minutes aimed for. The 100 margin samples take about 113 CPU minutes of
it (68 s each), and each of the seven whole-macro runs (pattern at five corners, pattern55 and
power) about 7.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level sawtail |
| benches/ | ngspice decks and the margin bench; `*_stimulus.spice` files are generated by sawtail/stimulus.py |
| sawtail/ | stimulus generator and waveform measurements used by the benches |
| sizing/ | sizing scripts and the tables they write (sizing/tables/) |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review and notes on design failures |
| tests/ | pytest tests, with their own inputs in tests/cases/ and planted faults in tests/faults/ |
