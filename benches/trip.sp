etfuse trip: calibrate or hold a code, then eight reads that bisect the trip point
.include $ROOT/spice/etfuse.spice
.include $ROOT/benches/pins.spi
.include $ROOT/benches/trippath.spi

.param center=0 half=0.005
.param own=0 miss0=0 miss1=0 miss2=0 miss3=0 miss4=0 miss5=0 miss6=0 miss7=0
* others: resistance of every fuse not being read, from the start (0 leaves the bench values)
.param others=0
.param rf1={others > 0 ? others : 8k} rf2={others > 0 ? others : 8k} rf3={others > 0 ? others : 8k}
.param rf4={others > 0 ? others : 8k} rf5={others > 0 ? others : 8k} rf6={others > 0 ? others : 8k}
.param rf7={others > 0 ? others : 8k}
.param trim_ovr=0 trim_in=0

* with trim_ovr the controller skips calibration, so the reads and valid come ten cycles early
* t_lag puts each stop 40 ns after its strobe, where q has settled and the next fuse is
* not yet selected (that comes 50 ns after the strobe)
.param v_start=1 t_ramp=10n t_clock=50n t_reset=0.3u t_sample=1.06u
* Each stop is a window of 6 ns, longer than the 5 ns step limit: with reltol of 2e-4 a
* 5 ns step once passed a 4 ns window at slow_cold, and the run read its first decision a
* strobe late.
.param t_strobe={2.35u - trim_ovr*1u} t_step=200n t_lag=40n t_window=6n t_stop={3.95u - trim_ovr*1u}

* reltol of 2e-4 with KLU, as in the mc deck: over three seeds at each corner and both
* margins of that deck, every decision and code was unchanged and the margins at the strobe
* moved by 2.4 uV at most against reltol of 1e-4 (fifth cut). On the second cut's drawn core,
* 2e-4 to 5e-4 without KLU had moved them by 16 to 25 uV at fast_hot.
.option method=trap reltol=2e-4 rshunt=1e12 klu
.end
