* sawtail standby read-port leakage, Ntail off in standby against Ntail held on
* standby: clock stopped low, no read, no write
vsrc_low src_low 0 0
xdrive_low src_low 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
vsrc_high src_high 0 {vdd}
xdrive_high src_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2

* control, delay line, decoders and write drivers
xctrl low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ done0 done1 low low low low low low low low low low low low low low
+ wwlr rwlr wen wwlen ren pre_b ntail_en asleep wa0 wa1 wa2 wa3 ra0 ra1 ra2 ra3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vdd 0 sawtail_ctrl
xdelay rwlr trim0 trim1 trim2 asleep se vdd 0 sawtail_delay
xwdec wa0 wa1 wa2 wa3 wwlen asleep wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlr vdd 0 sawtail_rowdec
xrdec ra0 ra1 ra2 ra3 ren asleep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr vdd 0 sawtail_rowdec
xwdrv0 dl0 wen wbl0 wblb0 vdd 0 sawtail_wdrv
xwdrv1 dl1 wen wbl1 wblb1 vdd 0 sawtail_wdrv

* column in standby and its twin with Ntail held on
xstandby rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wblb0 pre_b ntail_en se vref q0 done0 rbl0 vssr_standby vdd 0 sawtail_column
xheld rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl1 wblb1 pre_b high se vref q1 done1 rbl1 vssr_held vdd 0 sawtail_column
vstandby vssr_standby 0 0
vheld_on vssr_held 0 0
xnext0 q0 0 0 vbench vbench qnext0 sky130_fd_sc_hd__inv_2
xnext1 q1 0 0 vbench vbench qnext1 sky130_fd_sc_hd__inv_2

* virtual ground floats up through leakage alone, so the run is long
* The standby current is a few picoamperes at ff_hot. The default current tolerance (1 pA) and the conductance
* added across every junction (1e-12 S, a few picoamperes at VVSS) would both be as large.
.option abstol=1e-15 gmin=1e-15
.save i(vstandby) i(vheld_on) v(xstandby.vvss)
.tran 1n 4u

.control
set num_threads=1
run
write leakage.raw
.endc
.end
