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
| fixed_resistances (the project's own) | bits | at most 0 | 0 | 0 | 0 | one run, 0xA9 with 3.0, 7.0 and 9.0 kohm, intact and open fuses |
| offset_open_fuses (the project's own) | mV | at most 2 | - | - | 0.33 | one run; shift from all intact -0.0001 mV, against +1.55 mV on the second cut |
| power_up | us | at most 10 | 5.10 | 5.10 | 5.10 | one run |
| supply_current | uA | at most 160 | 109.8 | - | - | one run, analog path and kit cells |
| bits_6mv | bits | at most 0 | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds, 0x4D |
| offset_trimmed | mV | at most 2 | 0.92 | 0.82 | 1.33 | worst of 20 seeds |
| offset_untrimmed | mV | reported | 1.76 | 1.02 | 7.09 | worst of 20 seeds |
| read threshold (printed) | kohm | stated | 7.97 to 8.04 | 8.69 to 8.75 | 7.31 to 7.40 | trip_kohm over 20 seeds |
| trim_reach | mV | at least 15 | 20.8 | 18.0 | 24.6 | one run, DC trip points |
| model_step | % | at most 10 | 0.34 | 0.37 | 0.36 | worst of the whole range and each half |
| preamp_gain | dB | at least 30 | - | 31.8 | - | one run |
| noise | uV rms | at most 400 | 113 | 101 | 135 | one run, estimate from .noise |
| bits_3mv | bits | at most 0, stretch | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds |
| powerdown_current | uA | at most 1, stretch | - | - | 6.46 | one run, unmet: 0.86 analog path and 5.60 controller leakage |
| logic_bench | failures | at most 0 | 0 of 721 checks | - | - | one run |
| reset_test | unknown outputs | at most 0 | 0 of 2294 samples | - | - | RTL and synthesised netlist |
| setup_slack | ns | at least 0 | 4.24 | - | - | routed, slow Liberty (1.08 V, 125 C), 5 % derate |
| hold_slack | ns | at least 0 | 0.117 | - | - | routed, fast Liberty (1.32 V, -40 C), 5 % derate |
| route_violations | | at most 0 | 0 | - | - | detailed route, 261 cells |
| core_gain (signoff/core.toml) | dB | at least 30 | - | 31.8 | - | one run |

Every figure comes from the `signoff run` of `signoff/etfuse.toml` and `signoff/core.toml` that `.ci/run` made in a clean clone of commit a363363 (the final run on fe1e26e gave the same figures), with only `../shared` beside it and an empty HOME, except the second cut's shift in the offset_open_fuses row, which comes from the same patterns bench run on the second cut's netlist (`signoff sim` at fast_hot). Every analog bench simulated the sense core's extracted netlist (Magic, capacitance only, with shorted dummies dropped and wide parallel fingers merged) inside the schematic bias, reference and mux; signoff labels such rows "on the schematic" because those three blocks are not drawn. Both configurations ended at SIGNOFF PASS, and every row of the specification was met but the stretch powerdown row. All five planted faults were caught: the reversed select bus failed function_typ, the SAR kept its trial bits on the wrong sense of q and failed logic_bench, the DAC's MSB with half its unit fingers failed trim_reach, the input-pair finger wired to the other input failed LVS, and the pair drawn A B A B failed the project's centroid check while DRC, LVS and core_gain passed. No transient stopped: 120 mc runs, 82 trip runs, and the read, fuses, resistances, patterns and powerdown decks ran through. The noise figure is the output noise at the latch input over 1 kHz to 100 MHz, referred through the smaller of the 1 kHz gain and the strobe gain, an estimate from .noise.

The supply current is that of the analog path and the kit cells, because d_cosim draws no current. The flow's power report gives the controller's own: 44.0 uW at 1.2 V and 10 MHz, or 36.7 uA, with every net but the clock toggling once in four cycles. The part as a whole therefore draws about 147 uA while reading, within the 160 uA row, which judges the analog figure. In power-down the bench adds the leakage of the controller as kit cells (an op point of its synthesised netlist, held in reset with the clock high), 5.60 uA at fast_hot, to the read path's 0.86 uA, so the stretch row is unmet at 6.46 uA. `signoff/pending` lists it with the other open items, among them the inputs' leakage difference with Rcal selected (12.3 nA sigma at fast_hot over the 20 mc seeds, against a budget of 10 nA) and the blocks and modes not built yet.

The yield model's bench (`model`) has no row of its own, so `signoff run` leaves it out, and the model's figures in the datasheet come from `signoff sim` of the same commit at the three corners, with the untrimmed offset and residue from this run's trip samples.

## Sign-off

The project needs the `signoff` command (installed on the design machines and in CI), which judges every row of the specification from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Running it

On a fresh machine that has ngspice 45 with d_cosim, Verilator, Icarus, Yosys, OpenROAD with its flow in `$FLOW_HOME`, Magic, Netgen, KLayout, `signoff` and the IHP kit under `$PDK_ROOT`, from the project root:

```
python3 -m pip install pytest numpy matplotlib
make typ test
```

The first installs the packages that the tests, the model and the plots import. The second builds the controller library and its gate netlist, draws the sense core, runs the read bench at typ on its extracted netlist and prints the trim code and the data, then runs the Python tests. `make check` is what CI runs: the build, the layout and its simulation netlist, pytest, the centroid check, `signoff run` on every configuration in `signoff/`, and `signoff/pending`. `make corners` runs the read bench at the three corners, `make mc` the calibrate-and-read bench with 20 fixed seeds at each corner, `make logic` the controller's bench, the reset test (failing on any failed check or unknown output), the cosim smoke deck and the flow, `make centroid` the centroid check of the drawn core, `make flow` the flow alone, and `make core` draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and core_gain) and reruns the read bench at typ on the extracted core.

`python3 -m etfuse.model --corner ss --seeds 2000` prints the model's read yield against sense margin at slow_cold (a corner's own name or its process, tt, ss or ff), with its parameters, where each came from, and the CPU time of its block runs and of its draws apart. With `--trip build/signoff/etfuse` it takes the untrimmed offset and the residue between calibration and the reads from the trip bench's samples of a sign-off run at the same corner, and adds the held-code column; without it the offset is the preamp's DC null and only the trimmed figures are printed. It runs its block simulations through `signoff sim`, about 3 minutes of one core on the machine of the CI run below, and `--plot FILE` writes the curve. The plots in `doc/` are drawn by `python3 doc/plots.py` (reruns of the read and preamp benches), `python3 doc/results_plots.py build/signoff/etfuse` (from a sign-off run) and `doc/layout_plot.py` (the klayout module, in `$PYTHON_EXE`).

## CPU time

The final `.ci/run`, on commit fe1e26e in a clean clone, took 42.6 minutes on 8 cores and 18,594 s of CPU (user and system time of every process, from `/usr/bin/time`). The budget is stated in units of one mc sample at the second cut's settings (commit 45ab351) on the same machine, because machines here differ by up to 4.5 times in speed. Measured side by side on this machine (typ, no mismatch, whole `signoff sim` process):

| run | second cut | this landing | ratio |
|---|---|---|---|
| one mc sample, alone (median of 2, in turn) | 135.5 s | 62.9 s | 0.464 |
| one trip sample, alone (median of 2, in turn) | 136.0 s | 66.6 s | 0.482 |
| one mc sample, eight sharing the machine (mean of 8) | 166 s | 84.5 s | 0.509 |

The CI run, like the last landing's 227 units (9.72 h against its own in-run mean of 154 s), runs eight simulations at a time, so its unit is the loaded one: 18,594 s is 112 units of 166 s, against a budget of 114. Against the unloaded sample of 135.5 s it would be 137 units, over the budget. Two earlier whole runs of the same netlist and settings (commits a363363 and c37270e, which differ from fe1e26e only in documents and tests) took 16,013 s and 16,662 s (96.5 and 100.4 units) with the same figures and verdicts, so the spread between runs is the machine's, and the budget holds with little room on this machine. The savings come from four changes: ngspice's default trtol of 7 in place of the 1 that XSPICE devices force, trapezoidal integration in the transient decks at the same reltol of 1e-4, the simulation netlist of the core with its 34 shorted dummies dropped and its wide fingers merged (88 instances of Magic's 150), and the trim bench's DC searches (design notes, "Simulation cost").

