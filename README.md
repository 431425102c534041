# etfuse

etfuse is the self-calibrating eFuse read path of an industrial motor-control chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). At power-up it trims its own comparator offset against a calibration resistor, then reads eight trim fuses at a 6 mV sense margin and raises `valid`. A misread corrupts every trim on the chip, so the margins over corners and mismatch are the product.

```
 vdd ─┬──────────────┬──────────────────────┐
      │ bias         │                      │
 ibias┤ cascoded     ├─ iref ─ nref ─┬─ Sd ─ Rref ─ vss          (Sd: copy of an on T-switch)
      │ PMOS mirror  │               └─ L0..L7 ─ vss             (off copies of a first half)
      │              ├─ ifus ─ ncom ─┬─ S0..S7 ─ fuse<7:0> ─ (bench fuses) ─ vss
      │              │               └─ S8 ─ Rcal ─ vss          (Rcal = Rref, rppd 2.5 x 77 um)
      │              │                 S0..S8: T-switches (9u and 72u halves), midpoint to vss when off
      │              ├─ vtail, pbias
      └──────────────┘
  ncom ─ inp ┐                         ┌─ out ───┬─ Seq ─┐
             ├ preamp (PMOS pair, ─────┤         │       ├─ latch (PMOS StrongARM + NOR SR) ─ q
  nref ─ inn ┘  NMOS mirror load)      └─ diode ─┴───────┘
                  dac: code<4:0>, round ─ steers unit currents between out and diode
  sense core (drawn): preamp, dac, latch, Seq
  controller (SystemVerilog in d_cosim): clk, rst_n, q, pd, trim_ovr, trim_in<4:0>
       -> sel<8:0>, code<4:0>, round, cmp_en, eq, pd_a, valid, data<7:0>, cal_err
```

The circuits are hand-written SPICE in `spice/`, one block a file. The sense core (`spice/core.spice`) is drawn by one Magic script, `layout/core.tcl`, and every bench simulates its extracted netlist, with shorted dummies dropped and wide parallel fingers merged by `etfuse/fingers.py`. `python3 -m etfuse.centroid` checks from a flat extraction that the input pair, the load and every DAC bit are common-centroid with dummies at their ends. The controller is `rtl/etfuse_ctrl.sv`. It runs inside ngspice through d_cosim and Verilator, and goes through the kit's stock OpenROAD flow (`flow/`). The benches are plain ngspice decks in `benches/` and Python command benches in `etfuse/`: the trip bench bisects the trip point inside one run, the trim bench finds DC trip points of the front end and core with the code held, the model bench runs the yield model's block simulations, and the power-down bench adds the controller's leakage as kit cells. The design is described in `doc/datasheet.rst`, the plan reviews in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

