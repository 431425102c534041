* etfuse trip control: eight reads that bisect the trip point inside one transient
* parameters as node voltages, so the control block can read them
Vpar_center par_center 0 {center}
Vpar_own par_own 0 {own}
Vpar_miss0 par_miss0 0 {miss0}
Vpar_miss1 par_miss1 0 {miss1}
Vpar_miss2 par_miss2 0 {miss2}
Vpar_miss3 par_miss3 0 {miss3}
Vpar_miss4 par_miss4 0 {miss4}
Vpar_miss5 par_miss5 0 {miss5}
Vpar_miss6 par_miss6 0 {miss6}
Vpar_miss7 par_miss7 0 {miss7}
Vpar_half par_half 0 {half}
Vpar_others par_others 0 {others}
Vpar_vdd par_vdd 0 {vdd}
Vpar_stop par_stop 0 {t_stop}
Vpar_sample par_sample 0 {t_sample}
Vpar_strobe par_strobe 0 {t_strobe}
Vpar_step par_step 0 {t_step}
Vpar_lag par_lag 0 {t_lag}
Vpar_window par_window 0 {t_window}
Vpar_mode par_mode 0 {margin_mode}
.param gear=0
Vpar_gear par_gear 0 {gear}

* time and high level of the controller's reset check, 100 ns before reset release
.csparam reset_time={t_reset - 100n} reset_supply={vdd}

* the calibration resistor's value at this corner, from a bench copy of it without mismatch,
* drawn as it is: two series strips of 3.25u x 49.92u
Icopy 0 copy_top 20u
XRcopy1 copy_top copy_mid 0 rppd w=3.25u l=49.92u b=0 mm_ok=0
XRcopy2 copy_mid 0 0 rppd w=3.25u l=49.92u b=0 mm_ok=0

* one armed stop a window: each is disarmed at its first pause
Varm_size arm_size 0 1
Varm0 arm0 0 1
Varm1 arm1 0 1
Varm2 arm2 0 1
Varm3 arm3 0 1
Varm4 arm4 0 1
Varm5 arm5 0 1
Varm6 arm6 0 1
Varm7 arm7 0 1

.control
source $ROOT/benches/etfuse_reset.ngs
save v(par_stop) v(par_sample) v(par_strobe) v(par_step) v(par_lag) v(par_window) v(par_gear)
op
let stop = v(par_stop)
let sample = v(par_sample)
* gear=1 comes from the runner (etfuse.spice.run), which reruns a deck once with it after
* a "timestep too small" stop under the deck's own trapezoidal integration
let gear_op = v(par_gear)
if gear_op gt 0.5
  option method=gear
end
echo "gear = $&gear_op"
set t_stop = "$&stop"
set t_sample = "$&sample"

* Every stop is a window, set before the transient starts. ngspice stops on
* "time = T" only when a time point falls on T to a few ulps, and a latch
* decision whose own event fell next to T once let a run pass its stop. A window
* longer than the step limit holds a point even then. Each window also
* needs its arm source high, and the first pause in it sets that source low, so
* it pauses once.
let window = v(par_window)
let sample_end = v(par_sample) + window
stop when time ge $t_sample when time lt $&sample_end when v(arm_size) gt 0.5
let first_stop = v(par_strobe) + v(par_lag)
let read_step = v(par_step)
let k = 0
while k < 8
  let t_next = first_stop + k*read_step
  let t_next_end = t_next + window
  stop when time ge $&t_next when time lt $&t_next_end when v(arm{$&k}) gt 0.5
  let k = k + 1
end
destroy all
save v(par_mode) v(par_center) v(par_half) v(par_vdd) v(par_strobe) v(par_step) v(par_lag) v(par_window) v(par_sample)
save v(arm_size) v(arm0) v(arm1) v(arm2) v(arm3) v(arm4) v(arm5) v(arm6) v(arm7)
save v(par_others) v(par_own) v(par_miss0) v(par_miss1) v(par_miss2) v(par_miss3) v(par_miss4) v(par_miss5) v(par_miss6) v(par_miss7)
save v(xdut.ncom) v(xdut.nref) v(xdut.xfront.rcal) v(xdut.sel8) v(copy_top) v(fuse0) i(vam0)
save v(xdut.q) v(xdut.strobe) v(valid) v(cal_err)
save v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
save $reset_high $reset_low

* The cell current, switch drop and reference in the settle cycles, before their strobe, size
* the first two fuses. The copy misses the calibration resistor's own mismatch draw (about
* 0.1 %), so read 0's own current and drop through fuse 0 size every later one.
tran 1n $t_stop 0 5n
alter varm_size dc = 0
let supply = v(par_vdd)[0]
let half_supply = supply/2
let last = length(time) - 1
let copy_resistance = v(copy_top)[last] / 20u
let cell_current = v(xdut.xfront.rcal)[last] / copy_resistance
let switch_drop = v(xdut.ncom)[last] - v(xdut.xfront.rcal)[last]
let rcal_kohm = copy_resistance * 1e-3
echo "rcal_kohm = $&rcal_kohm"

* the reads of a margin mode run at half (01) or twice (10) the calibration's fuse current
let mode = v(par_mode)[0]
let mode_scale = 1 - 0.5 * (mode eq 1) + (mode eq 2)
let cell_current = cell_current * mode_scale
let switch_drop = switch_drop * mode_scale
let reference = v(xdut.nref)[last]
if v(xdut.sel8)[last] lt half_supply
  echo "bench_error = 1"
  quit 1
end

* the input that calibration nulls, Rcal against Rref with their switches and mirror branches
let cal_margin_mv = (v(xdut.ncom)[last] - v(xdut.nref)[last]) * 1e3
echo "cal_margin_mv = $&cal_margin_mv"


