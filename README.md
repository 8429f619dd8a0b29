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

Every figure below comes from the schematic (transistors with estimated wire loads), from the
signoff run named in the table. Nothing is drawn or extracted yet, so the rows that the
specification holds on the extracted column are judged on the schematic for now.

| Row | Figure | Limit | Corner | Value | Run |
|---|---|---|---|---|---|
| function_tt | pattern.errors | 0 bits | tt | 0 | `signoff sim signoff/sawtail.toml pattern --corner tt` |
| access | pattern.access_ns | at most 3.5 ns | tt | 1.56 ns | same run |
| stray_wordline (project row) | pattern.stray_wordline_v | at most 0.3 V | tt | 0.166 V | same run |
| read_hold_55 (project row) | pattern55.errors | 0 bits | ff_hot | 0 | `signoff sim signoff/sawtail.toml pattern55 --corner ff_hot` |
| read_margin_0 | margin.margin0_mv, mean - 3 sigma of 20 samples | at least 60 mV | tt | 527 mV | `signoff sim signoff/sawtail.toml margin --corner tt` |
| read_margin_1 | margin.margin1_mv, mean - 3 sigma of 20 samples | at least 60 mV | tt | 171 mV | same run |
| standby_leakage_ratio | leakage.ratio | at least 3 | ff_hot | 58.6 | `signoff sim signoff/sawtail.toml leakage --corner ff_hot` |
| supply_power | power.average_mw | at most 2.5 mW | tt | 1.12 mW | `signoff sim signoff/sawtail.toml power --corner tt` |

Until the production trim table exists, every bench runs at sense-enable code 3, set once in
sawtail/trim.py.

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
