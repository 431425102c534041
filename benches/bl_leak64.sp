etfuse64 bl leakage: one intact unselected cell and one column's Pc into a bl held at 0.16 V
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/rowdriver.spice
.include $ROOT/spice/wellswitch.spice

Vdd vdd 0 {vdd}
Vqps vqps 0 {vqps}
Xwell vdd vqps vmax wellswitch

* the column selected for a read, Pc off; ncom at bl's level, so Mi carries nothing
Vcsel csel 0 {vdd}
Vcselb cselb 0 0
Vcolp colp 0 0
Vcol bl_col 0 0.16
Vncom ncom 0 0.16
Vpbias pbias 0 {vdd}
Xcol bl_col ncom csel cselb colp pbias vmax vqps vdd 0 column

* Pc alone, gate on vqps as its pull-up holds it
Vpc bl_pc 0 0.16
XPc bl_pc vqps vqps vmax sg13_hv_pmos w=1000u l=1u ng=100 as=173.4p ad=170p ps=1034.68u pd=1034u

* one cell of an unselected row, its program return at vdd as in a read
Vcell bl_cell 0 0.16
Xcell bl_cell 0 0 0 vdd fusecell

.option method=gear reltol=1e-4
.save i(vcol) i(vcell) i(vpc) i(vncom)
.tran 1n 1u

.control
run
let last = length(time) - 1
* positive into bl
let column_na = i(vcol)[last] * 1e9
let cell_na = i(vcell)[last] * 1e9
let pc_na = i(vpc)[last] * 1e9
let ncom_na = i(vncom)[last] * 1e9
echo "column_into_bl_na = $&column_na"
echo "pc_into_bl_na = $&pc_na"
echo "column_into_ncom_na = $&ncom_na"
echo "cell_into_bl_na = $&cell_na"
.endc
.end
