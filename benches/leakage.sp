etfuse controller leakage: the controller as gates on the kit's cells, held as in power-down
.include $ROOT/build/gates/etfuse_ctrl_gates.spice

* d_cosim draws no current, so the controller's leakage is found here from an op point. The gates
* sit in their reset state with the clock high, as it is held in power-down, and drive nothing.
Vsup vdd 0 {vdd}
Vctrl vdd rail 0
Xctrl cal_err rail cmp_en code0 code1 code2 code3 code4 data0 data1 data2 data3 data4 data5 data6 data7
+ eq rail pd_a 0 round 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 0 0 0 0 0 0 valid rail 0 etfuse_ctrl_gates

.control
op
let idd_ctrl_ua = i(vctrl) * 1e6
echo "idd_ctrl_ua = $&idd_ctrl_ua"
.endc
.end
