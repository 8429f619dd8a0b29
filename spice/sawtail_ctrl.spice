* Clock, input latches and read/write enables of the register file
.subckt sawtail_ctrl CLK WE RE SLEEP WADDR0 WADDR1 WADDR2 WADDR3 RADDR0 RADDR1 RADDR2 RADDR3 D0 D1 D2 D3
+ D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8
+ DONE9 DONE10 DONE11 DONE12 DONE13 DONE14 DONE15 WWLR RWLR WEN WWLEN REN PRE_B NTAIL_EN ASLEEP
+ WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14
+ DL15 VDD VSS

* clock
xclock CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4 $ fans out to four gates and the hold reset
cclocki CLKI VSS 5f $ estimated wire load

* data latch enable
* The write, data and sleep latches stay closed until both replica wordlines have fallen, so pins that change
* early in the low phase cannot reach a write bitline of the row still selected.
xgate CLKI WWLR RWLR VSS VSS VDD VDD GATE sky130_fd_sc_hd__nor3_4 $ replicas fall last, so they take the inner pMOS
xgatebuffer GATE VSS VSS VDD VDD GATE_N sky130_fd_sc_hd__inv_8 $ 18 latch enables across the array
cgate GATE_N VSS 25f $ estimated wire load

* address latch enable
* The address and read-enable latches open once WWLEN and REN have fallen, since with its enable low every
* row gate holds its wordline low whatever its address. They need not wait for the replicas, which fall
* 1.25 ns after CLK at ss_cold, and the predecoded addresses settle 0.72 ns ahead of REN and WWLEN at 55%
* duty there (margin bench, nominal die).
xaddressgate CLKI WWLEN REN VSS VSS VDD VDD ADDRESS_GATE sky130_fd_sc_hd__nor3_2 $ REN falls last, so it takes the inner pMOS; a nor3_1 opens 0.2 ns later
xaddressbuffer ADDRESS_GATE VSS VSS VDD VDD ADDRESS_GATE_N sky130_fd_sc_hd__inv_4 $ 9 latch enables, closing with GATE_N (sizing/ctrl.py)
caddressgate ADDRESS_GATE_N VSS 15f $ estimated wire load

* input hold delays
* The latches close 0.43 ns after the CLK pin rises at ss_cold, so each input is delayed by about
* 0.33 ns there to keep the hold time short against user flip-flops that launch on the same edge.
xholdwe WE VSS VSS VDD VDD WE_D sky130_fd_sc_hd__dlygate4sd1_1
xholdre RE VSS VSS VDD VDD RE_D sky130_fd_sc_hd__dlygate4sd1_1
xholdsleep SLEEP VSS VSS VDD VDD SLEEP_D sky130_fd_sc_hd__dlygate4sd1_1
xholdwa0 WADDR0 VSS VSS VDD VDD WADDR0_D sky130_fd_sc_hd__dlygate4sd1_1
xholdwa1 WADDR1 VSS VSS VDD VDD WADDR1_D sky130_fd_sc_hd__dlygate4sd1_1
xholdwa2 WADDR2 VSS VSS VDD VDD WADDR2_D sky130_fd_sc_hd__dlygate4sd1_1
xholdwa3 WADDR3 VSS VSS VDD VDD WADDR3_D sky130_fd_sc_hd__dlygate4sd1_1
xholdra0 RADDR0 VSS VSS VDD VDD RADDR0_D sky130_fd_sc_hd__dlygate4sd1_1
xholdra1 RADDR1 VSS VSS VDD VDD RADDR1_D sky130_fd_sc_hd__dlygate4sd1_1
xholdra2 RADDR2 VSS VSS VDD VDD RADDR2_D sky130_fd_sc_hd__dlygate4sd1_1
xholdra3 RADDR3 VSS VSS VDD VDD RADDR3_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd0 D0 VSS VSS VDD VDD D0_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd1 D1 VSS VSS VDD VDD D1_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd2 D2 VSS VSS VDD VDD D2_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd3 D3 VSS VSS VDD VDD D3_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd4 D4 VSS VSS VDD VDD D4_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd5 D5 VSS VSS VDD VDD D5_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd6 D6 VSS VSS VDD VDD D6_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd7 D7 VSS VSS VDD VDD D7_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd8 D8 VSS VSS VDD VDD D8_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd9 D9 VSS VSS VDD VDD D9_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd10 D10 VSS VSS VDD VDD D10_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd11 D11 VSS VSS VDD VDD D11_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd12 D12 VSS VSS VDD VDD D12_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd13 D13 VSS VSS VDD VDD D13_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd14 D14 VSS VSS VDD VDD D14_D sky130_fd_sc_hd__dlygate4sd1_1
xholdd15 D15 VSS VSS VDD VDD D15_D sky130_fd_sc_hd__dlygate4sd1_1

