# etfuse

etfuse is the self-calibrating eFuse read path of an industrial motor-control chip on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). At power-up it trims its own comparator offset against a calibration resistor, then reads eight trim fuses at a 6 mV sense margin and raises `valid`. A misread corrupts every trim on the chip, so the margins over corners and mismatch are the product.

```
 vdd ─┬──────────────┬──────────────────────┐
      │ bias (drawn) │                      │
 ibias┤ cascoded     ├─ iref, 2 units ─ nref ─┬─ Sd ─ Rref ─ vss       (Sd: copy of an on T-switch)
      │ PMOS mirror  │                        └─ L0..L7 ─ vss          (off copies of a first half)
      │ of 10 uA     ├─ ifus, 1, 2 or 4 units ─ ncom ─┬─ S0..S7 ─ fuse<7:0> ─ (bench fuses) ─ vss
      │ units        │  (imode0, imode0b, imode1b)    └─ S8 ─ Rcal ─ vss     (Rcal = Rref, rppd)
      │              │     front end (drawn): Sd, Rref, L0..L7, S0..S8, Rcal, clamps on ncom and nref
      │              ├─ vtail, pbias
      └──────────────┘
  ncom ─ inp ┐                         ┌─ out ───┬─ Seq ─┐
             ├ preamp (PMOS pair, ─────┤         │       ├─ latch (PMOS StrongARM + NOR SR) ─ q
  nref ─ inn ┘  NMOS mirror load)      └─ diode ─┴───────┘
                  dac: code<4:0>, round ─ steers unit currents between out and diode
  sense core (drawn): preamp, dac, latch, Seq
  controller (SystemVerilog in d_cosim): clk, rst_n, q, pd, trim_ovr, trim_in<4:0>, margin<1:0>
       -> sel<8:0>, code<4:0>, round, cmp_en, eq, pd_a, imode<1:0>, valid, data<7:0>, cal_err
```

The circuits are hand-written SPICE in `spice/`, one block a file. The three analog blocks are drawn by Magic scripts in `layout/` (`core.tcl`, `bias.tcl`, `front.tcl`, on shared helpers in `lib.tcl`), each with its own sign-off configuration (`signoff/core.toml`, `bias.toml`, `front.toml`) and a LEF abstract written beside its GDS, with every pin on one stub at the block's edge and Metal1 to Metal5 obstructed over the block (`tests/test_lef.py`). `etfuse/wires.py` computes the wire resistance of the drawn read paths from the GDS, since the extraction is capacitance only. Every bench simulates their extracted netlists, with shorted dummies dropped and wide parallel fingers merged by `etfuse/fingers.py`. `python3 -m etfuse.centroid --cell CELL` checks each drawn block from a flat extraction: in the core, the input pair, the load and every DAC bit are common-centroid with dummies at their ends and the latch's matched pairs mirror about its tail; in the bias, the reference units, the fuse units and the diode share the mirror array's centre with a dummy at each end; in the front end, Rref's and Rcal's strips share their centroid between dummy strips and the copies on nref sit beside their switches on ncom. The controller is `rtl/etfuse_ctrl.sv`. It runs inside ngspice through d_cosim and Verilator, and goes through the kit's stock OpenROAD flow (`flow/`). The benches are plain ngspice decks in `benches/` and Python command benches in `etfuse/`: the trip bench bisects the trip point inside one run, the margin bench does the same in each margin mode, the latch bench forces the latch's inputs and bisects its own trip point, the trim bench finds DC trip points of the front end and core with the code held, the model bench runs the yield model's block simulations, and the power-down bench adds the controller's leakage as kit cells. The design is described in `doc/datasheet.rst`, the plan reviews in `doc/design_review.rst` and the failures met on the way in `doc/design_notes.rst`.

## Results

