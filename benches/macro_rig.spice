* sawtail with its pins driven by the bench and its outputs loaded

xmacro clk we waddr0 waddr1 waddr2 waddr3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ re raddr0 raddr1 raddr2 raddr3 sleep trim0 trim1 trim2 vref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sawtail

* next stage of each output, with an estimated wire load
xnext0 q0 0 0 vbench vbench qnext0 sky130_fd_sc_hd__inv_2
cwire0 q0 0 10f
xnext1 q1 0 0 vbench vbench qnext1 sky130_fd_sc_hd__inv_2
cwire1 q1 0 10f
xnext2 q2 0 0 vbench vbench qnext2 sky130_fd_sc_hd__inv_2
cwire2 q2 0 10f
xnext3 q3 0 0 vbench vbench qnext3 sky130_fd_sc_hd__inv_2
cwire3 q3 0 10f
xnext4 q4 0 0 vbench vbench qnext4 sky130_fd_sc_hd__inv_2
cwire4 q4 0 10f
xnext5 q5 0 0 vbench vbench qnext5 sky130_fd_sc_hd__inv_2
cwire5 q5 0 10f
xnext6 q6 0 0 vbench vbench qnext6 sky130_fd_sc_hd__inv_2
cwire6 q6 0 10f
xnext7 q7 0 0 vbench vbench qnext7 sky130_fd_sc_hd__inv_2
cwire7 q7 0 10f
xnext8 q8 0 0 vbench vbench qnext8 sky130_fd_sc_hd__inv_2
cwire8 q8 0 10f
xnext9 q9 0 0 vbench vbench qnext9 sky130_fd_sc_hd__inv_2
cwire9 q9 0 10f
xnext10 q10 0 0 vbench vbench qnext10 sky130_fd_sc_hd__inv_2
cwire10 q10 0 10f
xnext11 q11 0 0 vbench vbench qnext11 sky130_fd_sc_hd__inv_2
cwire11 q11 0 10f
xnext12 q12 0 0 vbench vbench qnext12 sky130_fd_sc_hd__inv_2
cwire12 q12 0 10f
xnext13 q13 0 0 vbench vbench qnext13 sky130_fd_sc_hd__inv_2
cwire13 q13 0 10f
xnext14 q14 0 0 vbench vbench qnext14 sky130_fd_sc_hd__inv_2
cwire14 q14 0 10f
xnext15 q15 0 0 vbench vbench qnext15 sky130_fd_sc_hd__inv_2
cwire15 q15 0 10f

.save v(clk) i(vmacro) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
.save v(xmacro.rwl0) v(xmacro.rwl1) v(xmacro.rwl2) v(xmacro.rwl3) v(xmacro.rwl4) v(xmacro.rwl5) v(xmacro.rwl6) v(xmacro.rwl7) v(xmacro.rwl8) v(xmacro.rwl9) v(xmacro.rwl10) v(xmacro.rwl11) v(xmacro.rwl12) v(xmacro.rwl13) v(xmacro.rwl14) v(xmacro.rwl15)
.save v(vdd) v(sleep) v(xmacro.xrdec.vwl) v(xmacro.xwdec.vwl) v(xmacro.xdelay.vse)
