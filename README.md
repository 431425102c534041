# etfuse

etfuse is the self-calibrating eFuse read path of an industrial motor-control chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). At power-up it trims its own comparator offset against a calibration resistor, then reads eight trim fuses at a 6 mV sense margin and raises `valid`. A misread corrupts every trim on the chip, so the margins over corners and mismatch are the product.

```
 vdd ─┬──────────────┬───────────────────────┐
      │ bias         │                       │
 ibias┤ cascoded     ├─ iref ─ nref ─ Sd ─ Rref ─ vss        (Sd: dummy switch, always on)
      │ PMOS mirror  ├─ ifus ─ ncom ─┬─ S0..S7 ─ fuse<7:0> ─ (bench fuses) ─ vss
      │              │               └─ S8 ─ Rcal ─ vss       (Rcal = Rref, rppd 2.5 x 77 um)
      │              ├─ vtail, pbias
      └──────────────┘
  ncom ─ inp ┐                          ┌─ out ───┐
             ├ preamp (PMOS pair,  ─────┤         ├─ latch (PMOS StrongARM + NOR SR) ─ q
  nref ─ inn ┘  NMOS mirror load)       └─ diode ─┘
                   dac: code<4:0>, round steer unit currents between out and diode
  controller (SystemVerilog in d_cosim): clk, rst_n, q, pd, trim_ovr, trim_in<4:0>
       -> sel<8:0>, code<4:0>, round, cmp_en, pd_a, valid, data<7:0>, cal_err
```

The circuits are hand-written SPICE in `spice/`, one block a file. The controller is `rtl/etfuse_ctrl.sv` and runs inside ngspice through d_cosim and Verilator. The benches are plain ngspice decks in `benches/` and two Python command benches (`etfuse/trip.py`, `etfuse/trim.py`). The design is described in `doc/datasheet.rst`, the plan review in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the sign-off run named in the last column. `signoff run signoff/etfuse.toml` is the CI run of this landing; `signoff sim` runs are single benches at one corner.

RESULTS_TABLE

The supply current is that of the analog path and the kit cells. d_cosim draws no supply current, so the controller's own current is not in it; it will come from the flow's power report once the flow is built.

## Sign-off

The project needs the `signoff` command (installed on the design machines and in CI), which judges every row of the specification from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. This landing ends at SIGNOFF OPEN: every item that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Running it

On a fresh machine that has ngspice 45 with d_cosim, Verilator, Icarus, `signoff` and the IHP kit under `$PDK_ROOT`, from the project root:

```
python3 -m pip install pytest
make typ test
```

The first installs the one package the tests need. The second builds the controller library, runs the read bench at typ and prints the trim code and the data, then runs the Python tests. `make check` is what CI runs: the build, pytest, `signoff run` on every configuration in `signoff/`, and `signoff/pending`. `make corners` runs the read bench at the three corners, `make mc` the calibrate-and-read bench with 20 fixed seeds at each corner and `make logic` the controller's bench and the cosim smoke deck. `make core` is not built yet and fails with that message. The plots in `doc/` are drawn by `python3 doc/plots.py`, which needs matplotlib.

## CPU time

CPU_TABLE
