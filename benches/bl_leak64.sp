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
Xcol bl_col ncom colp_h csel cselb colp vmax vqps vdd 0 column

* one cell of an unselected row
Vcell bl_cell 0 0.16
Xcell bl_cell 0 0 0 fusecell

.option method=gear reltol=1e-4
.save i(vcol) i(vcell) i(vqps)
.tran 1n 1u

.control
run
let last = length(time) - 1
* positive into bl
let column_na = i(vcol)[last] * 1e9
let cell_na = i(vcell)[last] * 1e9
echo "column_into_bl_na = $&column_na"
echo "cell_into_bl_na = $&cell_na"
.endc
.end
