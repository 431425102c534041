etfuse64 row driver: one row with its eight cells, supply ramps and one program pulse
.include $ROOT/spice/efuse.spice
.include $ROOT/spice/fusecell.spice
.include $ROOT/spice/wellswitch.spice
.include $ROOT/spice/rowdriver.spice

.param t_vqps_up=0.2u t_vdd_up=2.5u t_on=5.5u t_off=7u t_vdd_down=8u t_ramp=2u t_stop=10.5u

* supplies: vqps up with vdd at 0 V, then vdd up, a pulse, vdd down
Vqps vqps 0 PWL(0 0 {t_vqps_up} 0 {t_vqps_up+t_ramp} {vqps})
Vdd vdd 0 PWL(0 0 {t_vdd_up} 0 {t_vdd_up+t_ramp} {vdd} {t_vdd_down} {vdd} {t_vdd_down+t_ramp} 0)
Xwell vdd vqps vmax wellswitch

* inputs through kit cells on vdd
Vwlp_s wlp_s 0 PWL(0 0 {t_on} 0 {t_on+0.2n} {vdd} {t_off} {vdd} {t_off+0.2n} 0)
Xbuf_wlp wlp_in wlp_s vdd 0 sg13g2_buf_1
Xbuf_wlr wlr_in 0 vdd 0 sg13g2_buf_1

Xdut wlp_in wlr_in wlp wlr vmax vqps vdd 0 rowdriver

* row load: 24 um of 1 um Metal2 a cell at the maximum sheet, and the cells of an unselected column
Rwlp0 wlp wlp_0 2.64 tc1=3.5e-3
Cwlp0 wlp_0 0 1.92f
Rwlp1 wlp_0 wlp_1 2.64 tc1=3.5e-3
Cwlp1 wlp_1 0 1.92f
Rwlp2 wlp_1 wlp_2 2.64 tc1=3.5e-3
Cwlp2 wlp_2 0 1.92f
Rwlp3 wlp_2 wlp_3 2.64 tc1=3.5e-3
Cwlp3 wlp_3 0 1.92f
Rwlp4 wlp_3 wlp_4 2.64 tc1=3.5e-3
Cwlp4 wlp_4 0 1.92f
Rwlp5 wlp_4 wlp_5 2.64 tc1=3.5e-3
Cwlp5 wlp_5 0 1.92f
Rwlp6 wlp_5 wlp_6 2.64 tc1=3.5e-3
Cwlp6 wlp_6 0 1.92f
Rwlp7 wlp_6 wlp_7 2.64 tc1=3.5e-3
Cwlp7 wlp_7 0 1.92f
Xcell0 0 wlp_0 wlr 0 0 fusecell
Xcell1 0 wlp_1 wlr 0 0 fusecell
Xcell2 0 wlp_2 wlr 0 0 fusecell
Xcell3 0 wlp_3 wlr 0 0 fusecell
Xcell4 0 wlp_4 wlr 0 0 fusecell
Xcell5 0 wlp_5 wlr 0 0 fusecell
Xcell6 0 wlp_6 wlr 0 0 fusecell
Xcell7 0 wlp_7 wlr 0 0 fusecell

* levels for the control block
Vpar_vdd par_vdd 0 {vdd}
Bgap gap 0 V = v(vqps) - v(wlp_7)

.option method=gear reltol=1e-4 rshunt=1e12
.save v(wlp) v(wlp_7) v(wlp_in) v(gap) v(par_vdd) v(vqps) v(vdd) v(vmax)
.tran 1n {t_stop} 0 10n

.control
run
let half = v(par_vdd)[0] / 2
let t_in = -1
let t_high = -1
let t_in_off = -1
let t_low = -1
meas tran t_in when v(wlp_in)=$&half rise=1
meas tran t_high when v(gap)=0.05 fall=1 from=5.5u
meas tran t_in_off when v(wlp_in)=$&half fall=1
meas tran t_low when v(wlp_7)=0.05 fall=1 from=7u
if t_in < 0 or t_high < 0 or t_in_off < 0 or t_low < 0
  echo "row_driver: a wlp edge is missing"
  quit 1
end

* off levels while each supply ramps
let ramp_up = -1
let ramp_up_far = -1
let ramp_down = -1
let ramp_down_far = -1
meas tran ramp_up max v(wlp) from=0 to=5.4u
meas tran ramp_up_far max v(wlp_7) from=0 to=5.4u
meas tran ramp_down max v(wlp) from=7.8u to=10.5u
meas tran ramp_down_far max v(wlp_7) from=7.8u to=10.5u
if ramp_up < -0.5 or ramp_up_far < -0.5 or ramp_down < -0.5 or ramp_down_far < -0.5
  echo "row_driver: no ramp window"
  quit 1
end

let t_reach_us = (t_high - t_in) * 1e6
let wlp_fall_ns = (t_low - t_in_off) * 1e9
let highest = ramp_up
if ramp_up_far > highest
  let highest = ramp_up_far
end
if ramp_down > highest
  let highest = ramp_down
end
if ramp_down_far > highest
  let highest = ramp_down_far
end
let wlp_ramp_mv = highest * 1e3
echo "t_reach_us = $&t_reach_us"
echo "wlp_fall_ns = $&wlp_fall_ns"
echo "wlp_ramp_mv = $&wlp_ramp_mv"
.endc
.end