The table below gives one core's time for each bench in that final CI run, drawn up by `python3 doc/cpu_table.py build/signoff/etfuse 166` from its run folders: a deck run counts from its deck file to the last write of its log, and the trip, trim, patterns and flow benches print their own CPU. Units are those of 166 s.

| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample | units |
|---|---|---|---|---|---|---|
| flow | 1 | 0 | 3.0 min | 181 s | 181 s | 1.1 |
| fuses | 3 | 3 | 4.4 min | 88 s | 93 s | 1.6 |
| logic | 1 | 0 | 0.0 min | 0 s | 0 s | 0.0 |
| mc | 120 | 120 | 172.9 min | 86 s | 101 s | 62.5 |
| noise | 3 | 3 | 1.1 min | 23 s | 26 s | 0.4 |
| patterns | 1 | 2 | 2.6 min | 154 s | 154 s | 0.9 |
| powerdown | 1 | 2 | 1.9 min | 114 s | 114 s | 0.7 |
| preamp | 1 | 1 | 0.1 min | 9 s | 9 s | 0.1 |
| read | 3 | 3 | 4.8 min | 96 s | 103 s | 1.7 |
| reset | 1 | 0 | 0.0 min | 2 s | 2 s | 0.0 |
| resistances | 3 | 3 | 4.1 min | 82 s | 85 s | 1.5 |
| trim | 3 | 6 | 1.6 min | 32 s | 41 s | 0.6 |
| trip | 60 | 82 | 108.4 min | 108 s | 159 s | 39.2 |
| all benches | | | 5.08 h | | | 110.3 |

The rest of the run is the build, the layout, pytest, the centroid check, signoff/core.toml and the planted faults (the reversed select bus reruns the read bench at typ, the DAC fault the trim bench at three corners). The model bench is not run by `signoff run`, because no row reads it. A trip sample takes one run when calibration ends at code 16 (38 of 60 samples) and two otherwise.