* sleep
* SLEEP clears WE and RE ahead of their latches, so the latched enables are low in every cycle that the latched
* SLEEP covers and the gate adds nothing after the latches, where the write bitlines must settle before WWLEN.
xsleepwe SLEEP_D WE_D VSS VSS VDD VDD WE_G sky130_fd_sc_hd__and2b_1
xsleepre SLEEP_D RE_D VSS VSS VDD VDD RE_G sky130_fd_sc_hd__and2b_1
xlatchsleep SLEEP_D GATE_N VSS VSS VDD VDD SLEEP_L sky130_fd_sc_hd__dlxtn_1
xasleep SLEEP_L VSS VSS VDD VDD ASLEEP sky130_fd_sc_hd__buf_4 $ gates of the three headers
casleep ASLEEP VSS 20f $ estimated wire load

* input latches, one decoder or driver input each
xlatchwe WE_G GATE_N VSS VSS VDD VDD WE_L sky130_fd_sc_hd__dlxtn_1
xlatchre RE_G ADDRESS_GATE_N VSS VSS VDD VDD RE_L sky130_fd_sc_hd__dlxtn_1
xlatchwa0 WADDR0_D ADDRESS_GATE_N VSS VSS VDD VDD WA0 sky130_fd_sc_hd__dlxtn_1
xlatchwa1 WADDR1_D ADDRESS_GATE_N VSS VSS VDD VDD WA1 sky130_fd_sc_hd__dlxtn_1
xlatchwa2 WADDR2_D ADDRESS_GATE_N VSS VSS VDD VDD WA2 sky130_fd_sc_hd__dlxtn_1
xlatchwa3 WADDR3_D ADDRESS_GATE_N VSS VSS VDD VDD WA3 sky130_fd_sc_hd__dlxtn_1
xlatchra0 RADDR0_D ADDRESS_GATE_N VSS VSS VDD VDD RA0 sky130_fd_sc_hd__dlxtn_1
xlatchra1 RADDR1_D ADDRESS_GATE_N VSS VSS VDD VDD RA1 sky130_fd_sc_hd__dlxtn_1
xlatchra2 RADDR2_D ADDRESS_GATE_N VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dlxtn_1
xlatchra3 RADDR3_D ADDRESS_GATE_N VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dlxtn_1
xlatchd0 D0_D GATE_N VSS VSS VDD VDD DL0 sky130_fd_sc_hd__dlxtn_1
xlatchd1 D1_D GATE_N VSS VSS VDD VDD DL1 sky130_fd_sc_hd__dlxtn_1
xlatchd2 D2_D GATE_N VSS VSS VDD VDD DL2 sky130_fd_sc_hd__dlxtn_1
xlatchd3 D3_D GATE_N VSS VSS VDD VDD DL3 sky130_fd_sc_hd__dlxtn_1
xlatchd4 D4_D GATE_N VSS VSS VDD VDD DL4 sky130_fd_sc_hd__dlxtn_1
xlatchd5 D5_D GATE_N VSS VSS VDD VDD DL5 sky130_fd_sc_hd__dlxtn_1
xlatchd6 D6_D GATE_N VSS VSS VDD VDD DL6 sky130_fd_sc_hd__dlxtn_1
xlatchd7 D7_D GATE_N VSS VSS VDD VDD DL7 sky130_fd_sc_hd__dlxtn_1
xlatchd8 D8_D GATE_N VSS VSS VDD VDD DL8 sky130_fd_sc_hd__dlxtn_1
xlatchd9 D9_D GATE_N VSS VSS VDD VDD DL9 sky130_fd_sc_hd__dlxtn_1
xlatchd10 D10_D GATE_N VSS VSS VDD VDD DL10 sky130_fd_sc_hd__dlxtn_1
xlatchd11 D11_D GATE_N VSS VSS VDD VDD DL11 sky130_fd_sc_hd__dlxtn_1
xlatchd12 D12_D GATE_N VSS VSS VDD VDD DL12 sky130_fd_sc_hd__dlxtn_1
xlatchd13 D13_D GATE_N VSS VSS VDD VDD DL13 sky130_fd_sc_hd__dlxtn_1
xlatchd14 D14_D GATE_N VSS VSS VDD VDD DL14 sky130_fd_sc_hd__dlxtn_1
xlatchd15 D15_D GATE_N VSS VSS VDD VDD DL15 sky130_fd_sc_hd__dlxtn_1

