* sawtail drawn column alone, both values written and read in rows 0 and 15

* SE after RWL at the column's ports, in ns
.param tse=0.7

vcolumn vdd 0 {vdd}
vbench vbench 0 {vdd}

* stimulus sources, 5 ns cycles with the wordlines high for the first 2.25 ns
* cycle 0 writes 0 to every row, and cycle 1 reads row 1 so that Q starts low. Cycles 2 to 9
* write 1, read, write 0 and read, first in row 0 and then in row 15. The reads alternate in
* value, so each of them must flip Q.
vsrc_wwl0 src_wwl0 0 pwl(0n 0 0.25n 0 0.35n {vdd} 2.2n {vdd} 2.3n 0 10.25n 0 10.35n {vdd} 12.2n {vdd} 12.3n 0
+ 20.25n 0 20.35n {vdd} 22.2n {vdd} 22.3n 0)
vsrc_wwl15 src_wwl15 0 pwl(0n 0 0.25n 0 0.35n {vdd} 2.2n {vdd} 2.3n 0 30.25n 0 30.35n {vdd} 32.2n {vdd} 32.3n 0
+ 40.25n 0 40.35n {vdd} 42.2n {vdd} 42.3n 0)
vsrc_wwl_rest src_wwl_rest 0 pwl(0n 0 0.25n 0 0.35n {vdd} 2.2n {vdd} 2.3n 0)
vsrc_rwl0 src_rwl0 0 pwl(0n 0 15.25n 0 15.35n {vdd} 17.2n {vdd} 17.3n 0 25.25n 0 25.35n {vdd} 27.2n {vdd} 27.3n 0)
vsrc_rwl1 src_rwl1 0 pwl(0n 0 5.25n 0 5.35n {vdd} 7.2n {vdd} 7.3n 0)
vsrc_rwl15 src_rwl15 0 pwl(0n 0 35.25n 0 35.35n {vdd} 37.2n {vdd} 37.3n 0 45.25n 0 45.35n {vdd} 47.2n {vdd} 47.3n 0)
vsrc_low src_low 0 0
vsrc_wbl src_wbl 0 pwl(0n {vdd} 0.05n {vdd} 0.15n 0 2.55n 0 2.65n {vdd} 20.05n {vdd} 20.15n 0 22.55n 0 22.65n {vdd}
+ 40.05n {vdd} 40.15n 0 42.55n 0 42.65n {vdd})
vsrc_wblb src_wblb 0 pwl(0n {vdd} 10.05n {vdd} 10.15n 0 12.55n 0 12.65n {vdd} 30.05n {vdd} 30.15n 0 32.55n 0 32.65n {vdd})
vsrc_pre_b src_pre_b 0 pwl(0n 0 5.05n 0 5.15n {vdd} 7.3n {vdd} 7.4n 0 15.05n 0 15.15n {vdd} 17.3n {vdd} 17.4n 0
+ 25.05n 0 25.15n {vdd} 27.3n {vdd} 27.4n 0 35.05n 0 35.15n {vdd} 37.3n {vdd} 37.4n 0 45.05n 0 45.15n {vdd} 47.3n {vdd} 47.4n 0)
vsrc_ntail_en src_ntail_en 0 pwl(0n 0 5.05n 0 5.15n {vdd} 7.2n {vdd} 7.3n 0 15.05n 0 15.15n {vdd} 17.2n {vdd} 17.3n 0
+ 25.05n 0 25.15n {vdd} 27.2n {vdd} 27.3n 0 35.05n 0 35.15n {vdd} 37.2n {vdd} 37.3n 0 45.05n 0 45.15n {vdd} 47.2n {vdd} 47.3n 0)
vsrc_se src_se 0 pwl(0 0 {(5.25+tse)*1e-9} 0 {(5.35+tse)*1e-9} {vdd} 7.4n {vdd} 7.5n 0
+ {(15.25+tse)*1e-9} 0 {(15.35+tse)*1e-9} {vdd} 17.4n {vdd} 17.5n 0
+ {(25.25+tse)*1e-9} 0 {(25.35+tse)*1e-9} {vdd} 27.4n {vdd} 27.5n 0
+ {(35.25+tse)*1e-9} 0 {(35.35+tse)*1e-9} {vdd} 37.4n {vdd} 37.5n 0
+ {(45.25+tse)*1e-9} 0 {(45.35+tse)*1e-9} {vdd} 47.4n {vdd} 47.5n 0)

* input buffers
xbuf_wwl0 src_wwl0 0 0 vbench vbench wwl0 sky130_fd_sc_hd__buf_2
xbuf_wwl15 src_wwl15 0 0 vbench vbench wwl15 sky130_fd_sc_hd__buf_2
xbuf_wwl_rest src_wwl_rest 0 0 vbench vbench wwl_rest sky130_fd_sc_hd__buf_4
xbuf_rwl0 src_rwl0 0 0 vbench vbench rwl0 sky130_fd_sc_hd__buf_2
xbuf_rwl1 src_rwl1 0 0 vbench vbench rwl1 sky130_fd_sc_hd__buf_2
xbuf_rwl15 src_rwl15 0 0 vbench vbench rwl15 sky130_fd_sc_hd__buf_2
xbuf_low src_low 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
xbuf_wbl src_wbl 0 0 vbench vbench wbl sky130_fd_sc_hd__buf_4
xbuf_wblb src_wblb 0 0 vbench vbench wblb sky130_fd_sc_hd__buf_4
xbuf_pre_b src_pre_b 0 0 vbench vbench pre_b sky130_fd_sc_hd__buf_2
xbuf_ntail_en src_ntail_en 0 0 vbench vbench ntail_en sky130_fd_sc_hd__buf_2
xbuf_se src_se 0 0 vbench vbench se sky130_fd_sc_hd__buf_4

* reference, decoupled as in the macro
vref_source vref_source 0 {vdd-0.2}
rref_source vref_source vref 1k
xvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=20

xcol rwl0 rwl1 low low low low low low low low low low low low low rwl15
+ wwl0 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl15
+ wbl wblb pre_b ntail_en se vref q done rbl 0 vdd 0 sawtail_column

* next stage
xnext q 0 0 vbench vbench qnext sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) v(q) v(rbl) v(vref) v(se) v(rwl1)
tran 5p 50n

* thresholds at half the supply of this corner
meas tran supply find v(vdd) at=1n
let half = supply / 2
set half = "$&half"
let start = supply / 10
set start = "$&start"

* Q late in each read cycle, after SE has fallen
meas tran q_read1 find v(q) at=9.8n
meas tran q_read3 find v(q) at=19.8n
meas tran q_read5 find v(q) at=29.8n
meas tran q_read7 find v(q) at=39.8n
meas tran q_read9 find v(q) at=49.8n

* bitline against VREF as SE starts to rise, positive on the right side
let vdiff_low = v(vref) - v(rbl)
let vdiff_high = v(rbl) - v(vref)
meas tran se_at1 when v(se)=$start rise=1
meas tran se_at3 when v(se)=$start rise=2
meas tran se_at5 when v(se)=$start rise=3
meas tran se_at7 when v(se)=$start rise=4
meas tran se_at9 when v(se)=$start rise=5
meas tran split1 find vdiff_low at=se_at1
meas tran split3 find vdiff_high at=se_at3
meas tran split5 find vdiff_low at=se_at5
meas tran split7 find vdiff_high at=se_at7
meas tran split9 find vdiff_low at=se_at9

* RWL to SE at the column's ports, at half supply
meas tran se_half1 when v(se)=$half rise=1
meas tran rwl_at1 when v(rwl1)=$half rise=1
let se_after_rwl_ns = (se_half1 - rwl_at1) * 1e9
echo "se_after_rwl_ns = $&se_after_rwl_ns"

* A read is wrong if Q is wrong, or if the amplifier fired before the bitline had moved to
* the right side of VREF.
let errors = 0
if q_read1 > half
  let errors = errors + 1
end
if q_read3 < half
  let errors = errors + 1
end
if q_read5 > half
  let errors = errors + 1
end
if q_read7 < half
  let errors = errors + 1
end
if q_read9 > half
  let errors = errors + 1
end
let split_0 = split1
if split5 < split_0
  let split_0 = split5
end
if split9 < split_0
  let split_0 = split9
end
let split_1 = split3
if split7 < split_1
  let split_1 = split7
end
if split_0 < 0
  let errors = errors + 1
end
if split_1 < 0
  let errors = errors + 1
end
let split_0_mv = split_0 * 1000
let split_1_mv = split_1 * 1000
echo "split_0_mv = $&split_0_mv"
echo "split_1_mv = $&split_1_mv"
echo "errors = $&errors"
.endc
.end