| row | unit | limit | typ | slow_cold | fast_hot | figure |
|---|---|---|---|---|---|---|
| function_typ | bits | at most 0 | 0 | - | - | one run, 0x2B |
| function | bits | at most 0 | 0 | 0 | 0 | one run, 0x2B |
| fuses (the project's own) | bits | at most 0 | 0 | 0 | 0 | one run, 0x96 with intact and open fuses |
| power_up | us | at most 10 | 5.00 | 5.00 | 5.00 | one run |
| supply_current | uA | at most 160 | 109.3 | - | - | one run, analog path and kit cells |
| bits_6mv | bits | at most 0 | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds, 0x4D |
| offset_trimmed | mV | at most 2 | 1.06 | 1.27 | 1.17 | worst of 20 seeds |
| offset_untrimmed | mV | reported | 1.34 | 1.20 | 3.75 | worst of 20 seeds |
| trim_reach | mV | at least 15 | 20.6 | 18.0 | 24.8 | one run |
| model_step | % | at most 10 | 1.01 | 0.53 | 1.01 | worst of the whole range and each half |
| preamp_gain | dB | at least 30 | - | 31.8 | - | one run |
| noise | uV rms | at most 400 | 120 | 110 | 142 | one run, estimate from .noise |
| bits_3mv | bits | at most 0, stretch | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds |
| powerdown_current | uA | at most 1, stretch | - | - | 6.27 | one run, unmet: 0.78 analog path and 5.49 controller leakage |
| logic_bench | failures | at most 0 | 0 of 670 checks | - | - | one run |
| reset_test | unknown outputs | at most 0 | 0 of 2198 samples | - | - | RTL and synthesised netlist |
| setup_slack | ns | at least 0 | 4.23 | - | - | routed, slow Liberty (1.08 V, 125 C), 5 % derate |
| hold_slack | ns | at least 0 | 0.108 | - | - | routed, fast Liberty (1.32 V, -40 C), 5 % derate |
| route_violations | | at most 0 | 0 | - | - | detailed route, 281 cells |
| core_gain (signoff/core.toml) | dB | at least 30 | - | 31.8 | - | one run |

Every figure comes from the `signoff run` of `signoff/etfuse.toml` and `signoff/core.toml` that `.ci/run` made in a clean clone of this landing's sources, with only `../shared` beside it and an empty HOME. Every analog bench simulated the sense core's extracted netlist (Magic, capacitance only) inside the schematic bias, reference and mux; signoff labels such rows "on the schematic" because those three blocks are not drawn. signoff/core.toml ended at SIGNOFF PASS (no DRC error, an LVS match, core_gain 31.8 dB at slow_cold, its planted pair fault caught). signoff/etfuse.toml ended at SIGNOFF FAIL, and `.ci/run` with it, on one item only: every row of the specification was met, with the stretch powerdown row printed unmet, but the planted DAC fault was not counted as caught (see below). Every transient ran through: 120 mc runs, 94 trip and 11 trim runs, and the read, fuses, powerdown and noise decks. The trim step from the trim bench is 1.38, 1.20 and 1.65 mV at typ, slow_cold and fast_hot, and the model's step from its block run is 1.38, 1.19 and 1.64 mV. The noise figure is the output noise at the latch input over 1 kHz to 100 MHz, referred through the smaller of the 1 kHz gain and the strobe gain, an estimate from .noise. Of the four planted faults, three were caught in that run: the reversed select bus failed function_typ, the SAR kept its trial bits on the wrong sense of q and failed logic_bench, and the input-pair finger wired to the other input failed LVS. The fourth, the DAC's MSB drawn and netlisted with half its unit fingers, was not counted, because the model's block run refused a DAC that is not monotonic and the trim bench stopped before it printed trim_reach. The model now takes such a DAC as it is (doc/design_notes.rst). With the patch applied to a copy of the final commit, `signoff sim signoff/etfuse.toml trim` at the three corners gives trim_reach 11.2, 9.6 and 13.2 mV (missed at every corner), and the model's step follows the fault (1.02 mV at typ against 1.03 mV on the transistors, from 1.38 mV without it). The whole of `.ci/run` was not run again after this fix, so no clean CI run of the final commit exists yet.

The supply current is that of the analog path and the kit cells, because d_cosim draws no current. The flow's power report gives the controller's own: 43.7 uW at 1.2 V and 10 MHz, or 36.4 uA, with every net but the clock toggling once in four cycles (its clock tree alone is about 27 uA). The part as a whole therefore draws about 146 uA while reading, within the 160 uA row, which judges the analog figure. In power-down the bench adds the leakage of the controller as kit cells (an op point of its synthesised netlist, held in reset with the clock high), 5.49 uA at fast_hot, to the read path's 0.78 uA, so the stretch row is unmet at 6.27 uA.

The yield model's bench (`model`) has no row of its own, so `signoff run` leaves it out, and the model's figures in the datasheet come from `signoff sim` of the same commit at the three corners. Its block deck does run in CI inside the trim bench, which judges the model's step.

## Sign-off

The project needs the `signoff` command (installed on the design machines and in CI), which judges every row of the specification from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Running it

On a fresh machine that has ngspice 45 with d_cosim, Verilator, Icarus, Yosys, OpenROAD with its flow in `$FLOW_HOME`, Magic, Netgen, KLayout, `signoff` and the IHP kit under `$PDK_ROOT`, from the project root:

```
python3 -m pip install pytest numpy matplotlib
make typ test
```

The first installs the packages that the tests, the model and the plots import. The second builds the controller library and its gate netlist, draws the sense core, runs the read bench at typ on its extracted netlist and prints the trim code and the data, then runs the Python tests. `make check` is what CI runs: the build, the layout, pytest, `signoff run` on every configuration in `signoff/`, and `signoff/pending`. `make corners` runs the read bench at the three corners, `make mc` the calibrate-and-read bench with 20 fixed seeds at each corner, `make logic` the controller's bench, the reset test, the cosim smoke deck and the flow, `make flow` the flow alone, and `make core` draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and core_gain) and reruns the read bench at typ on the extracted core.

`python3 -m etfuse.model --corner ss --seeds 2000` prints the model's read yield against sense margin at slow_cold (a corner's own name or its process, tt, ss or ff), with its parameters, where each came from, and the CPU time of its block runs and of its draws apart. It runs its block simulations through `signoff sim`, about 3 minutes of one core on the machine of the CI run below, and `--plot FILE` writes the curve. The plots in `doc/` are drawn by `python3 doc/plots.py` (reruns of the read and preamp benches), `python3 doc/results_plots.py build/signoff/etfuse` (from a sign-off run) and `doc/layout_plot.py` (the klayout module, in `$PYTHON_EXE`).