* write enables
xwen WE_L VSS VSS VDD VDD WEN sky130_fd_sc_hd__buf_4 $ 16 write drivers and wire, about 45 fF
xwrite CLKI WE_L VSS VSS VDD VDD WWLEN sky130_fd_sc_hd__and2_4 $ write decoder enable, about 30 fF

* read done, off the access path
xdonea DONE0 DONE1 DONE2 DONE3 VSS VSS VDD VDD DONEA sky130_fd_sc_hd__and4_1
xdoneb DONE4 DONE5 DONE6 DONE7 VSS VSS VDD VDD DONEB sky130_fd_sc_hd__and4_1
xdonec DONE8 DONE9 DONE10 DONE11 VSS VSS VDD VDD DONEC sky130_fd_sc_hd__and4_1
xdoned DONE12 DONE13 DONE14 DONE15 VSS VSS VDD VDD DONED sky130_fd_sc_hd__and4_1
xalldone DONEA DONEB DONEC DONED VSS VSS VDD VDD ALLDONE sky130_fd_sc_hd__and4_1

* hold
* HOLD is set once every column is done and cleared while the clock is low. DONE counts only
* while the replica wordline is high: after a read that the falling edge ended at ss_cold, the
* amplifiers' DONE can still be high at the next rising edge, and would set HOLD at once and
* block that read.
xtie VSS VSS VDD VDD HIGH TIELOW sky130_fd_sc_hd__conb_1
xdonegate ALLDONE RWLR VSS VSS VDD VDD READ_DONE sky130_fd_sc_hd__and2_1
xhold HIGH READ_DONE CLKI VSS VSS VDD VDD HOLD sky130_fd_sc_hd__dlrtp_1

* read enables
* Three parallel inverters off one NAND keep PRE_B and NTAIL_EN level with REN.
xread HOLD CLKI RE_L VSS VSS VDD VDD READ_B sky130_fd_sc_hd__nand3b_4 $ clock on the middle input, hold on the inner one
cread READ_B VSS 10f $ estimated wire load
xren READ_B VSS VSS VDD VDD REN sky130_fd_sc_hd__inv_8 $ read decoder enable, about 65 fF with the long wordline pull-ups
xprecharge READ_B VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_12 $ 16 precharges, 16 reference switches and wire, about 140 fF
xntail READ_B VSS VSS VDD VDD NTAIL_EN sky130_fd_sc_hd__inv_4 $ 16 footers and wire, about 50 fF
.ends sawtail_ctrl