| row | unit | limit | typ | slow_cold | fast_hot | figure |
|---|---|---|---|---|---|---|
| function_typ | bits | at most 0 | 0 | - | - | one run, 0x2B |
| function | bits | at most 0 | 0 | 0 | 0 | one run, 0x2B |
| fuses (the project's own) | bits | at most 0 | 0 | 0 | 0 | one run, 0x96 with intact and open fuses |
| fixed_resistances (the project's own) | bits | at most 0 | 0 | 0 | 0 | one run, 0xA9 with 3.0, 7.0 and 9.0 kohm, intact and open fuses |
| offset_open_fuses (the project's own) | mV | at most 2 | - | - | 0.31 | one run |
| supply_step (the project's own) | bits | at most 0 | - | 0 | 0 | one run, 0x4D with 50 mV steps in calibration and in the reads |
| margin_high (the project's own) | % | at most 5 | 0.60 | 0.85 | 1.53 | one run, trip at 16.10, 17.58 and 14.92 kohm against 2 Rcal |
| margin_low (the project's own) | % | at most 5 | 2.07 | 2.64 | 2.62 | one run, trip at 3.92, 4.24 and 3.58 kohm against Rcal/2, each below it |
| power_up | us | at most 10 | 5.10 | 5.10 | 5.10 | one run |
| supply_current | uA | at most 160 | 110.3 | - | - | one run, analog path and kit cells, ibias 10 uA |
| bits_6mv | bits | at most 0 | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds, 0x4D |
| offset_trimmed | mV | at most 2 | 1.31 | 1.21 | 1.53 | worst of 20 seeds (fifth cut: 0.88, 0.88, 1.08) |
| offset_untrimmed | mV | reported | 1.22 | 1.22 | 1.29 | worst of 20 seeds (fifth cut: 0.98, 1.00, 1.05) |
| residue, calibration to reads | mV | half a step, reported | -0.62 to 0.71 | -0.60 to 0.55 | -0.54 to 0.92 | 20 seeds; half steps 0.66, 0.58, 0.78, so one fast_hot seed lies beyond half a step |
| latch_offset (the project's own) | mV | at most 0.5 | 0.106 | 0.073 | 0.239 | sigma of 20 seeds of the latch's offset over the strobe gain |
| latch_decision (the project's own) | ns | at most 5 | 3.06 | 4.52 | 2.62 | worst of 20 seeds, q rising or falling, 2 mV past the latch's trip |
| read threshold (printed) | kohm | stated | 7.95 to 8.04 | 8.67 to 8.74 | 7.32 to 7.40 | trip_kohm over 20 seeds; the wires move it by under 4 ohm |
| trim_reach | mV | at least 15 | 20.0 | 17.3 | 23.6 | one run, DC trip points |
| model_step | % | at most 10 | 0.31 | 0.34 | 0.33 | worst of the whole range and each half |
| preamp_gain | dB | at least 30 | - | 31.8 | - | one run |
| noise | uV rms | at most 400 | 114 | 103 | 135 | one run, estimate from .noise |
| bits_3mv | bits | at most 0, stretch | 0 (20 of 20) | 0 (20 of 20) | 0 (20 of 20) | worst of 20 seeds |
| powerdown_current | uA | at most 1, stretch | - | - | 2.64 | one run, unmet: analog path and controller leakage |
| logic_bench | failures | at most 0 | 0 of 3938 checks | - | - | one run |
| reset_test | unknown outputs | at most 0 | 0 of 5599 samples | - | - | RTL and synthesised netlist, 28 reset checks, 24 result checks |
| setup_slack | ns | at least 0 | 3.39 | - | - | routed, slow Liberty (1.08 V, 125 C), 5 % derate |
| hold_slack | ns | at least 0 | 0.113 | - | - | routed, fast Liberty (1.32 V, -40 C), 5 % derate |
| route_violations | | at most 0 | 0 | - | - | detailed route, 384 cells |
| core_gain (signoff/core.toml) | dB | at least 30 | - | 31.8 | - | one run |
| bias_settle (signoff/bias.toml) | ns | at most 800 | 560 | 467 | 583 | one run, worst of ibias 9, 10 and 11 uA with 1 pF on its pin and 40 fF on each input; branches within 0.1 %, vtail within 1 mV |
| front_settle (signoff/front.toml) | ns | at most 100 | 80.0 | 89.9 | 72.4 | one run, worst of ibias 9, 10 and 11 uA with 1 pF and 40 fF on each input, of the steps from an open fuse (this one) and from an intact one (73.2, 81.2, 66.1 ns) |
| read-path wires (the project's own, make wires) | ohm | at most 10 | 3.9 | - | - | no corner: worst fuse path against the Rcal path at 125 C and the metal's maximum sheet, drawn front end (fuse 7, -3.9 ohm) |
| bias source wiring (the project's own, make wires) | ppm | at most 770 | 74 | - | - | no corner: the branch ratio error from the units' source drops at the hot maximum sheet, with slow_cold's gm/Id (-74 ppm) |
| trimmed offset, 99.9 % (the plan's budget, model) | mV | at most 2 | 1.784 | 2.025 | 1.691 | python3 -m etfuse.model --seeds 2000 --draws 100, unmet at slow_cold |

Every figure comes from the `signoff run` of `signoff/etfuse.toml`, `core.toml`, `bias.toml` and `front.toml` that `.ci/run` made in a clean clone of commit f914021, with only `../shared` beside it and an empty HOME, except the fifth cut's figures in brackets, which come from that cut's CI run, and the model's 99.9 % points, which `python3 -m etfuse.model --draws 100` gave on commit a87beb6, whose blocks are this commit's. Every analog bench simulated the extracted netlists of the three drawn blocks (Magic, capacitance only, with shorted dummies dropped and parallel fingers merged); signoff labels a row "on the schematic" where a deck also holds kit standard cells, which have no layout of their own. All five configurations, with `etfuse64.toml`, ended at SIGNOFF PASS, and every row of the specification was met but the stretch powerdown row. All eleven planted faults were caught: the reversed select bus failed function_typ, the SAR kept its trial bits on the wrong sense of q and failed logic_bench, the DAC's MSB with half its unit fingers failed trim_reach, the input-pair finger wired to the other input failed LVS, the pair drawn A B A B, the load drawn A A B B, two rows of one DAC half exchanged and Rcal's strips drawn beside Rref's each failed the project's centroid check while DRC and LVS passed, fuse 3's wire drawn 0.3 um wide failed the wire check while DRC and LVS passed, and etfuse64's two faults failed their rows. Four read-family runs stopped with "timestep too small" under trapezoidal integration (mc/fast_hot_margin_0.003_sample_3, trip/fast_hot_sample_7, trip/slow_cold_sample_9, trip/typ_sample_19), and each ran through on its one rerun with gear. The noise figure is the output noise at the latch input over 1 kHz to 100 MHz, referred through the smaller of the 1 kHz gain and the strobe gain, an estimate from .noise. Against the fifth cut the trimmed offsets spread more (worst 1.31, 1.21 and 1.53 mV against 0.88, 0.88 and 1.08 mV), as the model's calibration input does with the new netlists' draws, and one fast_hot seed ends 0.92 mV from its calibration input, beyond half a step (0.78 mV), which the decisions' noise (135 uV at fast_hot) can give.

The read paths are drawn to a wire budget, since the extraction is capacitance only. The front end puts the calibration slot in the middle of the mux row under the ncom pin, runs ncom on a 1 um track and the fuse wires, Rcal's run and its return on 1.5 um Metal2 with ten cuts or more at every joint, and the project's wire check (`make wires`) finds every fuse path within 3.9 ohm of the Rcal path at 125 C and the metal's maximum, against 10 ohm; the fifth cut's drawing was 194 to 259 ohm off. Every pin of the three drawn blocks sits on one stub at the block's edge, and their abstracts obstruct Metal1 to Metal5 over the whole block. Both settle benches run at the pin conditions the datasheet states (ibias 9 to 11 uA with 1 pF on its pin, 40 fF of wire on each input). The bias precharges pbias from a replica for about 70 ns after pd falls, and the front end's second halves are 18u and its clamps gated by vss. The bias's units stay 8u/4u, since 16u/8u units took 1.59 us to settle even with the precharge; their branch match (about 0.2 % sigma) moves the calibration input and so the trimmed offsets, and not the read threshold in resistance. Rref and Rcal are strips of 3.25u x 49.92u, the largest that keep front_settle within its 90 ns aim. The model's 99.9 % point of the trimmed offset (100 mismatch draws) is 2.025 mV at slow_cold, 1.784 mV at typ and 1.691 mV at fast_hot, against the plan's 2 mV, which stays open in `signoff/pending`. The margin modes move only the reads' fuse current, to 10 or 40 uA (rows margin_high and margin_low). The supply-step bench steps vdd by 50 mV in 10 ns just before the last calibration trial and before a read.

The supply current is that of the analog path and the kit cells, because d_cosim draws no current. The flow's power report gives the controller's own: 51.4 uW at 1.2 V and 10 MHz, or 42.8 uA, with every net but the clock toggling once in four cycles, and 36.4 uW (30.3 uA) after valid, where only the clock runs. The part as a whole therefore draws about 153 uA while reading with ibias at 10 uA, within the 160 uA row, which judges the analog figure at typical, and about 164 uA with ibias at 11 uA, the top of its stated range, since every analog branch scales with it. Units 2 and 3 of the fuse branch are off except in the low-threshold reads, since running them into a dump in every read would put the part at about 172 uA. In power-down the bench adds the leakage of the controller as kit cells to the read path's 0.79 uA. The sequencer now sits behind a thick-oxide header and the results in retention latches, so the controller's share at fast_hot is 1.85 uA (6.10 uA with the whole controller on vdd), and the stretch row is unmet at 2.64 uA. The attempts are in the design notes ("Power-down with the sequencer behind a header") and in `doc/powerdown_attempts.rst`. `signoff/pending` lists this row with the other open items, among them the inputs' leakage difference with Rcal selected (12.3 nA sigma at fast_hot in the fourth cut's run, which the decks of the drawn front end can no longer probe) and etfuse64.

The yield model's bench (`model`) and the transient end-code bench (`trim_transient`) have no row of their own, so `signoff run` leaves them out. The model's figures in the datasheet come from `python3 -m etfuse.model --trip` at the three corners on the commit after it, which keeps ngspice's standard error apart in the deck runner (design notes, "The deck runner's merged output"), with the untrimmed offset and residue from this run's trip samples.

## etfuse64

etfuse64 is the next product of the family: 64 fuses inside the IP, programmed once at test through a 3.3 V path (vqps) and read at every power-up by etfuse's self-calibrating read path. It reuses etfuse's drawn bias and sense core unchanged and adds the fuse array with its row and column circuits, a reference and three calibration legs whose series devices copy a fuse's own, and a controller that reads 64 bits, programs one fuse at a time and verifies it with a read at the high margin threshold. This first cut is schematic: the new blocks are hand-written netlists in `spice/` (`efuse`, `fusecell`, `column`, `wellswitch`, `rowdriver`, `array64`, written by `spice/array64.py`, `refcal64` and the top `etfuse64`), and nothing of the array is drawn yet. The controller is `rtl/etfuse64_ctrl.sv`. `signoff/etfuse64.toml` judges it at five corners (typ, slow_cold, fast_hot, slow_hot and sf_cold, each with its own vqps: 3.1, 3.0, 3.2, 3.0 and 3.2 V, within the 3.0 to 3.2 V that keeps the 3.3 V devices 100 mV under their rating), and the datasheet's second part describes it. Programming is a four-phase handshake of prog_go and prog_done that the controller enforces (datasheet, Program sequence).

```
 vqps ─┬─ well switch ─ vmax = max(vdd, vqps)   (PMOS n-wells only)
       │
       ├─ Pc0..Pc7 (hv PMOS mirror output, 13.5 mA from 135 uA while its column is programmed, the reference a few hundred ns after col_prog; gate pulled to vqps otherwise)
       │     │
       │    bl_c ─┬─ link(r,c) ─ f ─┬─ Mp (hv NMOS, gate wlp_r) ─ program return (vss while programming, vdd in reads)
       │          │                 └─ Mr (hv NMOS, gate wlr_r) ─ read return ─ vss    64 cells, r, c = 0..7
       │          ├─ pull-down (hv NMOS, on unless the column is read or programmed)
       │          └─ Mi_c (hv NMOS, gate at vdd) ─ rd_c ─ Sc_c (T-switch, csel<c>) ─┐
       │                                                                          ncom ── core ── q
  legs 8, 9, 10: ncom ─ T-switch (csel<8..10>) ─ Mi copy ─ mean wire ─ Rcal, 2 Rcal, Rcal/2 ─ Mr copy ─ vss
  reference:     nref ─ Sd (on) ─ Mi copy ─ Rref ─ Mr copy ─ vss
  row drivers:   wlp_r = vqps while the row is programmed (level shifter on vqps, vdd detector); wlr_r = vdd while read
  bias and sense core: etfuse's, drawn and extracted; the fuse branch gives 10, 20 or 40 uA by margin mode
  controller (SystemVerilog in d_cosim): clk, rst_n, q, pd, trim_ovr, trim_in<4:0>, prog_en, prog_go, addr<5:0>, margin<1:0>
       -> wlr<7:0>, wlp<7:0>, col_prog<7:0>, csel<10:0>, code<4:0>, round, cmp_en, eq, pd_a, imode<1:0>,
          valid, cal_err, prog_done, prog_ok, data<63:0>
```

| row | unit | limit | typ | slow_cold | fast_hot | slow_hot | sf_cold | figure |
|---|---|---|---|---|---|---|---|---|
| array_function_typ | bits | at most 0 | 0 | - | - | - | - | one run: preset pattern, fuse 63 programmed and verified, then a read of all 64 |
| array_function | bits | at most 0 | 0 | 0 | 0 | 0 | 0 | the same run at each corner |
| power_up (the project's own) | us | at most 20 | 17.90 | 17.90 | 17.90 | 17.90 | 17.90 | reset release to valid, plus 1.5 us from the supplies to reset release |
| program_verify (the project's own) |  | at least 1 | 1 | 1 | 1 | 1 | 1 | prog_ok after fuse 63's pulse in the array run, its link blown to 1.07 times 2 Rcal, read on the rise of prog_done after a pulse of 8 mA or more for 1 us or more |
| program_current (the project's own) | us | at least 4 | 4.84 | 4.82 | 4.74 | 4.65 | 4.85 | time of fuse 63's 5 us pulse at 10 mA or more, 200 ohm link, ibias 9 uA, hot wires with their vias and contacts, blow model off |
| program_peak (the project's own) | mA | at most 20 | 15.81 | 14.54 | 16.59 | 13.95 | 15.13 | largest current of either pulse, fuse 0 with a 50 ohm link and ibias 11 uA; 17.17 mA at ff, 1.32 V, -40 C (program_peak_cold) |
| program_window_low, program_window_high (the project's own) | mA | at least 10, at most 20 | - | - | 18.49 | 10.36 | - | three sigma of 20 seeds from the mean: fuse 63 at 200 ohm and 9 uA at slow_hot (below), fuse 0 at 50 ohm and 11 uA at ff, 1.32 V, -40 C (above, in the fast_hot column) |
| program_disturb (the project's own) | uA | at most 100 | 73.8 | 46.6 | 84.0 | 41.1 | 51.5 | largest current through another fuse in the pulses, or any fuse in the read, the ramps and the DC sweep |
| thin_oxide_stress (the project's own) | V | at most 1.45 | 1.281 | 1.220 | 1.415 | 1.166 | 1.185 | largest voltage across two terminals of a thin-oxide device, pulses, ramps and DC sweep |
| hv_stress (the project's own) | V | at most 3.3 | 3.143 | 3.036 | 3.259 | 3.045 | 3.242 | largest gate-source or gate-drain voltage of a 3.3 V device from its own terminals, and each 3.3 V PMOS's gate against its well, pulses, ramps, read with vqps present and DC sweep |
| hv_stress_blown (the project's own) | V | at most 3.3 | 3.143 | 3.028 | 3.259 | 3.037 | 3.232 | the same for column 0, its cells and row 0's driver in the verify run, whose link blows |
| verify_normal_read (the project's own) |  | at least 1 | 1 | 1 | 1 | 1 | 1 | fuse 62 of the array run, a link preset to 10 kohm, its bit in the normal read |
| verify_rejects (the project's own) |  | at most 0 | 0 | 0 | 0 | 0 | 0 | prog_ok in the verify deck, whose pulse blows fuse 0 only to 10 kohm |
| margin_high_vqps0, margin_high_vqps (the project's own) | % | at most 5 | 0.125, 0.125 | 0.500, 0.500 | 0.125, 0.125 | 0.250, 0.250 | 0.058, 0.058 | trip against 2 Rcal, vqps at 0 V and at 3.2 V: the operating point's error plus a six-cycle read's shift after the worse neighbour, or that read's own error with its trim residue where larger |
| margin_low_vqps0, margin_low_vqps (the project's own) | % | at most 5 | 0.076, 0.076 | 0.125, 0.125 | 0.063, 0.063 | 0.085, 0.085 | 0.250, 0.250 | the same against Rcal/2 |
| read_settling (the project's own) | mV | at most 1 | 0.19 | 0.55 | 0.32 | 0.55 | 0.06 | largest move of a normal read's trip point after an intact and after a 50 kohm neighbour, against settled reads of the same column, code held from its calibration (readtrip) |
| read_settling_goal (the project's own, stretch) | mV | at most 0.5 | 0.19 | 0.55 | 0.32 | 0.55 | 0.06 | the same against the plan's goal, unmet at slow_cold and slow_hot |
| input_headroom (the project's own) | mV | at most 200 | 173.6 | 189.1 | 162.2 | 197.3 | 173.1 | highest input at a threshold |
| pattern_leakage (the project's own) | mV | at most 0.08 | - | - | 0.028 | - | - | trip move between every other fuse intact and open |
| wlp_rise (the project's own) | us | at most 1 | - | - | - | - | 0.178 | wlp within 50 mV of vqps after its input edge |
| wlp_off_ramp (the project's own) | mV | at most 100 | - | - | - | - | 0.92 | highest wlp while either supply ramps |
| path_mismatch (the project's own) | mV | at most 0.12 | - | 0.078 | 0.037 | - | - | sigma of 20 seeds of fuse 63's series drops against the normal leg's copies |
| path_mean (the project's own) | mV | -0.05 to 0.05 | - | -0.019 | -0.004 | - | - | mean of the same 20 seeds |
| logic_bench | failures | at most 0 | 0 of 995 checks | - | - | - | - | one run, with the datasheet's program steps over all 64 fuses, held, short and busy prog_go, and prog_en lows in a pulse |
| reset_test | unknown outputs | at most 0 | 0 | - | - | - | - | RTL and synthesised netlist, 30 reset checks, 24 result checks |
| setup_slack | ns | at least 0 | 3.453 | - | - | - | - | routed, slow Liberty, 5 % derate |
| hold_slack | ns | at least 0 | 0.109 | - | - | - | - | routed, fast Liberty, 5 % derate |
| route_violations | | at most 0 | 0 | - | - | - | - | detailed route, 1041 cells |

The table's figures come from the `signoff run` of `signoff/etfuse64.toml` that `.ci/run` made in a clean clone of commit 23613ef with only `../shared` beside it (schematic array blocks, etfuse's extracted bias and core). vqps is at 3.1 V at typ, 3.2 V at fast_hot and sf_cold and 3.0 V at slow_cold and slow_hot. The program bench runs fuse 63's pulse with ibias at 9 uA and fuse 0's at 11 uA, so program_current and program_peak are each taken at the worse end of ibias's range, and the window rows add 20 seeds of the column's mismatch at three sigma. The column's reference now turns on a few hundred ns after col_prog, once Mp conducts, so the pulse's edge no longer overshoots (program_peak equals fuse 0's steady current within 5 uA at every corner). program_disturb counts the read, whose wlr edges now take 15 to 23 ns. Its largest figure (84.0 uA at fast_hot, 67.6 uA in the CI run of commit 9e2ef3f) is now fuse 63's current at the end of its read in the program bench, whose column has the narrower Mi of this cut; we did not look further into the rise. A read starts with ncom tied to nref for the first half-cycle of its step, and clamps hold a blown read's ncom near 0.5 V, so read_settling is the largest move of a read's trip point after an intact and after a 50 kohm neighbour (readtrip bench, code 16). A read in a margin mode takes six cycles a step, and each margin row's figure is the larger of the operating point's error plus the shift of a transient read after either neighbour and that read's own error (margin bench, calibrated on the mode's leg, a resolution of 0.125 % of the target). `signoff/pending` lists the open items.

## Sign-off

The project needs the `signoff` command (installed on the design machines and in CI), which judges every row of the specification from the project's own benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that is not met or not built yet stands in `signoff/pending`, which CI prints.

## Running it

On a fresh machine that has ngspice 45 with d_cosim, Verilator, Icarus, Yosys, OpenROAD with its flow in `$FLOW_HOME`, Magic, Netgen, KLayout, `signoff` and the IHP kit under `$PDK_ROOT`, from the project root:

```
export MALLOC_PERTURB_=85
python3 -m pip install pytest numpy matplotlib
make typ test
```

Every ngspice run needs `MALLOC_PERTURB_=85` in its environment. ngspice's d_cosim compares each new output of the controller with memory that it never initialises (valgrind), and in its source as we read it an output whose first change equals what that memory held is dropped. With the variable set, glibc fills that memory with a pattern that is no output value (design notes, Runs that follow the deck's text). The Makefile and `.ci/run` export it and the project's deck runner sets it, so only a `signoff` command typed by hand, such as those below, needs the `export` line first. glibc does not fill memory that its thread cache hands back, so the variable is not a full guard. Every deck that runs a controller through d_cosim therefore checks each controller output at its bridge 100 ns before reset release and fails when one is away from its reset level, for example a high output that d_cosim never passed on and that its bridge holds at 0 V (`benches/reset_check.ngs`, with the node lists in `benches/etfuse_reset.ngs` and `benches/etfuse64_reset.ngs`).

The first installs the packages that the tests, the model and the plots import. The second builds the controller library and its gate netlist, draws the sense core, the bias and the front end, runs the read bench at typ on their extracted netlists and prints the trim code and the data, then runs the Python tests. `make -j4 check` is what CI runs: the build and the layouts with their simulation netlists side by side, pytest, the centroid checks, then `signoff run` on every configuration in `signoff/` side by side, each into its own log in `build/logs/`, which is printed whole in a fixed order: `etfuse64.toml` first, since its array runs are CI's longest, and the three drawn blocks and `etfuse.toml` under `nice -n 5`. It fails if any of them fails. While they run, `doc/cpu_sampler.py` records the CPU time of every ngspice process of CI's own session, and `doc/cpu_table.py` draws the CPU tables of each configuration's runs from that record, in units of the run's own mean mc run, followed by `signoff/pending`. `make corners` runs the read bench at the three corners, `make mc` the calibrate-and-read bench with 20 fixed seeds at each corner, `make logic` the controller's bench, the reset test (failing on any failed check or unknown output), the cosim smoke deck and the flow, `make centroid` the centroid checks of the three drawn blocks, `make wires` the wire check of the drawn read paths (`python3 -m etfuse.wires --cell front` prints each fuse path's wire and its shift against the Rcal path at 125 C and the metal's maximum and fails over 10 ohm, `--cell bias` the mirror units' source drops and the branch ratio error they make), `make flow` the flow alone, and `make core` draws the core, runs `signoff run signoff/core.toml` (DRC, LVS, extraction and core_gain) and reruns the read bench at typ on the extracted core.

For etfuse64, `make logic64` runs its controller's bench, its reset test and its flow, and `signoff sim signoff/etfuse64.toml array --corner typ` runs the array bench at typ: the preset pattern, the far-corner fuse programmed and verified, then a reset and a read of all 64 (about 48 minutes of one core on the machine of the CI run below, 2,860 s). Any other bench of `signoff/etfuse64.toml` runs the same way at any of its five corners. `python3 spice/array64.py` writes `spice/array64.spice` from the floor plan's figures in the script.

`python3 -m etfuse.model --corner ss --seeds 2000` prints the model's read yield against sense margin at slow_cold (a corner's own name or its process, tt, ss or ff) from 2000 drawn parts, with its parameters, where each came from, and the CPU time of its block runs and of its draws apart. Without `--seeds` it draws 200,000 parts, which the datasheet's 99.9 % margins use (about 3 s of draws). With `--trip build/signoff/etfuse` it takes the untrimmed offset and the residue between calibration and the reads (mean and spread) from the trip bench's samples of a sign-off run at the same corner, lists the samples whose calibration ran out of codes (cal_err 1) and leaves them out of the residue, and adds the held-code column; without it the offset is the preamp's DC null and only the trimmed figures are printed. It runs its block simulations through `signoff sim` in `build/model/CORNER` (or `--out FOLDER`) on the drawn blocks' netlists, which it builds first with `make layout` where any is missing, about 4 minutes of one core on the machine of the CI run below, with 20 mismatch draws for the calibration input and the offsets; `--draws 100` takes 100 (about 12 minutes), which the datasheet's 99.9 % points use, since 20 draws leave about 16 % on each sigma. `--plot FILE` writes the curve. The plots in `doc/` are drawn by `python3 doc/plots.py` (reruns of the read and preamp benches), `python3 doc/results_plots.py build/signoff/etfuse` (from a sign-off run) and `doc/layout_plot.py` (the klayout module, in `$PYTHON_EXE`).

## CPU time

The last `.ci/run` made here, on commit 23613ef in a clean clone with only `../shared` beside it, an empty HOME and CI=true, exited 0 after 108.6 minutes (6,518 s) on 8 cores and 50,265 s of CPU (user and system time of every process, from `/usr/bin/time`), with every configuration at SIGNOFF PASS. The CPU unit is timed inside the same run: it is the mean CPU of one of the 120 runs of etfuse's mc bench, which has not changed since commit 00757d0, and it was 73.64 s in this run against 67.82 s in the CI run of commit 49b6f19 and 30.15 s in that of commit 00757d0, so this machine is about 2.4 times slower than that one. The run took 682.6 units of CPU and 88.5 units of wall time, within the budget of the review of the ninth cut, at most 704 units of CPU (commit 00757d0's 21,225 s at its 30.15 s) and 95 units of wall time, which `doc/cpu_table.py` prints. The two cold 1.08 V array runs took 93.3 and 93.8 minutes of wall time, against the bench's 100-minute time-out, and CI as a whole took 108.6 of its 120 minutes (`signoff/pending`, ci_30_minutes). The array deck runs the XSPICE devices at a truncation tolerance of 2 at sf_cold and slow_cold and at the configuration's 7 at slow_hot, and the verify deck at 3 at the three 1.08 V corners (design notes, The 1.08 V corners' tolerances, second pass). Every ngspice run has `MALLOC_PERTURB_=85` in its environment (design notes, Runs that follow the deck's text).

`make check` starts `signoff/etfuse64.toml` first and the other configurations under `nice -n 5`, so etfuse64's five array runs, the run's longest, got about three quarters of a core each while etfuse's runs filled the rest. `doc/cpu_sampler.py` records the CPU of every ngspice process of CI's own session, and `python3 doc/cpu_table.py --cpu build/logs/ngspice_cpu.tsv build/signoff/etfuse64 build/signoff/bias build/signoff/core build/signoff/etfuse build/signoff/front` draws the tables below from that record, added up by run folder, in units of the same run's mean mc run (73.64 s). The trip, trim, patterns, margin, powerdown and flow benches of etfuse print their own CPU, and so do mc, read, fuses, resistances and supply_step, which run through the project's deck runner.

etfuse64's benches:

| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample | units |
|---|---|---|---|---|---|---|
| array | 5 | 5 | 307.7 min | 3692 s | 4348 s | 250.7 |
| flow | 1 | 0 | 9.4 min | 567 s | 567 s | 7.7 |
| leakage | 1 | 1 | 1.2 min | 72 s | 72 s | 1.0 |
| logic | 1 | 0 | 0.3 min | 20 s | 20 s | 0.3 |
| margin | 5 | 5 | 34.9 min | 419 s | 456 s | 28.4 |
| path_match | 40 | 40 | 21.5 min | 32 s | 56 s | 17.5 |
| program | 6 | 6 | 19.8 min | 198 s | 212 s | 16.1 |
| readtrip | 5 | 5 | 16.1 min | 193 s | 209 s | 13.1 |
| reset | 1 | 0 | 1.1 min | 67 s | 67 s | 0.9 |
| row_driver | 1 | 1 | 0.1 min | 3 s | 3 s | 0.0 |
| verify | 5 | 5 | 83.7 min | 1004 s | 1081 s | 68.2 |
| window | 40 | 40 | 5.5 min | 8 s | 10 s | 4.5 |
| all benches | | | 8.36 h | | | 408.5 |

The array bench is 251 of the 409 units: 1.45 us of sizing and 29.3 us of the whole array, bias, core and controller at 10 MHz, 0.8 us more than before for the verify's six-cycle steps, from 2,906 s (slow_hot) to 4,348 s (sf_cold, at a tolerance of 2) a run, 3,692 s on average. The verify bench, whose run grew by the same 0.8 us, took 1,004 s a run on average (750 s in the run of commit 49b6f19), and the margin bench, which now reads both margin modes in transient, 419 s (120 s). path_match's one DC sweep takes 32 s a seed, the readtrip bench 193 s a run, and the window bench's 40 seeds of its reduced deck 8 s each. The faults rerun the program bench once at fast_hot, -40 C under the Pc fault and once at fast_hot under the Mi fault, and the logic bench twice.

etfuse's benches:

| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample | units |
|---|---|---|---|---|---|---|
| flow | 1 | 0 | 3.5 min | 210 s | 210 s | 2.9 |
| fuses | 3 | 3 | 4.3 min | 87 s | 92 s | 3.5 |
| latch | 60 | 60 | 18.6 min | 19 s | 24 s | 15.2 |
| logic | 1 | 0 | 0.0 min | 2 s | 2 s | 0.0 |
| margin | 3 | 6 | 6.0 min | 119 s | 129 s | 4.9 |
| mc | 120 | 121 | 147.8 min | 74 s | 146 s | 120.5 |
| noise | 3 | 3 | 1.5 min | 31 s | 31 s | 1.2 |
| patterns | 1 | 2 | 2.0 min | 122 s | 122 s | 1.7 |
| powerdown | 1 | 2 | 2.4 min | 146 s | 146 s | 2.0 |
| preamp | 1 | 1 | 0.2 min | 11 s | 11 s | 0.1 |
| read | 3 | 3 | 5.6 min | 113 s | 116 s | 4.6 |
| reset | 1 | 0 | 0.1 min | 6 s | 6 s | 0.1 |
| resistances | 3 | 3 | 4.1 min | 82 s | 94 s | 3.4 |
| supply_step | 2 | 2 | 2.3 min | 70 s | 71 s | 1.9 |
| trim | 3 | 6 | 3.2 min | 63 s | 75 s | 2.6 |
| trip | 60 | 98 | 105.1 min | 105 s | 216 s | 85.7 |
| all benches | | | 5.12 h | | | 250.1 |

A trip sample takes one run when calibration ends at code 16 and two otherwise. The block configurations' benches (bias_settle 3.1 units, front_settle 1.8 and core_gain 0.1) are not in these tables. The model and trim_transient benches are not run by `signoff run`, because no row reads them.
