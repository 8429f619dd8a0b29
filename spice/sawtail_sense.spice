* sawtail read sense amplifier, StrongARM latch with SR hold
.subckt sawtail_sense IN VREF SE Q DONE VDD VSS

* tail
* The min-size tail keeps the input pair at low overdrive while the latch is being set, so latch
* mismatch reaches the input at about half weight. The boost device joins two buffers later to
* speed up regeneration.
XMtail tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay SE VSS VSS VDD VDD se_delay sky130_fd_sc_hd__buf_1
xlate se_delay VSS VSS VDD VDD se_late sky130_fd_sc_hd__buf_1
XMboost tail se_late VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SE to Q at ss_cold 0.88 to 0.77 ns

* input pair
XMina da IN tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.2 um2, offset sigma under 8 mV with the latch pair
XMinb db VREF tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.2 um2, offset sigma under 8 mV with the latch pair

* kickback dummies
* When the tail falls, the input channel draws charge from the floating bitline but hardly moves
* the decoupled VREF, which alone is an offset of 130 mV. The dummies give that charge back because
* their channels vanish as SE rises. Both inputs carry one to keep the pair symmetric.
XMka SE IN SE VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ zero offset at tt, -14 to +22 mV over corners
XMkb SE VREF SE VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.4 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ zero offset at tt, -14 to +22 mV over corners

* regenerative latch
XMna outa outb da VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2, second to the input pair in offset
XMnb outb outa db VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2, second to the input pair in offset
XMpa outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ engage late, under 1 mV of offset
XMpb outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ engage late, under 1 mV of offset

* reset while SE is low, min size, settled 0.9 ns after SE falls at ss_cold
* The tail is reset too. Left floating, it charged through the input pair for as long as the column
* was idle, from 0 V after a read to 1.4 V at rest (tt), and the decision threshold moved by 15 mV
* between a read 2 ns after the tail was discharged and one at rest (margin bench deck run by hand,
* tt, sample 1, schematic; doc/failures/sense_kickback.rst).
* Held at VDD, it starts every read from the same state.
XMrt tail SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, as the other reset devices
XMra outa SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb outb SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrda da SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdb db SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* The latch outputs drive equal buffers, not the NAND latch itself. A NAND input loads its
* driver differently depending on the held state, which gave 27 mV of hysteresis.
xseta outa VSS VSS VDD VDD seta_b sky130_fd_sc_hd__buf_1
xsetb outb VSS VSS VDD VDD setb_b sky130_fd_sc_hd__buf_1

* result hold, outa falls when IN is above VREF
xhold seta_b holdb VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1
xholdb setb_b hold VSS VSS VDD VDD holdb sky130_fd_sc_hd__nand2_1
xq holdb VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_4

* decision flag
xready seta_b setb_b VSS VSS VDD VDD ready sky130_fd_sc_hd__nand2_1
xdone ready VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends
