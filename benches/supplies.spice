* supplies and reference of the macro benches
vmacro vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference source and its output resistance
.param vref_drop=0.2
vref_source vref_source 0 {vdd-vref_drop}
rref_source vref_source vref 1k
