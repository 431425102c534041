etfuse's bridge outputs held by sources, for tests/test_reset_check.py
* every node at its reset level unless a level_ parameter moves it
.param vdd=1.2 t_reset=300n
.param level_sel8={vdd} level_cmp_en=0 level_data3=0
.csparam reset_time={t_reset - 100n} reset_supply={vdd}

.subckt bridges
Vsel8 sel8_a 0 {level_sel8}
Vsel7 sel7_a 0 0
Vsel6 sel6_a 0 0
Vsel5 sel5_a 0 0
Vsel4 sel4_a 0 0
Vsel3 sel3_a 0 0
Vsel2 sel2_a 0 0
Vsel1 sel1_a 0 0
Vsel0 sel0_a 0 0
Vcode4 code4_a 0 {vdd}
Vcode3 code3_a 0 0
Vcode2 code2_a 0 0
Vcode1 code1_a 0 0
Vcode0 code0_a 0 0
Vround round_a 0 {vdd}
Vcmp_en cmp_en_a 0 {level_cmp_en}
Veq eq_a 0 {vdd}
Vpd_a pd_a_a 0 0
Vimode1 imode1_a 0 0
Vimode0 imode0_a 0 0
.ends bridges
Xdut bridges

Vvalid valid 0 0
Vcal_err cal_err 0 0
Vdata7 data7 0 0
Vdata6 data6 0 0
Vdata5 data5 0 0
Vdata4 data4 0 0
Vdata3 data3 0 {level_data3}
Vdata2 data2 0 0
Vdata1 data1 0 0
Vdata0 data0 0 0
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vspare spare 0 0

.control
source $ROOT/benches/etfuse_reset.ngs
save $reset_high $reset_low
tran 1n 1u
source $ROOT/benches/reset_check.ngs
let vout = 1
echo "vout = $&vout"
.endc
.end
