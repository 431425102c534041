# etfuse

etfuse is the self-calibrating eFuse read path of an industrial motor-control chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). At power-up it trims its own comparator offset against a calibration resistor, then reads eight trim fuses at a 6 mV sense margin and raises `valid`. A misread corrupts every trim on the chip, so the margins over corners and mismatch are the product.

```
 vdd ─┬──────────────┬──────────────────────┐
      │ bias         │                      │
 ibias┤ cascoded     ├─ iref ─ nref ─┬─ Sd ─ Rref ─ vss          (Sd: dummy switch, always on)
      │ PMOS mirror  │               └─ L0..L7 ─ vss             (off copies of a mux switch)
      │              ├─ ifus ─ ncom ─┬─ S0..S7 ─ fuse<7:0> ─ (bench fuses) ─ vss
      │              │               └─ S8 ─ Rcal ─ vss          (Rcal = Rref, rppd 2.5 x 77 um)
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

The circuits are hand-written SPICE in `spice/`, one block a file. The sense core (`spice/core.spice`) is drawn by one Magic script, `layout/core.tcl`, and every bench simulates its extracted netlist. The controller is `rtl/etfuse_ctrl.sv` and runs inside ngspice through d_cosim and Verilator. The benches are plain ngspice decks in `benches/` and two Python command benches (`etfuse/trip.py`, `etfuse/trim.py`) that bisect the trip point inside one run. The design is described in `doc/datasheet.rst`, the plan review in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

| row | unit | limit | typ | slow_cold | fast_hot | figure |
|---|---|---|---|---|---|---|
| function_typ | bits | at most 0 | 0 | - | - | one run, 0x2B |
| function | bits | at most 0 | 0 | 0 | 0 | one run, 0x2B |
| fuses (the project's own) | bits | at most 0 | 0 | 0 | 0 | one run, 0x96 with intact and open fuses |
| power_up | us | at most 10 | 5.00 | 5.00 | 5.00 | one run |
| supply_current | uA | at most 160 | 109.6 | - | - | one run |
| bits_6mv | bits | at most 0 | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds, 0x4D |
| offset_trimmed | mV | at most 2 | 0.94 | 1.34 | 1.19 | worst of 20 seeds |
| offset_untrimmed | mV | reported, stretch | 1.42 | 0.93 | 3.28 | worst of 20 seeds |
| trim_reach | mV | at least 15 | 20.6 | 18.0 | 24.8 | one run |
| model_step | % | at most 10 | not built | not built | not built | the model is pending |
| preamp_gain | dB | at least 30 | - | 31.8 | - | one run |
| noise | uV rms | at most 400 | 120 | 110 | 142 | one run |
| bits_3mv | bits | at most 0, stretch | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds |
| powerdown_current | uA | at most 1, stretch | - | - | 1.48 | one run, unmet |
| logic_bench | failures | at most 0 | 0 of 670 checks | - | - | one run |
| core_gain (signoff/core.toml) | dB | at least 30 | - | 31.8 | - | one run |
| reset_test, setup_slack, hold_slack, route_violations | | | not built | | | pending |

Every figure comes from the `signoff run` of `signoff/etfuse.toml` and `signoff/core.toml` that `.ci/run` made in a clean clone of this landing's sources, with only `../shared` beside it and an empty HOME. Every bench simulated the sense core's extracted netlist (Magic, capacitance only) inside the schematic bias, reference and mux; signoff labels such rows "on the schematic" because those three blocks are not drawn. signoff/etfuse.toml ended at SIGNOFF OPEN, with only the items of `signoff/pending` failing, and signoff/core.toml at SIGNOFF PASS (no DRC error, an LVS match, 824 fF of wiring, core_gain 31.8 dB at slow_cold). Every transient ran through: 120 mc runs, 89 trip and 11 trim runs, and the read, fuses, powerdown and noise decks. The trim step from the trim bench is 1.38, 1.20 and 1.65 mV at typ, slow_cold and fast_hot. The noise figure is the output noise at the latch input over 1 kHz to 100 MHz, referred through the smaller of the 1 kHz gain and the strobe gain, an estimate from .noise; ngspice's input-referred total is printed beside it. Both planted faults were caught: the reversed select bus fails function_typ, and the input-pair finger wired to the other input fails LVS.

The supply current is that of the analog path and the kit cells. d_cosim draws no supply current, so the controller's own current is not in it; it will come from the flow's power report once the flow is built.

## Sign-off

The project needs the `signoff` command (installed on the design machines and in CI), which judges every row of the specification from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Running it

On a fresh machine that has ngspice 45 with d_cosim, Verilator, Icarus, Magic, Netgen, KLayout, `signoff` and the IHP kit under `$PDK_ROOT`, from the project root:

```
python3 -m pip install pytest
make typ test
```

The first installs the one package the tests need. The second builds the controller library, draws the sense core, runs the read bench at typ on its extracted netlist and prints the trim code and the data, then runs the Python tests. `make check` is what CI runs: the build, the layout, pytest, `signoff run` on every configuration in `signoff/`, and `signoff/pending`. `make corners` runs the read bench at the three corners, `make mc` the calibrate-and-read bench with 20 fixed seeds at each corner, `make logic` the controller's bench and the cosim smoke deck, and `make core` draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and core_gain) and reruns the read bench at typ on the extracted core. The plots in `doc/` are drawn by `python3 doc/plots.py` (matplotlib) and `doc/layout_plot.py` (the klayout module, in `$PYTHON_EXE`).

## CPU time

The times below are those of one core for each bench in the CI run of this landing, on 8 cores with eight runs at a time, drawn up by `python3 doc/cpu_table.py build/signoff/etfuse` from its run folders. The whole `.ci/run` took 16.1 minutes and 2.03 h of CPU (user and system time of every process), against the plan's 3 h; on a 2-core machine that is about 62 minutes if the runs divide evenly between the cores. Every deck keeps reltol at 1e-4, because looser settings moved the margins at the strobe by more than 20 uV on the extracted core (doc/design_notes.rst).

| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample | plan |
|---|---|---|---|---|---|---|
| mc | 120 | 120 | 65.8 min | 33 s | 35 s | 75 min |
| trip | 60 | 89 | 45.9 min | 46 s | 61 s | 50 min |
| trim | 3 | 11 | 4.5 min | 90 s | 98 s | 12 min |
| read | 3 | 3 | 1.8 min | 37 s | 37 s | 8 min with fuses, powerdown, preamp and noise |
| fuses | 3 | 3 | 1.7 min | 34 s | 34 s | |
| powerdown | 1 | 1 | 0.6 min | 37 s | 37 s | |
| noise | 3 | 3 | 0.3 min | 5 s | 6 s | |
| preamp | 1 | 1 | 0.0 min | 2 s | 2 s | |
| logic | 1 | Icarus | 0.0 min | 0 s | 0 s | 10 min with build, pytest and faults |
| all benches | | | 2.01 h | | | 2.75 h |

The rest of the 2.03 h is the build, the layout, pytest, the planted faults (one read at typ and one LVS) and signoff/core.toml, which took about a minute together. A trip sample takes one run when calibration ends at code 16 (31 of 60 samples) and two otherwise.