## CPU time

The times below are those of one core for each bench in the CI run of this landing, on 8 cores with eight runs at a time, drawn up by `python3 doc/cpu_table.py build/signoff/etfuse` from its run folders. The whole `.ci/run` took 96.6 minutes and 9.72 h of CPU (user and system time of every process). That machine is much slower than the one of the previous landing's CI run: the same mc deck took 154 s a sample against 33 s there, the noise deck 21 s against 5 s and the read deck 168 s against 37 s, about 4.5 times in all. Scaled by that, the run is about 2.2 h of CPU on the earlier machine, within the plan's 3 h, but the budget was not measured on a machine of that speed in this landing. Every deck keeps reltol at 1e-4, because looser settings moved the margins at the strobe by more than 20 uV on the extracted core (doc/design_notes.rst).

| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample |
|---|---|---|---|---|---|
| mc | 120 | 120 | 307.8 min | 154 s | 194 s |
| trip | 60 | 94 | 191.3 min | 191 s | 268 s |
| trim | 3 | 11 | 22.1 min | 442 s | 487 s |
| read | 3 | 3 | 8.4 min | 168 s | 171 s |
| fuses | 3 | 3 | 5.3 min | 106 s | 112 s |
| powerdown | 1 | 2 | 2.3 min | 137 s | 137 s |
| flow | 1 | OpenROAD | 2.2 min | 132 s | 132 s |
| noise | 3 | 3 | 1.0 min | 21 s | 24 s |
| preamp | 1 | 1 | 0.1 min | 6 s | 6 s |
| reset | 1 | Icarus | 0.0 min | 2 s | 2 s |
| logic | 1 | Icarus | 0.0 min | 0 s | 0 s |
| all benches | | | 9.01 h | | |

The trim bench's figures include its block run for the model's step (19 to 31 s of it a corner here). The rest of the 9.72 h is the build, the layout, pytest, signoff/core.toml and the planted faults, of which the DAC fault's trim searches at three corners took most (27 minutes of the run's wall time). The model bench is not run by `signoff run`, because no row reads it; `python3 -m etfuse.model` took 115 to 172 s of CPU for its block runs at a corner and under 0.5 s for its 2000 draws on the same machine. A trip sample takes one run when calibration ends at code 16 (26 of 60 samples) and two otherwise.
