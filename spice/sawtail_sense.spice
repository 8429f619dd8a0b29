* sawtail read sense amplifier, StrongARM latch on a sampled reference, with SR hold
.subckt sawtail_sense IN VREF PRE_B SE Q DONE VDD VSS

* sampled reference
* REF follows VREF while PRE_B holds the bitline's precharge and floats once a read starts. The
* switch copies the precharge device and REF carries about the bitline's capacitance, so the
* switch's injection and the kickback of the input pair move REF and RBL alike.
XMsw ref PRE_B VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge device
XMcap VSS ref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.9 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ RBL less the input side, inverted at VREF

* tail
* The tail joins in two steps, the second one buffer later, so that the input pair still leads
* while the latch is being set.
XMtail tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay SE VSS VSS VDD VDD se_delay sky130_fd_sc_hd__buf_1
XMboost tail se_delay VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as tall as the pair

* input pair
* Both inputs float while the latch decides, so the pair's kickback is common mode and needs no
* dummies.
XMina da IN tail VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2.4 um2 for mismatch
XMinb db ref tail VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 2.4 um2 for mismatch

* regenerative latch
XMna outa outb da VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, next to the pair in mismatch
XMnb outb outa db VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2, next to the pair in mismatch
XMpa outa outb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ engage late
XMpb outb outa VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ engage late

* reset while SE is low
* The tail is reset too. Left floating, it charged through the input pair for as long as the column
* was idle, and the decision threshold moved by 15 mV between a read 2 ns after the previous one
* and a read at rest (margin bench run with ngspice outside signoff, tt, sample 1, schematic).
XMrt tail SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMra outa SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb outb SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrda da SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrdb db SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* Each latch output drives two inverters, equal on both sides, not the NAND latch itself: a NAND
* input loads its driver differently depending on the held state, which gave 27 mV of hysteresis.
* Their pMOS are high threshold, so that they hardly leak while the amplifier rests. The first,
* 1.0/0.42, loads outa about as the kit's buf_1 did (1.42 against 1.31 um of gate) and trips
* earlier on a falling outa. The second inverter's nMOS pulls seta_b down on a read of 1; its 1.5 um
* pMOS only restores seta_b after the read and came from the sizing runs. Against buf_1 and a
* nand2_2 for Q, SE to Q went from 667 to 644 ps for a read of 1 and from 686 to 646 ps for a read
* of 0 (this amplifier alone, 50 mV of input, Q on 20 fF, ss_cold, run with ngspice outside
* signoff). A 1.5/0.65 first stage was faster (622 and 603 ps) but raised the offset sigma at ff_hot
* from 7.31 to 8.19 mV (margin bench, 60 samples, extracted column), and this one gave 5.93 mV there.
XMpa1 seta outa VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls seta up on a falling outa; outa's load as with buf_1
XMna1 seta outa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, which raises the switching point
XMpa2 seta_b seta VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores seta_b after a read; not in the decision path
XMna2 seta_b seta VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls seta_b down
XMpb1 setb outb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as on the outa side
XMnb1 setb outb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on the outa side
XMpb2 setb_b setb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as on the outa side
XMnb2 setb_b setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as on the outa side

* result hold, outa falls when IN is above REF
xhold seta_b holdb VSS VSS VDD VDD hold sky130_fd_sc_hd__nand2_1
xholdb setb_b hold VSS VSS VDD VDD holdb sky130_fd_sc_hd__nand2_2

* Q, an o21ai of (setb or holdb) and seta_b
* A read of 0 pulls Q down from setb, one inverter after outb, without waiting for the hold latch.
* A read of 1 pulls it up from seta_b. At rest setb is low and seta_b high, so Q repeats hold.
XMqp1 Q seta_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two fingers drive Q's load on a read of 1
XMqp2 Q seta_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two fingers drive Q's load on a read of 1
XMqph qp holdb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds a 1 only; the island's width
XMqps Q setb qp VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds a 1 only; the island's width
XMqn1 Q seta_b qn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with setb's device on a read of 0
XMqn2 Q seta_b qn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ in series with setb's device on a read of 0
XMqns qn setb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls Q down on a read of 0
XMqnh qn holdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the island's width

* decision flag
xready seta_b setb_b VSS VSS VDD VDD ready sky130_fd_sc_hd__nand2_1
xdone ready VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

.ends
