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
| function_typ | bits | at most 0 | 0 | - | - | one run |
| function | bits | at most 0 | 0 | 0 | 0 | one run |
| power_up | us | at most 10 | 5.05 | 5.05 | 5.05 | one run |
| supply_current | uA | at most 160 | 109.3 | - | - | one run |
| bits_6mv | bits | at most 0 | 0 (19 of 20) | 0 (19 of 20) | 0 (20 of 20) | worst of the seeds that ran |
| offset_trimmed | mV | at most 2 | 0.87 (20 of 20) | 1.08 (18 of 20) | 1.89 (20 of 20) | worst of the seeds that ran |
| offset_untrimmed | mV | reported, stretch | 0.79 | 0.76 (18 of 20) | 1.38 | worst of the seeds that ran |
| trim_reach | mV | at least 15 | 20.4 | 18.0 | 24.6 | one run |
| model_step | % | at most 10 | not built | not built | not built | the model is pending |
| preamp_gain | dB | at least 30 | - | 31.8 | - | one run |
| noise | uV rms | at most 400 | 1420 | 1288 | 1637 | one run, unmet |
| bits_3mv | bits | at most 0, stretch | 0 (20 of 20) | 0 (19 of 20) | 0 (20 of 20) | worst of the seeds that ran |
| powerdown_current | uA | at most 1, stretch | - | - | 1.46 | one run, unmet |
| logic_bench | failures | at most 0 | 0 of 566 checks | - | - | one run |
| reset_test, setup_slack, hold_slack, route_violations | | | not built | | | pending |

Every figure is from the schematic, in the `signoff run signoff/etfuse.toml` that `.ci/run` made in a clean clone of this landing's sources. That run ended at SIGNOFF FAIL, because the missing seeds of bits_6mv and offset_trimmed were not in `signoff/pending` yet. They are listed there now, and every other failing item was listed already, so the same run is expected to end at SIGNOFF OPEN; it has not been run again. Where a seed is missing, its run stopped with "timestep too small" at a clock edge and gave no figure (doc/design_notes.rst). The trim step from the trim bench is 1.20, 1.37 and 1.64 mV at slow_cold, typ and fast_hot. The noise figure is ngspice's input-referred total from 1 kHz to 100 MHz, an estimate from .noise; the same output noise referred through the gain at 1 kHz is 76 to 94 uV.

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

The times below are those of one core for each bench in the CI run of this landing, on 8 cores with eight runs at a time, so a run takes longer than it would alone. The whole `.ci/run` took 61 minutes (7.9 h of CPU), against the plan's 40 minutes and 5.4 h and the 30-minute aim. The trip bench is the longest item: 3 to 10 runs a sample, because the untrimmed search at code 16 adds four runs whenever calibration ends elsewhere, and the leading fuse costs an eighth of each run.

| bench | runs | CPU time, all runs | mean a run | longest run | plan |
|---|---|---|---|---|---|
| read | 3 | 4 min | 76 s | 80 s | 61 s a run (5.1 us at 12 s/us) |
| mc | 120 | 145 min | 72 s | 99 s | about 45 s a run |
| trip | 60 | 302 min | 302 s | 530 s | about 200 s a sample |
| trim | 3 | 30 min | 598 s | 609 s | not budgeted |
| preamp | 1 | 0 min | 4 s | 4 s | not budgeted |
| noise | 3 | 0 min | 4 s | 4 s | not budgeted |
| powerdown | 1 | 1 min | 78 s | 78 s | not budgeted |
| logic | 1 | 0 min | 0 s | 0 s | not budgeted |
| all | | 8.0 h | | | 5.4 h |