* each fuse's own miss from the run before, where there was one
let own = v(par_own)[0]
let miss = vector(8)
let miss[0] = v(par_miss0)[0]
let miss[1] = v(par_miss1)[0]
let miss[2] = v(par_miss2)[0]
let miss[3] = v(par_miss3)[0]
let miss[4] = v(par_miss4)[0]
let miss[5] = v(par_miss5)[0]
let miss[6] = v(par_miss6)[0]
let miss[7] = v(par_miss7)[0]

* the first two reads sit at the ends of the window
let request = vector(8)
let low = v(par_center)[0] - v(par_half)[0]
let high = v(par_center)[0] + v(par_half)[0]
let request[0] = low - own * miss[0]
let request[1] = high - own * miss[1]
let rfuse = (reference + request[0] - switch_drop) / cell_current
alter rf0 = $&rfuse
let rfuse_second = (reference + request[1] - switch_drop) / cell_current

* With others set, every fuse but the one being read or about to be read stands at that
* resistance, so fuse 1 gets its value only after read 0, and each fuse returns to it at
* the stop after the next read, once it has been deselected for 190 ns.
let others = v(par_others)[0]
if others le 0
  alter rf1 = $&rfuse_second
end

* stop just after each strobe, read q and size the next fuse from the bracket
* Each request is moved by a miss: the last read's (seen minus requested) in a first
* run, and the fuse's own from the run before in a later one. The last read's miss
* belongs to another switch, and on some draws it keeps the bracket from closing.
let k = 0
while k < 8
  resume
  alter varm$&k dc = 0
  let last = length(time) - 1
  let level = v(xdut.q)[last] / supply
  let bit = level gt 0.5
  * a failed meas keeps the value it had, so each starts from a value it cannot give
  let t_edge = -1
  meas tran t_edge when v(xdut.strobe)=$&half_supply rise=LAST
  if t_edge lt 0
    echo "trip: no strobe found before read $&k"
    quit 1
  end
  let lag_ns = (time[last] - t_edge) * 1e9
  let vmargin = v(xdut.ncom) - v(xdut.nref)
  let t_probe = t_edge - 5n
  let v_seen = 9
  meas tran v_seen find vmargin at=$&t_probe
  if v_seen gt 8
    echo "trip: no margin measured at read $&k"
    quit 1
  end
  if k eq 0
    let i_seen = 0
    let pin_seen = 9
    meas tran i_seen find i(vam0) at=$&t_probe
    meas tran pin_seen find v(fuse0) at=$&t_probe
    if i_seen le 0 or pin_seen gt 8
      echo "trip: no fuse 0 current measured at read 0"
      quit 1
    end
    let ncom_seen = 0
    meas tran ncom_seen find v(xdut.ncom) at=$&t_probe
    let cell_current = i_seen
    let switch_drop = ncom_seen - pin_seen
    let reference = 0
    meas tran reference find v(xdut.nref) at=$&t_probe

    * what turns a trip margin into the fuse resistance at which a read flips
    let switch_drop_mv = switch_drop * 1e3
    let cell_current_ua = cell_current * 1e6
    echo "reference_v = $&reference"
    echo "switch_drop_mv = $&switch_drop_mv"
    echo "cell_current_ua = $&cell_current_ua"
  end
  let request_mv = request[k] * 1e3
  let seen_mv = v_seen * 1e3
  echo "request{$&k}_mv = $&request_mv"
  echo "margin{$&k}_mv = $&seen_mv"
  echo "decision{$&k} = $&bit"
  echo "level{$&k} = $&level"
  echo "lag{$&k}_ns = $&lag_ns"
  if bit
    let high = v_seen
  else
    let low = v_seen
  end
  let after = k + 1
  if others gt 0
    if k eq 0
      alter rf1 = $&rfuse_second
    else
      let before = k - 1
      alter rf$&before = $&others
    end
  end
  if k gt 0 and k lt 7
    let correction = own * miss[after] + (1 - own) * (v_seen - request[k])
    let request[after] = (low + high)/2 - correction
    let rfuse = (reference + request[after] - switch_drop) / cell_current
    alter rf$&after = $&rfuse
  end
  let k = after
end
resume

* the transient must reach its stop
let last = length(time) - 1
let t_reached = time[last]
if t_reached lt $t_stop - 1p
  echo "bench: the transient ended at $&t_reached s, short of its stop at $t_stop s"
  quit 1
end
source $ROOT/benches/reset_check.ngs

* data, code and flags at the end
let last = length(time) - 1
let valid_end = v(valid)[last] gt half_supply
let code = (v(trim0)[last] gt half_supply) + 2*(v(trim1)[last] gt half_supply) + 4*(v(trim2)[last] gt half_supply) + 8*(v(trim3)[last] gt half_supply) + 16*(v(trim4)[last] gt half_supply)
let cal_error = v(cal_err)[last] gt half_supply
echo "valid = $&valid_end"
echo "trim_code = $&code"
echo "cal_err = $&cal_error"
let bit = v(data0)[last] gt half_supply
echo "bit0 = $&bit"
let bit = v(data1)[last] gt half_supply
echo "bit1 = $&bit"
let bit = v(data2)[last] gt half_supply
echo "bit2 = $&bit"
let bit = v(data3)[last] gt half_supply
echo "bit3 = $&bit"
let bit = v(data4)[last] gt half_supply
echo "bit4 = $&bit"
let bit = v(data5)[last] gt half_supply
echo "bit5 = $&bit"
let bit = v(data6)[last] gt half_supply
echo "bit6 = $&bit"
let bit = v(data7)[last] gt half_supply
echo "bit7 = $&bit"
rusage all
.endc
