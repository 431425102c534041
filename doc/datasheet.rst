etfuse datasheet
================

etfuse reads eight trim fuses at power-up. A cascoded PMOS mirror drives 20 uA into a reference resistor and, through a 9:1 NMOS mux, into one fuse at a time. A PMOS-input preamp amplifies the difference between the fuse side (``ncom``) and the reference side (``nref``), and a PMOS-input StrongARM latch decides it. Before the reads, the controller selects a calibration resistor equal to the reference and runs a five-bit successive-approximation search on a current DAC at the preamp output, so that the comparator trips at zero margin. It then holds the code, reads the eight fuses, one every two clock cycles, and raises ``valid``.

A yield model built from block runs at each corner predicts the share of parts that read right at a given margin (see Yield model). The margin of a fuse is V(ncom) - V(nref) when that fuse is selected. A blown fuse has a higher resistance than the reference, so it reads 1. The sense core (preamp, DAC, latch and the equalising switch Seq), the bias and the front end (reference branch and mux) are drawn, and every figure here comes from runs with their extracted netlists, unless it says otherwise. The benches simulate Magic's extraction with its shorted dummies dropped and its wide parallel fingers merged (see Benches). Each figure names the run that made it. The second part, etfuse64, describes the 64-fuse product that reuses this read path.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ibias
     - in
     - 10 uA within 10 % drawn out of the pin by an NMOS current sink, with at most 1 pF on the pin
   * - clk
     - in
     - 10 MHz, 50 % duty
   * - rst_n
     - in
     - asynchronous assert, release synchronised by two flops
   * - pd
     - in
     - ignored until valid; then opens ibias, turns the analog path off and holds the clock, with data and code kept
   * - trim_ovr, trim_in<4:0>
     - in
     - test mode: calibration is skipped and trim_in is held for the reads
   * - margin<1:0>
     - in
     - test mode, taken on the first falling clock edge after the release of reset: 00 normal read, 01 high threshold (fuse current 10 uA, trip at 2 Rcal), 10 low threshold (40 uA, trip at Rcal/2), 11 reads as normal; calibration always runs at 20 uA
   * - fuse<7:0>
     - analog
     - one pin a fuse; each fuse returns to the front end's vss pin (see Read paths and their wires)
   * - data<7:0>
     - out
     - the fuse bits, settled one cycle before valid rises
   * - trim<4:0>
     - out
     - the held trim code
   * - valid
     - out
     - data valid
   * - cal_err
     - out
     - the calibrated code ended at 0 or 31

Operation
---------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Selected
     - Code
     - Rounding unit
   * - reset and synchroniser
     - rst_n low, then 2
     - Rcal
     - 16
     - on
   * - settle
     - 8, the last two a strobe whose decision is dropped
     - Rcal
     - 16
     - on
   * - calibrate
     - 5 x 2
     - Rcal
     - SAR from the MSB
     - on
   * - read
     - 8 x 2
     - fuse 0 to 7
     - held
     - off
   * - done
     - hold
     - Rcal
     - held
     - off, valid = 1

Every step lasts two clock cycles, from one falling edge to the next but one. The last step of the settle phase is a step like a trial's, with Seq open and one strobe, but its decision is dropped. It gives the first trial (or, with trim_ovr, the first read) a decision 200 ns before it, as every later trial and read has. Without it the first trial followed the eight settle cycles with the latch in reset and decided apart from the others, by 0.4 mV or more at slow_cold, where it ended one code off (design notes, "The first trial after the settle cycles"). Select and code change on the falling edge that starts the step, so the fuse node has 150 ns to settle before the strobe. On the next falling edge cmp_en rises, and the clock gate (sg13g2_lgcp_1) passes the rising edge 50 ns later as the strobe. The falling edge 50 ns after the strobe uses q and starts the next step. The equaliser Seq shorts ``out`` to ``diode`` at all other times. It opens on the falling edge 50 ns before each strobe and closes on the falling edge 50 ns after it, driven by the controller output ``eq``, the inverse of cmp_en from a flop of its own on the same falling edge. While it is closed, both load devices act as one diode carrying the whole tail current, so the load's 10 pF gate node stays at its balanced level whatever the last fuse was, and every decision starts from balance. For example, a fuse read right after an open one (ncom at the supply) still reads 0 at -1 mV at slow_cold (fuses deck with those margins lowered, extracted core, no mismatch). The NOR latch holds q from the decision to the next strobe, so q is stable for 50 ns either side of the edge that uses it. The SAR keeps a trial bit when q = 0. During calibration the rounding unit adds one unit current to ``diode``, which moves the trip point by half a step, so the held code leaves a residue within half a step either way. For example, an offset of +0.6 steps ends at code 15, and one of +0.4 steps stays at code 16. Data and cal_err take their final values on the falling edge that ends the last read, and valid rises one cycle later, on the falling edge before the 37th rising edge after the release of rst_n (the 27th in test mode), 5.1 us after the start of the supply ramp in the read bench. A consumer that latches the data on valid's rising edge therefore sees them settled for 100 ns.

In a margin mode, taken from margin<1:0> with trim_ovr on the first falling clock edge after the release of reset, the controller's imode<1:0> changes the fuse current during the eight reads only. It changes on the falling edge that selects fuse 0 and returns to 00 on the edge that enters done, so calibration always runs at 20 uA and the held code is the normal one. At the high threshold (01) unit 1 of the fuse branch goes to its dump and 10 uA reach ncom. At the low threshold (10) units 2 and 3 turn on into ncom and 40 uA reach it. A read trips where ncom equals its calibration level, near nref, so the threshold moves to about 2 Rcal or Rcal/2 (see Margin modes).

Read threshold
--------------

A fuse reads 1 when its resistance, seen through its own T-switch, is above the read threshold, which is Rcal seen through the trip point: Rcal with its switch plus the trimmed trip point over the fuse current. Rcal is rppd, so the threshold follows the resistor's process corner and temperature, about 7.3 kohm at fast_hot and 8.7 kohm at slow_cold. The trip bench prints it for every sample as ``trip_kohm``:

.. list-table:: Read threshold, trip bench of the CI run (20 seeds a corner, extracted core, bias and front end)
   :header-rows: 1

   * - Corner
     - Threshold, least to greatest
     - Trimmed trip point, worst
   * - typ (tt, 1.2 V, 27 C, rppd typical)
     - 7.95 to 8.04 kohm
     - 1.31 mV
   * - slow_cold (ss, 1.08 V, -40 C, rppd wcs)
     - 8.67 to 8.74 kohm
     - 1.21 mV
   * - fast_hot (ff, 1.32 V, 125 C, rppd bcs)
     - 7.32 to 7.40 kohm
     - 1.53 mV

A fuse of 7.0 kohm or less reads 0 and one of 9.0 kohm or more reads 1 at the three corners of the benches (resistances bench, 0xA9 read without error at every corner, each 7.0 and 9.0 kohm fuse right after an extreme one of the other sign). The closest margins there are -7.0 mV for 7.0 kohm at fast_hot and +5.3 mV for 9.0 kohm at slow_cold. A fuse blown only to 3.0 kohm reads 0 at every corner, like an intact one. The corners pair each resistor corner with the temperature that partly cancels it. Between them, the threshold spans about 7.13 kohm (rppd bcs at -40 C) to 8.97 kohm (wcs at 125 C) on single resistors at 20 uA, where a 9.0 kohm fuse has only 0.6 mV of margin, so over the whole supply and temperature range the guaranteed values are at most 6.8 kohm for an intact fuse and at least 9.3 kohm for a blown one (the span plus 6 mV of margin either way). No bench runs those skew pairings.

Read paths and their wires
--------------------------

Calibration trims the comparator against the Rcal path, so a fuse's threshold moves by the wire resistance that the Rcal path has and the fuse's own path lacks: 20 uV an ohm at 20 uA, 40 uV at 40 uA. Neither the extraction, which is capacitance only, nor any bench sees it, so the front end is drawn to a budget of 10 ohm at 125 C and the metal's maximum sheet resistance for every fuse, and the project's own wire check (``python3 -m etfuse.wires --cell front``, in ``make check``) computes each path from the drawn shapes. A fuse's path runs from the ncom pin, where the core senses ncom and the bias feeds it, through its slot to its fuse pin. The Rcal path runs from the ncom pin through slot 8 to Rcal, across Rcal's far joint and back to the vss pin. Slot 8 sits in the middle of the row next to the ncom pin, ncom runs on a 1 um Metal3 track, the fuse wires and Rcal's run and return are 1.5 um of Metal2, and every joint has ten cuts or more.

.. list-table:: Wire check at 125 C and the metal's maximum (Metal1 0.195, Metal2 to Metal5 0.148 ohm/sq, 20 ohm a via cut), drawn front end, CI run of commit f914021 (``make wires``)
   :header-rows: 1

   * - Path
     - Wire (ohm)
     - Threshold shift, Rcal path less the fuse's (ohm)
   * - fuse0
     - 37.16
     - -2.7
   * - fuse1
     - 35.98
     - -1.6
   * - fuse2
     - 34.80
     - -0.4
   * - fuse3
     - 33.62
     - +0.8
   * - fuse4
     - 34.80
     - -0.4
   * - fuse5
     - 35.97
     - -1.6
   * - fuse6
     - 37.15
     - -2.7
   * - fuse7
     - 38.33
     - -3.9
   * - Rcal
     - 34.42
     - (reference)

The threshold in resistance is therefore Rcal seen through the trip point plus the shift, which is at most 3.9 ohm either way, under 0.1 mV at 20 uA, and leaves the guaranteed values as they were: at most 6.8 kohm for an intact fuse and at least 9.3 kohm for a blown one, each with 6 mV of margin at the ends of the threshold's span (7.13 to 8.97 kohm, which the wires move by under 4 ohm). These values hold for a fuse with its own wiring, from its pin through the fuse to the front end's vss pin, since that wiring is in series with the fuse. Return every fuse to the vss pin of the front end, or to a point of the vss net that carries no other current between it and that pin, because a voltage between the fuses' return and that pin adds straight to every margin. The wiring between the ncom pin and the bias and core is common to every path and moves no threshold, so the level above can join them anywhere, but it must join them at that one pin.

In the bias, the units' source wiring moves the ratio of the branches. The check injects each unit's current at its source strips and finds the fuse units' mean drop above the reference units' by 11.6 uV at the hot maximum, a ratio error of -74 ppm at slow_cold's gm/Id (6.41 /V, operating point of the schematic bias), about 0.01 mV at the calibration input. It does not move the threshold, since the fuse branch carries the same current in calibration and in every read.

Margin modes
------------

The margin modes screen the fuses at test. margin<1:0> is taken with trim_ovr on the first falling clock edge after the release of reset, calibration runs at 20 uA as always, and only the reads change their fuse current, so the threshold moves while ncom at the threshold stays where nref is.

.. list-table:: Trimmed trip resistance in each mode, CI run: the margin bench without mismatch, and the trip bench's 20 seeds for the normal mode; the error is against the aim with Rcal from the bench copy at each corner (8.01, 8.72 and 7.35 kohm)
   :header-rows: 1

   * - margin<1:0>
     - Fuse current
     - Aim
     - typ
     - slow_cold
     - fast_hot
   * - 00 (normal)
     - 20 uA
     - Rcal
     - 7.96 to 8.04 kohm (20 seeds)
     - 8.68 to 8.74 kohm
     - 7.31 to 7.40 kohm
   * - 01 (high threshold)
     - 10 uA
     - 2 Rcal
     - 16.06 kohm (+0.29 %)
     - 17.51 kohm (+0.43 %)
     - 14.88 kohm (+1.19 %)
   * - 10 (low threshold)
     - 40 uA
     - Rcal/2
     - 3.94 kohm (-1.65 %)
     - 4.27 kohm (-2.09 %)
     - 3.60 kohm (-2.11 %)

The rows ``margin_high`` and ``margin_low`` hold each threshold within 5 % of its aim at every corner. The high threshold lands above 2 Rcal because the T-switch's drop and the leakage of the eight off first halves (about 0.22 uA at fast_hot, 2.2 % of 10 uA) are a larger share of the smaller current, and the low threshold below Rcal/2 for the same reason. At the low threshold units 2 and 3 of the fuse branch turn on with fuse 0's select, which kicks pbias for both branches alike; it has decayed by fuse 0's strobe far enough that fuse 0 reads as the others do.

A tester reads the part three times, each after a reset with the mode on margin<1:0>: normally, at the high threshold and at the low one. A fuse that reads 1 normally and 0 at the high threshold is blown to between Rcal and about 2 Rcal, a weak blow that may not stay above the threshold over life and temperature, so it is blown again or the part is rejected. A fuse that reads 0 normally and 1 at the low threshold is an intact link above about Rcal/2, a damaged or partly blown link. A good part reads the same data in all three modes.

Blocks
------

**Bias** (``spice/bias.spice``, drawn by ``layout/bias.tcl``). The ibias pin feeds a PMOS diode (8u/4u) below its cascode. Both branches are built of copies of it, 10 uA units of 8u/4u, each with its own 8u/0.5u cascode: two units into nref, and four into ncom. Unit 0 always feeds ncom, unit 1 feeds ncom except at the high threshold, where its current goes to a dump (vss) through a second cascode, and units 2 and 3 are off except in the low-threshold reads, where they turn on into ncom with fuse 0's select. Unit 1's drain node does not move when its current changes path, so pbias sees no kick at the high threshold. Units 2 and 3 kick pbias for both branches alike when they turn on, which the low threshold's figure includes. The cascode gates sit at vss in use: with the outputs under 0.2 V this leaves the mirror device 0.45 V or more at 1.08 V. The units are drawn as one 16-finger array in the order dummy f2 f2 r0 r0 f0 f0 d d f1 f1 r1 r1 f3 f3 dummy, so that the reference pair, the normal fuse pair, the low-threshold pair and the diode share one centre. An NMOS branch of 2.5 uA makes the tail bias from a 1/16 replica of the tail. The DAC units hang on the mirror gate ``pbias``. In power-down two 2u/0.13u switches in series open the pin, clamps pull ``pbias`` and ``vtail`` to vdd, and source switches of 1u/0.13u under the NMOS bias diode and the tail-bias device lift their sources, which cuts the leakage that the clamps would drive through them.

The unit size is set by the settling after pd falls, not by matching. pbias would slew from vdd on the pin's 10 uA and then settle on the diode's 1/gm, and 0.1 % of a branch current is only 0.2 mV of pbias. The bias therefore precharges pbias for about 70 ns after pd falls. A replica diode of about five units (four fingers of 10u/1u) joins pbias through an NMOS switch, and a 2.2u/4u NMOS sinks about 55 uA from it, so pbias lands close to its final value, and the diode settles the rest. Its long channel lets the sink's current follow the replica's over the corners. The pulse is made inside the block from pdb: a 10 um long PMOS charges a MOS capacitor into an inverter. The sink returns into pd, which is at vdd in power-down, so every precharge device then has all its terminals at vdd and draws neither leakage nor gate current. pd comes from the controller's pd_a through an sg13g2_buf_1, and the precharge draws 55 to 65 uA from it for about 70 ns, which bumps pd by 0.07 V. With 16u/8u units (0.1 % sigma between two units and two) the branches took 1.59 us even with the precharge, against the 800 ns settle phase, so the units stay 8u/4u, and the branch mismatch is about 0.2 % sigma (0.25 % at slow_cold by the plan review's single-device figure). It does not move the read threshold in resistance, because the fuse branch carries the same current in calibration and in every read, but it enters the calibration input in the margin frame (the model's mirror share; see Yield model). The units take vdd from a Metal3 plate over the array, fed at the array's centre, so their source wiring leaves the branches within 74 ppm of each other (see Read paths and their wires).

**Front end** (``spice/front.spice``, drawn by ``layout/front.tcl``). The reference branch and the mux are one cell. Rref and Rcal are rppd, each two series strips of 3.25 x 49.92 um (8.0 kohm), drawn in the order dummy, Rref, Rcal, Rcal, Rref, dummy, so that their match, which is the read threshold and which calibration cannot see, comes from a common centroid. The kit scales rppd's mismatch with the root of the area, so the strips are as large as the settling allows: two strip pairs of 1000 draws at slow_cold differ by 0.21 mV sigma at 20 uA with these strips against 0.28 mV with the earlier 2.5 x 38.4 um ones, and 3.5 um strips took front_settle at slow_cold over its 90 ns aim. nref sits at 0.153 to 0.173 V over the corners. Each of the nine mux inputs is a T-switch: a first half of 9u/0.13u from ncom to a midpoint, a second half of 18u/0.13u from the midpoint to the fuse pin (or Rcal), and a shunt of 0.5u/0.13u that holds the midpoint at vss while the input is deselected. The second half was 72u. Its channel and junctions load the read node while it is on, and at 72u they cost 5 ns of the settling at slow_cold for 130 ohm less switch, which every input has alike, so calibration cancels it. An off first half always sees ncom against a grounded midpoint, so what it leaks does not depend on the fuse behind it: with the seven other fuses open (10 Mohm) the trimmed trip point moves by -0.0004 mV at fast_hot, against +1.55 mV with the single switches of the second cut (patterns bench, schematic front end, extracted core, no mismatch). The reference branch carries a copy of a selected T-switch (Sd), so nref has the same drop, and eight always-off copies of a first half (L0 to L7), so nref loses what the eight off first halves take from ncom. Minimum length keeps the leakage low, because the halo implant raises the threshold there. The first half is only 9u because the mismatch of that leakage grows with the root of its width: eight first halves against their copies differ by 9.0 nA sigma at fast_hot (op points, 100 seeds), 0.07 mV at the input, against 12.2 nA with 16u halves. Calibration takes that difference out, since the same eight first halves are off in calibration and in every read but one, so what reaches a read is the calibration input's first half against the selected fuse's, about 3.3 to 3.8 nA sigma (0.03 mV) by a single-device estimate of the plan review. Each select and its complement come from two chained sg13g2_inv_1, the first driving the shunt and the second the halves, so a newly selected shunt opens before its halves close. On deselection the shunt closes about 0.2 ns before the halves open, which leaves no error at the next strobe that the benches can see. Each input also has a 2u/0.13u PMOS to vss with its gate on vss. It holds ncom at about 0.71 V at slow_cold when an open fuse pulls it up, which brings the next read's fuse node back within 0.1 mV in time (front_settle, below). Gated by the other input, as they first were, the clamps left ncom at 0.87 V, and the way back from there cost 4 ns more at the stated pin conditions. Both clamps sit at the inputs' common voltage in calibration and at every threshold, so they lose the same (5.0 nA each at fast_hot, single device at 0.154 V) and do not move the threshold.

**Sense core** (``spice/core.spice``, drawn by ``layout/core.tcl``). The cell ``core`` holds the preamp, the DAC, the latch and Seq. Seq is an NMOS of 4u/0.13u in four fingers, about 0.4 kohm at slow_cold, wide enough to carry the whole tail current when a read drives the pair to one side.

**Preamp**. A PMOS pair of 64u/2u in moderate inversion (gm/Id near 16 at slow_cold), with its n-well on vdd, feeds an NMOS mirror load of 50u/10u. The tail is 80u/2u at about 40 to 50 uA. The latch compares the output ``out`` with the load's diode node ``diode``. The pair's offset comes from the A_VT^2 / WL of each device, with the load's term scaled by gm3/gm1 (Single Stage Opamp Characteristics, Lecture 31, Analog Integrated Circuit Design, N. Krishnapura, on offset). With A_VT of 2.2 mV um (PMOS) and 3.9 mV um (NMOS) this is 0.37 mV sigma at slow_cold (preamp bench, ``offset_sigma_mv``), well inside the 15 mV trim reach. The DC gain is set by the load's Early voltage (Single Stage Opamp Realization, Lecture 12, same course, on finite gain).

**DAC**. Units of 0.5u/16u on ``pbias`` (about 0.19 uA each) in groups of 1, 2, 4, 8 and 16 are steered by NMOS switches to ``out`` (code bit 1) or ``diode`` (code bit 0). One fixed unit on ``diode`` makes code 16 the zero point. The rounding unit goes to ``diode`` during calibration and to vss otherwise. Moving one unit from ``diode`` to ``out`` changes the output current by 2 Iu, so the input-referred step is s = 2 Iu / gm1.

**Latch**. A PMOS-input StrongARM with its tail on ``clkb``, the inverted strobe, and NMOS reset devices on every regenerative node. A NOR set-reset latch made of hand-written transistors holds q while both StrongARM outputs are low, and an inverter the size of sg13g2_inv_1 drives a kit buffer into the controller. The latch's own offset reaches the input divided by the preamp's gain at the strobe (18 V/V at fast_hot, 25 at typ, 27 at slow_cold), so its devices are sized for offset as well as speed. The tail is a narrow 1u/0.5u device that limits the evaluation current, so the 6u/0.4u input pair evaluates near threshold and the cross-coupled pairs (PMOS 2u/0.4u, NMOS 2u/0.5u) reach the latch inputs at about half their mismatch. Two PMOS capacitors of 1.2u/0.4u on clkb, one on each input, cancel the common kick of the strobe on the high-impedance ``out`` against the low-impedance ``diode``, which sets the untrimmed trip point's mean near zero. The table gives the latch bench's figures (extracted core, 20 seeds a corner, CI run).

.. list-table:: Latch bench, CI run
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - latch's own offset at its inputs, sigma
     - 2.74 mV
     - 2.31 mV
     - 4.26 mV
   * - strobe gain, mean
     - 25.2 V/V
     - 26.9 V/V
     - 18.1 V/V
   * - share at the preamp input, sigma (row latch_offset, at most 0.5 mV)
     - 0.109 mV
     - 0.085 mV
     - 0.237 mV
   * - decision 2 mV past the trip, q rising or falling, worst (row latch_decision, at most 5 ns)
     - 3.06 ns
     - 4.54 ns
     - 2.62 ns
   * - kickback on out against diode in the 6 ns after a preamp-driven strobe
     - 63 to 69 mV
     - 37 to 45 mV
     - 80 to 88 mV

**Controller** (``rtl/etfuse_ctrl.sv``). A two-flop reset synchroniser, a phase and step counter, the SAR register, the margin-mode register, the data register and the pd synchroniser. For power-down it is split in two. The sequencer (phases, SAR and reads) sits on a virtual supply behind a thick-oxide header (sg13_hv_pmos 400u/0.4u) that opens once pd_a and the retained valid are both high. The reset and pd synchronisers, the retained valid, one retention latch for each bit of data, code and cal_err, and an always-on clamp on every analog output stay on vdd, so the outputs keep the done phase's values while the sequencer has no supply. The sequencer is held in reset while asleep and, when pd falls, leaves reset and runs its settle, calibration and reads again. Its outputs stay clamped by the retained valid, which only rst_n clears, so the pins keep their values and no strobe reaches the latch, and a fresh read needs rst_n. The stock OpenROAD flow, which flattens the design into one supply, synthesises it to 268 cells (49 flip-flops, the flow's synthesis statistics in the CI run) and routes it in 384, with its port and repair buffers and a clock tree (see Controller timing); the gate netlist of the power-down bench keeps the split, with 54 always-on and 196 gated cells. In simulation it runs in d_cosim through ``rtl/etfuse_cosim.v``, which packs its ports into one input and one output vector. The top cell ``spice/etfuse.spice`` places XSPICE bridges with explicit edges and delays and kit cells between the controller and every analog gate. The clock enters through ``sg13g2_a21o_1``, which holds it high while pd and pd_a are both high, so the controller and the clock gate see no edge in power-down.

Controller timing
-----------------

The controller goes through the kit's stock OpenROAD flow (``flow/run.sh``, ORFS on ``ihp-sg13g2``) with the constraints of ``flow/etfuse_ctrl.sdc``, and is timed after routing with OpenSTA, one Liberty corner a session, with a 5 % derate on every delay. Every budget counts from the rising clock edge, where the strobe fires, at the mean clock arrival.

.. list-table::
   :header-rows: 1

   * - Port
     - Budget
     - Reason
   * - clk
     - 100 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - 10 MHz from the bench, through a bridge and a kit cell
   * - q
     - arrives at most 10 ns after the strobe
     - the latch decides a few ns after the strobe, and the falling edge 50 ns later samples it
   * - sel, code, round, eq, cmp_en
     - settled at most 45 ns after the rising edge
     - launched on the falling edge, so they settle within 5 ns of it, which leaves the fuse node 95 of its 100 ns before Seq opens
   * - rst_n, pd, trim_ovr, trim_in
     - 20 ns
     - slow bench pins, synchronised inside (rst_n, pd) or held from reset
   * - valid, cal_err, data, pd_a
     - 20 ns
     - read once valid is high; the bias follows pd_a over microseconds

The routed controller has 384 cells, the 268 synthesised ones with their port and repair buffers and a clock tree, in which each falling-edge register gets its own clock inverter. In the CI run of commit f914021 the worst setup slack at the slow Liberty corner (1.08 V, 125 C) is 3.39 ns, the worst hold slack at the fast corner (1.32 V, -40 C) is 0.113 ns, and the detailed route has no violation. The flow extracts one set of parasitics, so both corners are timed with the same RC. Its power report at typical gives 51.4 uW at 1.2 V and 10 MHz (42.8 uA), with every net off the clock toggling once in four cycles, and 36.4 uW (30.3 uA) after valid, where only the clock runs; most of it is the clock tree. The analog supply current of 110.3 uA does not hold it, since d_cosim draws no current, so the part draws about 153 uA while reading with ibias at 10 uA, and about 164 uA with ibias at 11 uA, the top of its stated range, since every analog branch scales with it.

The reset test (``tb/reset_test.sh``) powers the controller up with every register unknown, both as RTL and as a netlist synthesised onto the kit's cells with their Verilog models, asserts reset from an unknown level, runs a calibrated sequence and a test-mode sequence, asserts reset again during the reads and in power-down (with pd and pd_a high), releases it 1 ns before, at and 1 ns after a rising clock edge as well as on falling edges, and checks every output and flop 1 ns after every clock edge and halfway to the next. Every finished sequence must give the first one's data, code and cal_err, with valid the same time after its release. In the CI run none of 5599 samples held an unknown output or flop, all 28 reset checks found their reset values, and none of 24 result checks differed.

Yield model
-----------

The model (``etfuse/model.py``) predicts the read yield against the sense margin at one corner from block runs at that corner. It reads as follows for each of N parts, drawn with a fixed generator seed:

1. The trip point of code c on the nominal circuit is t(c) = m0 - I(c) / G, where G is the current through a 0 V source Vx from ``out`` to ``diode`` per volt of margin, I(c) is that current at code c and m0 is the margin at which no current flows at code 16. With the rounding unit on ``diode``, as in calibration, each trip point moves by half a step. The mirror splits every imbalance evenly, so G is gm1 / 2 and one code moves one unit current Iu through Vx, and the step is 2 Iu / gm1.
2. The part's offset o, drawn from N(mu_offset, sigma_offset), moves every trip point.
3. The calibration input c, drawn from N(mu_cal, sigma_cal), is what the comparator sees with Rcal selected. It holds the mirror, Rcal against Rref, switch and leakage terms.
4. The SAR runs as the controller does, from code 16 with the rounding unit on. Each of its five decisions is q = (c + n > t_cal(code) + o - r), with noise n drawn from N(0, sigma_n), and a trial bit is cleared when q = 1. The residue r between calibration and the reads is drawn for each part from N(mu_r, sigma_r'). The trip run's residue already holds the rounding to a code, which the SAR here rounds again, so sigma_r'^2 is the trip run's residue variance less that of the model's own rounding on the same parts (calibrated once without noise or spread).
5. The trimmed trip point is T = t(code) + o. A fuse at margin m reads 1 with probability Phi((m - T) / sigma_n), and a part reads four fuses at +m and four at -m right with probability Phi((m - T) / sigma_n)^4 Phi((m + T) / sigma_n)^4. The read yield is its mean over the parts.

The step and the trip points of the codes come from three decks that the model runs through the same runner, header and netlist as the CI benches, so every one of them sees the extracted core. The untrimmed offset and the residue cannot come from a DC run, because the latch's offset over the strobe gain, its kickback and Seq's charge exist only in a transient. With ``--trip FOLDER`` the model takes them from the trip bench's samples at the same corner in a sign-off or ``signoff sim`` output folder: mu_offset and sigma_offset from ``offset_untrimmed_signed_mv``, and mu_r and the residue's spread from ``residue_mv``, the trimmed trip point less the calibration input of each sample, over the samples with cal_err 0. Samples whose calibration ran out of codes (cal_err 1) are listed with their count and left out of the residue, and a cal_err that does not follow its code (1 exactly at codes 0 and 31) fails. It fails on a missing folder, corner, sample or figure, on fewer than two samples, and on figures that disagree with each other. Without ``--trip`` (as in the model bench that ``signoff sim`` runs) it prints only the trimmed figures, with the offset of the DC null at code 16.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How
   * - G, I(c) for every code, the rounding current, m0, gds
     - ``benches/blocks.sp``
     - the noise deck's front end with Seq open and Vx from out to diode; op points at the null, 1 mV either side of it, 10 mV across Vx, and at each code
   * - sigma_offset
     - ``benches/mismatch.sp``, 20 fixed seeds
     - the null margin m0 at code 16 of each draw
   * - mu_cal, sigma_cal
     - ``benches/mismatch.sp``, the same draws
     - V(ncom) - V(nref) with Rcal selected; its split into a mirror term (a second bias block into sources) and a resistor, switch and leakage term (a second reference and mux from equal bench currents) is printed beside it
   * - sigma_n
     - ``benches/noise.sp``
     - the output noise from 1 kHz to 100 MHz over the strobe gain, since Seq leaves the signal short of its DC level when the latch fires

The mismatch draws use the kit's mismatch sections in the same header as the CI's own samples, one ngspice process a seed. ``python3 -m etfuse.model --corner ss --seeds 2000`` runs the model bench at slow_cold with 2000 parts (200,000 without ``--seeds``, as in the tables below) through ``signoff sim`` and prints the yield table from 0.5 to 8 mV, with the parameters, their sources and the CPU time of the block runs and of the draws. ``--plot FILE`` writes the curve. The same block runs go into the trim bench, which compares the model's step with the transistors' over the whole code range and over each half (row model_step).

.. list-table:: Model parameters and figures at each corner (``python3 -m etfuse.model --trip build/signoff/etfuse``, 200,000 parts, on the CI commit with the runner's standard-error fix, extracted blocks; trip samples of the CI run)
   :header-rows: 1

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - gm1 (uS)
     - 289
     - 317
     - 254
   * - Iu (nA)
     - 192
     - 183
     - 199
   * - gm1 / gds (dB)
     - 31.4
     - 31.9
     - 29.1
   * - step (mV)
     - 1.329
     - 1.154
     - 1.570
   * - untrimmed offset, mean (mV, trip bench, 20 seeds)
     - -0.37
     - -0.36
     - -0.34
   * - untrimmed offset, sigma (mV, trip bench, 20 seeds)
     - 0.37
     - 0.36
     - 0.41
   * - residue of the reads against calibration, mean (mV, trip bench)
     - 0.01 (standard error 0.09)
     - 0.10 (standard error 0.08)
     - -0.00 (standard error 0.10)
   * - residue, sigma (mV, trip bench); the spread drawn for each part beyond the model's own rounding
     - 0.42; 0.17
     - 0.38; 0.18
     - 0.44; 0.00
   * - sigma_cal (mV, 20 draws of mismatch.sp)
     - 0.56
     - 0.64
     - 0.50
   * - mirror share of it (mV, a second bias block into sources)
     - 0.36
     - 0.45
     - 0.29
   * - sigma_n (uV)
     - 114
     - 102
     - 136
   * - trimmed offset, mean, 200,000 parts (mV)
     - -0.03
     - 0.04
     - 0.06
   * - trimmed offset, sigma, 200,000 parts (mV)
     - 0.71
     - 0.75
     - 0.69
   * - margin for 99.9 % yield, trimmed (mV)
     - 2.38
     - 2.57
     - 2.29
   * - the same, both sigmas at their upper 95 % bound (mV)
     - 3.49
     - 3.72
     - 3.35
   * - margin for 99.9 % yield, code 16 held (mV)
     - 1.66
     - 1.61
     - 1.81
   * - the same, sigma at its upper 95 % bound (mV)
     - 2.19
     - 2.13
     - 2.40
   * - yield at 3 mV
     - 0.999984
     - 0.999876
     - 0.99999
   * - yield at 6 mV
     - 1
     - 1
     - 1

The margin for 99.9 % yield after trim is 2.29 to 2.57 mV over the corners, and 3.35 to 3.72 mV with the mismatch and residue sigmas at the top of their 95 % range, against the 6 mV sense margin of the product. On the fourth cut it was 1.69 to 1.83 mV. The rise comes from the calibration input, whose sigma in the model's mismatch draws is now 0.50 to 0.56 mV, of which the bias's branch match (8u/4u units) gives 0.29 to 0.45 mV; the trip bench's own calibration inputs spread less (0.30 mV sigma at typ), so the model errs on the safe side here. A part held at code 16 now reads better in the model than a trimmed one (1.61 to 1.81 mV), since its untrimmed offset over the trip bench's seeds (0.36 to 0.41 mV sigma) holds no calibration input. The trip run's residue spread is drawn beyond the model's own rounding where it is wider (0.17 and 0.18 mV at typ and slow_cold, none at fast_hot). With 200,000 parts the table cannot show rates below about 1 in 200,000, so a yield of 1 at 6 mV means that no part of the 200,000 comes near a misread there, not a ppm figure. Without ``--trip`` the model takes the untrimmed offset from the DC null of the block runs, which leaves out the latch's offset over the strobe gain, its kickback and Seq's charge, so only the trimmed figures are printed then.

.. image:: trim_transfer.png

Trip point against the held code at the three corners: the model's 32 codes from its block runs, moved to the trip bench's code-16 mean (lines), and the trim bench's DC trip points at codes 0, 16 and 31 on the transistors (circles), from the CI run, drawn by ``doc/results_plots.py``. The dotted lines are the 15 mV reach of the specification.

.. image:: offsets.png

Offsets over the 60 CI seeds of the trip bench (20 a corner, extracted core): before trim (code 16 held, open circles) and after calibration (filled), drawn by ``doc/results_plots.py``. The dotted lines are the 2 mV row.

.. image:: yield.png

Share of parts that read four fuses at +m and four at -m right, against the margin m: the model with 200,000 parts a corner (lines) and, for the transistors, the share of the 20 trip-bench seeds of each corner whose trimmed trip point lies inside +-m (dashed steps, without noise), drawn by ``doc/results_plots.py`` from the CI run and the model bench of the same commit. The mc bench read every one of its 20 seeds right at 3 and 6 mV at every corner.

The trimmed offsets of the model and of the trip bench compare as follows (mean and sigma in mV; the trip bench's 20 seeds against the model's 200,000 parts):

.. list-table:: Trimmed offset, model against trip bench
   :header-rows: 1

   * - Corner
     - Model, mean and sigma
     - Trip bench, mean and sigma
   * - typ
     - -0.03, 0.71
     - -0.09, 0.46
   * - slow_cold
     - 0.04, 0.75
     - -0.02, 0.42
   * - fast_hot
     - 0.06, 0.69
     - 0.06, 0.57

The centres agree within 0.1 mV, since the model carries the trip bench's residue. The model's spread is the larger at every corner (0.69 to 0.75 mV against 0.42 to 0.57 mV), more than the sampling error of 20 seeds allows (the true sigma lies within 0.76 to 1.46 times a 20-draw estimate), because its calibration input from the mismatch deck is wider than the trip runs'. That errs on the safe side, and its cause has not been split further. The trim steps agree within 0.34 % at every corner, over the whole range and over each half (trim bench in CI).

The trimmed offset's 99.9 % point, the plan's budget of 2 mV at every corner, comes from the model without ``--trip`` and with 100 mismatch draws (``python3 -m etfuse.model --corner C --seeds 2000 --draws 100``, extracted blocks of commit a87beb6), since 20 draws leave about 16 % on each sigma:

.. list-table:: Trimmed offset of the model, 2000 parts a corner
   :header-rows: 1

   * - Corner
     - Trim step
     - Calibration input, sigma (mirror, resistors)
     - Trimmed offset, sigma
     - 99.9 % point
   * - slow_cold
     - 1.152 mV
     - 0.509 mV (0.462, 0.200)
     - 0.625 mV
     - 2.025 mV
   * - typ
     - 1.327 mV
     - 0.439 mV (0.376, 0.182)
     - 0.573 mV
     - 1.784 mV
   * - fast_hot
     - 1.569 mV
     - 0.388 mV (0.304, 0.187)
     - 0.531 mV
     - 1.691 mV

The point misses the budget at slow_cold by 0.025 mV, where the bias's branch mismatch is largest, and it stands in ``signoff/pending``. One part in 1000 then reads a fuse with about 4 mV of its 6 mV margin left.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - typ
     - slow_cold
     - fast_hot
   * - function (data errors, 0x2B at +-6 mV)
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - fuses (0x96 with intact and open fuses)
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - fixed_resistances (0xA9 with 3.0, 7.0 and 9.0 kohm, intact and open fuses)
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - offset_open_fuses (trimmed trip with every other fuse open)
     - mV
     - at most 2
     - -
     - -
     - 0.31
   * - shift of that trip from all intact (second cut: +1.55)
     - mV
     - -
     - -
     - -
     - +0.0006
   * - power_up
     - us
     - at most 10
     - 5.10
     - 5.10
     - 5.10
   * - supply_current (analog path and kit cells)
     - uA
     - at most 160
     - 110.3
     - 102.6
     - 117.1
   * - controller current (flow's power report, 1.2 V, 10 MHz), reading and after valid
     - uA
     - -
     - 42.8, 30.3
     - -
     - -
   * - bits_6mv (misreads, worst of 20 seeds)
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - bits_3mv (stretch, worst of 20 seeds)
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - offset_trimmed (worst of 20 seeds)
     - mV
     - at most 2
     - 1.31
     - 1.21
     - 1.53
   * - trimmed offset, mean and sigma of 20 seeds
     - mV
     - -
     - 0.12, 0.60
     - 0.05, 0.63
     - 0.35, 0.56
   * - offset_untrimmed (worst of 20 seeds)
     - mV
     - reported
     - 1.22
     - 1.22
     - 1.29
   * - residue, calibration to reads (least to greatest of 20 seeds; half a step is 0.66, 0.58, 0.78)
     - mV
     - -
     - -0.62 to 0.71
     - -0.60 to 0.55
     - -0.54 to 0.92
   * - latch_offset (sigma of 20 seeds, latch's offset over the strobe gain)
     - mV
     - at most 0.5
     - 0.106
     - 0.073
     - 0.239
   * - latch_decision (worst of 20 seeds, q rising or falling)
     - ns
     - at most 5
     - 3.06
     - 4.52
     - 2.62
   * - read threshold (trip_kohm over 20 seeds)
     - kohm
     - stated
     - 7.95 to 8.04
     - 8.67 to 8.74
     - 7.32 to 7.40
   * - trim_reach (DC trip points)
     - mV
     - at least 15
     - 20.0
     - 17.3
     - 23.6
   * - trim step, transistors (DC)
     - mV
     - -
     - 1.331
     - 1.155
     - 1.573
   * - model_step (worst of whole range and halves)
     - %
     - at most 10
     - 0.31
     - 0.34
     - 0.33
   * - preamp_gain
     - dB
     - at least 30
     - -
     - 31.8
     - -
   * - preamp bandwidth
     - MHz
     - -
     - -
     - 4.67
     - -
   * - noise (estimate from .noise)
     - uV rms
     - at most 400
     - 114
     - 103
     - 135
   * - strobe gain over the 1 kHz gain
     - -
     - -
     - 0.68
     - 0.68
     - 0.64
   * - leakage difference between the inputs, Rcal selected, sigma of 20 seeds (fourth cut, schematic front end)
     - nA
     - 10 (budget)
     - 0.11
     - 0.01
     - 12.3
   * - powerdown_current (stretch)
     - uA
     - at most 1
     - -
     - -
     - 2.64
   * - logic_bench
     - failures
     - at most 0
     - 0 of 3938
     - -
     - -
   * - reset_test
     - unknown outputs
     - at most 0
     - 0 of 5599
     - -
     - -
   * - setup_slack (slow Liberty, 5 % derate)
     - ns
     - at least 0
     - 3.39
     - -
     - -
   * - hold_slack (fast Liberty, 5 % derate)
     - ns
     - at least 0
     - 0.113
     - -
     - -
   * - route_violations
     - -
     - at most 0
     - 0
     - -
     - -
   * - core_gain (signoff/core.toml)
     - dB
     - at least 30
     - -
     - 31.8
     - -
   * - margin_high (trip against 2 Rcal, margin<1:0> = 01)
     - %
     - at most 5
     - 0.60
     - 0.85
     - 1.53
   * - margin_low (trip against Rcal/2, margin<1:0> = 10)
     - %
     - at most 5
     - 2.07
     - 2.64
     - 2.62
   * - supply_step (0x4D, 50 mV steps in calibration and reads)
     - bits
     - at most 0
     - -
     - 0
     - 0
   * - bias_settle (signoff/bias.toml)
     - ns
     - at most 800
     - 560
     - 467
     - 583
   * - front_settle (signoff/front.toml)
     - ns
     - at most 100
     - 80.0
     - 89.9
     - 72.4

Every figure comes from the sign-off runs of commit f914021, made by ``.ci/run`` in a clean clone, with the extracted core, bias and front end (shorted dummies dropped, parallel fingers merged), except the leakage difference, which is the fourth cut's, measured with device probes on the schematic front end. The supply current at slow_cold and fast_hot is the read bench's own figure; the row judges typ. The controller rows are digital and have no corner; the slacks are those of the routed netlist at the named Liberty corner. The powerdown row misses its stretch limit: the read path draws 0.79 uA at fast_hot, and the controller's cells leak the rest with the sequencer behind its header (a transient of its gate netlist in the power-down state), which d_cosim alone would not show. Against the fifth cut the trimmed offsets spread more (sigma 0.56 to 0.63 mV over the 20 seeds against 0.42 to 0.57 mV), as the model's calibration input does, and one fast_hot seed leaves a residue of 0.92 mV, beyond half a step (0.78 mV), which the decisions' noise (135 uV at fast_hot) can give. Every planted fault of the five configurations was caught in that run.

.. image:: read_typ.png

The calibration and the eight reads of 0x2B at typ with the extracted core, from ``doc/plots.py``, which reruns the read bench on the CI commit. The margin seen at the preamp input leaves the plot at every fuse change, when the old input's shunt closes a gate delay before its halves open and the new fuse's pin and midpoint take their share of ncom's charge, and settles before the strobe. Out against diode is held at zero by Seq and grows only in the 100 ns around each strobe.

.. image:: preamp_gain.png

The preamp's gain with its real loads at the three corners, from the preamp bench through ``doc/plots.py``. The dashed line is the 30 dB row, which holds at slow_cold.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - read (``benches/read.sp``)
     - 1 us supply ramp, reset released at 1.5 us, calibration and eight reads of 0x2B at +-6 mV
   * - fuses (``benches/fuses.sp``)
     - 0x96 as intact (100 ohm), +6 mV, open (10 Mohm), -6 mV, open, -6 mV, intact, +6 mV, so every marginal fuse follows an extreme one of the other sign; the project's row ``fuses``
   * - mc (``benches/mc.sp``)
     - calibration and reads of 0x4D with the supply already up, at +-6 and +-3 mV, 20 fixed seeds at each corner
   * - trip (``etfuse/trip.py``, ``benches/trip.sp``)
     - a calibrate-and-read run whose eight reads bisect the trip point, then the same with code 16 held unless calibration ended there; prints the read threshold in ohms (``trip_kohm``)
   * - trim (``etfuse/trim.py``, ``benches/trimdc.sp``)
     - DC trip points of the bias, front end and core with codes 16, 0 and 31 held and out held at diode through a 0 V source, found by a 2 mV sweep and a 20 uV sweep across the zero of its current
   * - resistances (``benches/resistances.sp``)
     - 0xA9 as open, 7.0 kohm, intact, 9.0 kohm, 3.0 kohm, open, 7.0 kohm, 9.0 kohm at every corner, each 7.0 and 9.0 kohm fuse read right after an extreme one of the other sign; the project's row ``fixed_resistances``
   * - patterns (``etfuse/trip.py --patterns``)
     - the trimmed trip point searched twice at fast_hot, with every fuse but the one being read intact (100 ohm) and then open (10 Mohm), and the shift between them; the project's row ``offset_open_fuses``
   * - margin (``etfuse/trip.py --modes``)
     - the trimmed trip point searched as the trip bench does, with margin<1:0> at 01 and then at 10, turned into a resistance with the fuse current of that mode's reads, against 2 Rcal and Rcal/2, where Rcal is the bench copy's value at the corner; the project's rows ``margin_high`` and ``margin_low``
   * - supply_step (``benches/supply_step.sp``)
     - calibration and reads of 0x4D at +-6 mV with the supply stepped by 50 mV in 10 ns, 100 ns before the strobe of the last calibration trial and 100 ns before that of read 2, up and back down at slow_cold and down and back up at fast_hot; prints the margin at each strobe; the project's row ``supply_step``
   * - bias_settle (``benches/bias_settle.sp``, ``signoff/bias.toml``)
     - the drawn bias with the drawn front end (calibration resistor selected) and core (code 16) as loads, 40 fF of wire on each input and 1 pF on the ibias pin, pd falling after the block has sat in power-down; one run each with the ibias sink at 9, 10 and 11 uA, both branch currents through 0 V sources and vtail against their final values at 5.2 us; the figure is the worst of the three
   * - front_settle (``benches/front_settle.sp``, ``signoff/front.toml``)
     - the drawn front end fed by the drawn bias and loaded by the drawn core, 40 fF of wire on each input and 1 pF on the ibias pin, selects from kit inverters; at ibias 9, 10 and 11 uA a step to Rcal from an intact fuse and one from an open fuse, each timed until V(ncom) - V(nref) stays within 0.1 mV of its final value; the figure is the worst of the six
   * - latch (``benches/latch.sp``)
     - bias, front end (every input deselected) and core with a bench resistor on the fuse side; the strobe gain from two 50 ns openings of Seq at 1 mV either side of balance; then ``out`` and ``diode`` forced through 10 ohm, the latch's trip bisected over ten decisions 100 ns apart inside a +-60 mV bracket, and one decision 2 mV past the trip after one 20 mV the other way for the decision time; the kickback in the 6 ns after a preamp-driven strobe; 20 seeds at each corner, the project's rows ``latch_offset`` and ``latch_decision``
   * - trim_transient (``etfuse/trip.py --ends``)
     - transient trip points with codes 16, 0 and 31 held, on the trip deck; run by ``signoff sim`` at one corner beside the trim bench's DC points; no row reads it
   * - preamp (``benches/preamp.sp``)
     - operating point, VSD of the pair, load and tail from node voltages, DC gain with the real loads
   * - noise (``benches/noise.sp``)
     - .noise of out against diode with fuse 0 and code 16 held by kit cells, and the gain at the strobe from two short transients
   * - core_gain (``benches/core_gain.sp``, ``signoff/core.toml``)
     - the core alone with the fuse-path source impedance on its inputs, code 16 held, Seq open and the latch idle
   * - powerdown (``etfuse/powerdown.py``, ``benches/powerdown.sp``, ``benches/leakage.sp``)
     - a pd pulse during calibration, then pd after valid; the controller's leakage from a transient of its gate netlist on the kit's cells in the power-down state (sequencer behind its header, results in their retention latches, clock high) is added to the read path's current
   * - trim (model step)
     - the model's block run on the same netlist, and its step over the whole code range and over each half against the DC trip points
   * - model (``etfuse/model.py``)
     - the block runs of the yield model (``benches/blocks.sp``, 20 draws of ``benches/mismatch.sp``, ``benches/noise.sp``) and 200,000 parts; no row reads it
   * - logic (``tb/ctrl_tb.sv``)
     - the controller around a behavioural front end with a stated offset and step
   * - reset (``tb/reset_tb.sv``)
     - the controller and its synthesised netlist from unknown registers through reset, a calibrated sequence, a test-mode sequence, a second reset and power-down; counts unknown outputs and flops
   * - flow (``flow/run.sh``)
     - the stock OpenROAD flow on the controller, then OpenSTA at the slow and fast Liberty corners and a power report at typical

The trip bench also prints the read threshold in ohms, ``trip_kohm``, the fuse resistance at which the read flips: Rcal's own resistance with its switch plus the trimmed trip point over the fuse current. The trim bench's DC trip points stand for the transient ones because the strobe gain scales the input and the DAC alike, so a difference of trip points, the reach and the step, is the same. On the second cut's netlist the transient searches gave a reach of 20.63, 18.01 and 24.78 mV (typ, slow_cold, fast_hot) and the DC searches 20.77, 17.98 and 24.63 mV, with the steps within 0.7 % (``signoff sim`` of each trim bench at each corner, extracted core), in 101 s of CPU for the three corners against 1222 s.

The trip deck stops 40 ns after each strobe, reads q, sizes the next fuse from the bracket so far and resumes, 10 ns before that fuse is selected. Its first two reads sit at the ends of a window (+-5 mV), and the Python search in ``etfuse/search.py`` keeps the bracket on the printed margins, runs again when it does not hold or is wider than 0.3 mV, and fails on a missing decision or decisions out of order. Each fuse is an ideal resistor with 50 fF, and every digital input pin has 0.5 pF of pad behind its source resistance. The decks stop the transient at the end of the settle cycles, where the calibration resistor is selected and nothing switches, and size every fuse so that V(ncom) - V(nref) is its margin when it is read. The drawn blocks renumber their devices, so no deck probes a device current. The fuse current is Rcal's node voltage over the resistance of a bench copy of Rcal (two rppd strips of 2.5u x 38.4u without mismatch, at the same corner), and the switch drop is V(ncom) - V(rcal). The copy misses Rcal's own mismatch draw, about 0.16 % or 0.26 mV at the fuse node. Where the first marginal fuse follows the calibration or another marginal fuse, the deck stops again 5 ns before that read ends, takes the fuse's own current and drop through a bench ammeter, and sizes every later marginal fuse from them (``sizing_error_pct`` prints how far the copy was off). After an intact or open fuse, or a supply step, the bias is still recovering at that point, so the settle cycles' figures size every fuse. They print the margin 5 ns before each strobe (``margin<i>_mv``) and at the end of each read (``settled_margin<i>_mv``). The noise figure is the output noise of out against diode from 1 kHz to 100 MHz divided by the smaller of the gain at 1 kHz and the gain at the strobe, an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in a transient. The strobe gain counts because Seq leaves the signal short of its DC level when the latch fires.

Layout
------

.. image:: core_layout.png

The sense core, 114 x 103 um, drawn by ``layout/core.tcl`` from the kit's Magic device generators and shown by ``doc/layout_plot.py``. From the top:

- the DAC, its 33 unit sources in a 3 x 11 array inside a ring of 32 dummy units, each bit placed point-symmetric about the array's centre, where bit 0 sits, with the fixed and rounding units one row above and below it; each column carries its bit lines on Metal4, so no bit wire is longer than a few tens of microns;
- the steering switches and Seq, in one row;
- the input pair, eight two-finger units in the order A B B A A B B A with a dummy finger at each end, beside its tail;
- the NMOS load, four two-finger units of 12.5u/10u in the order A B B A (A on diode, B on out) with a dummy finger at each end;
- the latch, mirrored about its own tail, with the outp and outn tracks of its gate channel side by side, an empty track between them and the input tracks, and the control segments and another empty track between them and the state tracks. With the state tracks beside them (2.8 fF each) the latch kept its last decision by 4.4 mV at its inputs; now outn couples 0.54 fF to stateb and the shift is within 0.23 mV (design notes, "The latch kept its last decision").

Guard rings surround every device row. ``signoff run signoff/core.toml`` finds no DRC error, matches LVS, and extracts 531 fF of wiring. ``python3 -m etfuse.centroid`` extracts the layout flat with Magic, reads each device's position and nets, and finds the centroids of the pair's two halves, the load's two halves and every DAC bit at their array's centre (0.000 um against a tolerance of 0.1 um), with a dummy at every end of each array. It also finds the latch's eight matched pairs by their nets (input pair, cross-coupled PMOS and NMOS, kickback dummies, the two kinds of reset switch and both devices of the output inverters) and checks that each pair's halves are the same size and mirror each other about the tail's centre line (0.000 um). It runs in ``make check``, and three planted faults must fail it while DRC and LVS pass: ``pair_interleaved`` (the pair drawn A B A B, which passes core_gain too), ``load_aabb`` (the load drawn A A B B) and ``dac_rows_swapped`` (two rows of one DAC half exchanged, which moves bits 2 to 4 off the centre).

The array replaced a DAC drawn as one row of 596 um, whose bit wires ran beside the supply and each other along the whole row:

.. list-table:: Extracted core at slow_cold, before and after the DAC array (``signoff extract``, preamp and noise benches, ``signoff sim`` on each layout)
   :header-rows: 1

   * - Figure
     - One-row DAC
     - Array DAC
   * - wiring on n4 / n3
     - 165.5 / 82.6 fF
     - 16.5 / 16.9 fF
   * - wiring on pbias
     - 191.2 fF
     - 119.9 fF
   * - whole core
     - 824 fF
     - 531 fF
   * - preamp bandwidth
     - 2.55 MHz
     - 5.13 MHz (6.7 MHz on the schematic)
   * - strobe gain over the 1 kHz gain
     - 0.48
     - 0.69

The remaining gap to the schematic's bandwidth is out's own wiring (36.8 fF, 15.7 fF of it to diode). With the latch resized for offset, the bandwidth at slow_cold is 4.97 MHz extracted against 7.10 MHz on the schematic at code 16, and 4.58 against 6.71 MHz at code 31 (preamp bench, ``signoff sim`` on each netlist); the latch's 6u/0.4u input pair takes about 0.15 MHz of it.

.. image:: bias_layout.png

The bias, drawn by ``layout/bias.tcl``. The diode and the six branch units are one 16-finger PMOS of 4u/4u a finger in the order dummy f2 f2 r0 r0 f0 f0 d d f1 f1 r1 r1 f3 f3 dummy, each unit's two fingers sharing its drain strip, so that the reference pair, the normal fuse pair, the low-threshold pair and the diode share the array's centre. Each cascode sits under its unit's drain, with unit 1's dump cascode beside its own, and the small PMOS devices in the gaps and at the ends of that row. The NMOS bias, tail-bias and power-down devices are a row below, in a ring of their own, with the precharge's switch, sink, capacitor and inverter NMOS in a ring at the right of that row, its replica and inverter PMOS in an n-well at the bottom right, and the delay device between the array and the first routing channel. The units take vdd from a Metal3 plate over the array with five cuts on each source strip, fed at the array's centre by a Metal4 strap, so the wiring is alike on both sides. ``python3 -m etfuse.centroid --cell bias`` finds each unit by the branch its cascode reaches, and checks that the groups share the centre with a dummy at each end (0.000 um).

.. image:: front_layout.png

The front end, drawn by ``layout/front.tcl``. The mux row has nine slots, each with the copy on nref, the first half, the shunt and the second half, and every slot is drawn alike, so that their own wiring cancels between a fuse's path and Rcal's. Slot 8, the calibration input, sits in the middle of the row with Sd beside it, the ncom and nref pins above it and the resistor array below it, so that the Rcal path's wire matches a fuse's (see Read paths and their wires). ncom runs under the row on a 1 um Metal3 track and nref on its own track 2.1 um away, and each first half reaches ncom through a pad of ten cuts. The first halves and their copies are drawn without the generator's Metal2 over their strips, which coupled ncom to the grounded midpoints beside it and nref to vss. The fuse wires run straight down to their pins on the bottom edge, 1.5 um wide. Rref and Rcal are six rppd strips of 3.25u x 49.92u in the order dummy, Rref, Rcal, Rcal, Rref, dummy, with each resistor's two strips joined at the far end, Rcal's on Metal1 and Metal2 and Rref's over them on Metal3, and Rcal's return runs down the array's right side to the vss pin much as a fuse wire runs to its pin. The clamps sit in an n-well ring on vdd right of slot 8 (with the well at the input instead, a clamp would leak about 40 times more at fast_hot). Magic writes rppd without EXTBlock, which the script adds inside each resistor cell with KLayout. ``python3 -m etfuse.centroid --cell front`` checks that Rref's and Rcal's strips share the array's centre between dummy strips, and that the nref copies sit one step from their first halves. The planted fault ``front_rcal_beside`` draws Rcal's strips beside Rref's, which DRC and LVS pass and the centroid check fails, and ``front_fuse_wire_narrow`` draws fuse 3's wire 0.3 um wide, which DRC and LVS pass and the wire check fails (-23.0 ohm against the Rcal path; DRC and LVS by ``signoff run signoff/front.toml --only drc,lvs`` on a patched copy).

Abstracts
~~~~~~~~~

Each drawn block comes with a LEF abstract for the level above, written by its layout script beside the GDS. Every pin is one short shape at the block's edge, with its direction and use, and Metal1 to Metal5 are obstructed over the whole block except a halo round each pin on its own layer, so a router can reach a net only at its pin and cannot run a wire over or beside the inputs. This matters most for ncom, whose tap point is part of every fuse's read path (see Read paths and their wires). ``tests/test_lef.py`` reads each abstract and fails on a pin without direction or use, on a pin with more than one shape or away from the edge, and on a routing layer that leaves part of the block open, and it checks the edges in the tables below against the abstracts. signoff's lef check judges each abstract against its layout in the block's own configuration.

The core's pins leave on Metal5, which the core uses for nothing else: a via stack from each net and a run to the nearest edge that has room, ending in a 0.5 um tab that is the pin.

.. list-table:: Core abstract, 113.78 x 102.55 um
   :header-rows: 1

   * - Pins
     - Direction
     - Use
     - Edge
     - Layer
   * - inp, inn
     - input
     - analog
     - left
     - Metal5
   * - vtail, out, diode
     - inout, output, output
     - analog
     - left
     - Metal5
   * - vdd, vss
     - inout
     - power, ground
     - left
     - Metal5
   * - code4, codeb4, code3, codeb3, code2, codeb2, code1, codeb1, code0, codeb0, round, roundb, eq
     - input
     - signal
     - top
     - Metal5
   * - pbias
     - inout
     - analog
     - top
     - Metal5
   * - clkb
     - input
     - signal
     - bottom
     - Metal5
   * - q, qb
     - output
     - signal
     - bottom
     - Metal5

The bias's signal pins are Metal2 stubs on its left edge, facing the controller's kit cells, with ncom and nref on the right edge, facing the front end, and vdd and vss on Metal4 at the left corners.

.. list-table:: Bias abstract, 99.30 x 46.00 um
   :header-rows: 1

   * - Pins
     - Direction
     - Use
     - Edge
     - Layer
   * - ibias
     - input
     - analog
     - left
     - Metal2
   * - pbias, vtail
     - output
     - analog
     - left
     - Metal2
   * - pd, pdb, imode0, imode0b, imode1b
     - input
     - signal
     - left
     - Metal2
   * - vdd, vss
     - inout
     - power, ground
     - left
     - Metal4
   * - ncom, nref
     - output
     - analog
     - right
     - Metal2

The front end's pins are Metal2 stubs 0.5 um deep, each wider than the wire behind it on one side, so that the abstract's pin is the stub alone. The selects and the inputs sit on the top edge, facing the bias and the core, and the fuses and vss on the bottom edge.

.. list-table:: Front end abstract, 91.26 x 69.72 um
   :header-rows: 1

   * - Pins
     - Direction
     - Use
     - Edge
     - Layer
   * - ncom, nref
     - inout
     - analog
     - top
     - Metal2
   * - sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, sel8, selb0, selb1, selb2, selb3, selb4, selb5, selb6, selb7, selb8
     - input
     - signal
     - top
     - Metal2
   * - vdd
     - inout
     - power
     - top
     - Metal2
   * - fuse0, fuse1, fuse2, fuse3, fuse4, fuse5, fuse6, fuse7
     - inout
     - analog
     - bottom
     - Metal2
   * - vss
     - inout
     - ground
     - bottom
     - Metal2


etfuse64
========

etfuse64 holds 64 fuses inside the IP. They are programmed once at test through a 3.3 V path and read at every power-up by etfuse's read path: the same bias and sense core, unchanged and as drawn, with the fuses, their row and column circuits, a reference and three calibration legs in place of etfuse's front end. This first cut is schematic netlists for the new blocks, with etfuse's extracted bias and core. Nothing of the array is drawn yet.

A cell is a silicided poly link (the kit's rsil, 0.5u x 6.1u, 100 ohm at 27 C) from its column's bit line bl to its node f, and two 3.3 V NMOS: Mp (160u/0.6u, gate wlp) from f to the program return, which carries the program current, and Mr (56u/0.65u, gate wlr) from f to the read return, which carries the read current. The program return is held at vss by two footers while a column is programmed and at vdd otherwise, so that no off Mp leaks from an intact cell's f in a read. A column has its program switch Pc (3.3 V PMOS, 1000u/1u, from vqps, n-well on vmax) as the output of a current mirror, a bl pull-down that holds bl at vss unless the column is read or programmed, the read isolation device Mi (240u/0.6u, gate on vdd), which keeps the thin-oxide switch behind it below vdd - VT while bl is at vqps, and the T-switch Sc of etfuse's mux onto ncom. A fuse reads 1 when its link is above the calibration resistor Rcal (about 8 kohm): ncom carries the fuse branch's current through Sc, Mi, the wires, the link and Mr, and calibration has trimmed the comparator against Rcal through copies of the same Sc, Mi and Mr and of the mean wire of the 64 read paths.

Every device that a node at vqps can reach is a 3.3 V device at its rated length (0.6 um for NMOS and 0.5 um for PMOS, or more). The wires of the array are modelled from its floor plan at the metal's maximum sheet resistance at the corner's temperature, with 50 vias at each change of layer and 67 contacts at each end of a link on the program current's path, so that 20 mA stays within the kit's rules (process specification, section 2.15).

The kit has no fuse. The link is modelled as the rsil resistor in series with a stated blow model (``efuse_blow``): once the link has carried 8 mA or more for 1 us in all, its resistance becomes r_blown, an instance parameter that the benches set (50 kohm by default).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vqps
     - supply
     - program supply, 3.1 V ± 0.1 V while programming; 0 V or 3.0 to 3.2 V while reading, settled (never floating) from reset release to valid. The 3.3 V devices' rating is 100 mV above the top of the range, which leaves room for the edges
   * - ibias, clk, rst_n, pd, trim_ovr, trim_in<4:0>
     - in
     - as in etfuse; pd is honoured only once valid has risen, and valid stays low in program mode, so pd is ignored there. trim_ovr and trim_in are taken on the sequencer's first edge, the second or third falling clock edge after rst_n rises, and must be stable from before rst_n rises until then. With trim_ovr high a margin read or a verify takes trim_in's code in place of its leg's calibration, so its threshold holds only for a code found at that mode's own current (the trim that holds the normal threshold leaves the series drops' difference, several percent of the threshold)
   * - prog_en
     - in
     - taken with trim_ovr; 1 selects program mode, in which no power-up read is made, and it must stay high from reset release to the last prog_done. It gates wlp and col_prog directly, so with prog_en low no program line is driven whatever state the flops power up in, and it also passes three flops to the sequencer, so a low during a pulse ends that pulse in order and gives its fuse prog_ok 0
   * - prog_go
     - in
     - the request of a four-phase handshake with prog_done (see Program sequence): taken when it is high on two falling edges in a row after being low, while prog_done is high; a high shorter than one clock cycle is never taken, and one raised before prog_done rose, or during a pulse or its verify, starts nothing
   * - addr<5:0>
     - in
     - fuse to program, row in addr<5:3> and column in addr<2:0>; set before prog_go rises and held until prog_done falls, on the edge that latches it
   * - margin<1:0>
     - in
     - taken with trim_ovr: 00 normal read, 01 high threshold (10 uA, trip at 2 Rcal), 10 low threshold (40 uA, trip at Rcal/2), 11 reads as normal; ignored in program mode
   * - data<63:0>
     - out
     - fuse 8 r + c in bit 8 r + c, settled before valid rises
   * - trim<4:0>, valid, cal_err
     - out
     - as in etfuse; in program mode trim<4:0> and cal_err show the last verify's calibration, at the high threshold
   * - prog_done, prog_ok
     - out
     - prog_done rises with prog_ok 0 when program mode's power-up calibration ends, falls (with prog_ok) on the edge that takes prog_go, and rises again only once the pulse and its verify have ended and prog_go is low; prog_ok = 1 when the whole pulse ran with prog_en high, the verify read at the high threshold gave 1 and its calibration did not run out of codes

Read
----

A read follows etfuse's sequence. After reset release the controller lets the path settle for eight cycles with the mode's leg selected, calibrates against that leg with the five-trial search, then reads the 64 fuses row by row with the code held, two cycles a fuse. Each row starts with one settle step, with the row's wlr raised and column 0 selected and its strobe dropped, so the read takes 72 steps, and valid rises 16.4 us after reset release. In a margin mode every read step, each row's settle step among them, takes six cycles: cmp_en stays low for four more cycles, so Seq opens 500 ns after the column select and the strobe comes 50 ns later, and valid rises 45.2 us after reset release. A fuse at the high threshold settles into 2 Rcal at 10 uA, a time constant of about 63 ns at slow_hot, against 100 ns from select to Seq's opening in two cycles. The calibration trials keep two cycles in every mode, since the leg stays selected through them. The array bench starts from the operating point with vdd up, brings vqps up from 0 V over the first microsecond and holds reset for 1.5 us, and its power_up figure (17.9 us) counts those 1.5 us, as etfuse's read bench counts its supply ramp and reset. wlr of a row stays at vdd for its eight reads, and every column that is neither read nor programmed has its bl held at vss. A column's bl therefore starts each read from vss, and after an intact fuse so does ncom's side, so a read starts with ncom tied to nref: an NMOS switch between the two inputs is on from the falling edge that starts each step to the next rising edge, 50 ns, driven by a kit flop that takes cmp_en on the rising edge and a NOR with the clock. Two PMOS clamps from ncom and nref to vss, with their gates at vss and their wells on their sources, hold a blown fuse's ncom near 0.5 V, so that the read after it starts from a settled bias. The readtrip bench gives the trip point's move against a settled read after an intact and after a 50 kohm neighbour at each corner (Results).

Margin modes
------------

Each mode calibrates on its own leg at its own current, so the series drops of Sc, Mi and Mr are copied at the current of the reads, and the threshold is the leg's resistance. The legs are built of Rcal's strips (rppd 2.5u x 38.4u): two in series for Rcal, four in series for 2 Rcal, and two pairs in parallel for Rcal/2. The reference branch stays at 20 uA through Rref, so in the low-threshold mode the comparator trims the difference between the leg's drops at 40 uA and the reference's at 20 uA, and in the high one the difference at 10 uA.

.. list-table::
   :header-rows: 1

   * - margin<1:0>
     - fuse current
     - leg
     - threshold
   * - 00, 11
     - 20 uA
     - csel<8>, Rcal
     - Rcal
   * - 01
     - 10 uA
     - csel<9>, 2 Rcal
     - 2 Rcal
   * - 10
     - 40 uA
     - csel<10>, Rcal/2
     - Rcal/2

The margin bench judges each threshold as the controller reads it. Operating points give the threshold without the comparator: the trip is where ncom with the fuse under test selected crosses ncom with the mode's leg selected, to which calibration trims the comparator, with vqps at 0 V and at 3.2 V, the top of its read range. A transient with vqps at 0 V then calibrates on the mode's leg with the controller's search and reads the column in the controller's six-cycle steps. Four reads with the column kept selected bisect the fuse's settled trip, and three reads after an intact and three after a 50 kohm neighbour, read by turns, bisect it again. The shift after a neighbour is that trip less the settled one, at a resolution of 0.125 % of the threshold. A row's figure is the larger of the operating point's error plus the shift after either neighbour and the transient read's own error after either neighbour, which holds the trim's residue, moved by the operating points' difference between the two vqps. A bisection whose reads all go one way fails the run. The trim demand, ncom minus nref with the leg selected, must be taken up by the calibration, whose trim reaches at least 15 mV a side (etfuse's row trim_reach).

The bench holds the read path of the readtrip bench and not the whole array, since a transient of the array takes about three times the CPU: etfuse's extracted bias and core, the reference and legs, the column under test and the one read before it, each with eight cells, and the six other columns' switches on ncom. The column under test returns through the read wire of fuse 4, the most of the 64 (12.08 ohm at 125 C). Figures of the clean-clone CI run of commit 23613ef (schematic array blocks, etfuse's extracted bias and core), with vqps at 0 V. Every shift is half a resolution step, and the largest figure, 0.50 % at slow_cold, is the trim's residue in the high-threshold mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rcal
     - high threshold: operating point, shift after an intact and a 50 kohm neighbour, row figure
     - low threshold: the same
     - codes, high and low
     - highest input
   * - typ
     - 8.01 kohm
     - -0.002 %, -0.0625 and -0.0625 %, 0.125 %
     - -0.013 %, -0.0625 and -0.0625 %, 0.076 %
     - 18 and 11
     - 173.6 mV
   * - slow_cold
     - 8.72 kohm
     - -0.007 %, +0.0625 and +0.0625 %, 0.500 %
     - -0.039 %, -0.0625 and -0.0625 %, 0.125 %
     - 19 and 7
     - 189.1 mV
   * - fast_hot
     - 7.35 kohm
     - +0.048 %, -0.0625 and -0.0625 %, 0.125 %
     - +0.001 %, +0.0625 and +0.0625 %, 0.063 %
     - 19 and 11
     - 162.2 mV
   * - slow_hot
     - 8.97 kohm
     - +0.008 %, -0.0625 and -0.0625 %, 0.250 %
     - -0.022 %, -0.0625 and -0.0625 %, 0.085 %
     - 19 and 8
     - 197.3 mV
   * - sf_cold
     - 7.93 kohm
     - -0.004 %, +0.0625 and +0.0625 %, 0.058 %
     - -0.024 %, +0.0625 and +0.0625 %, 0.250 %
     - 19 and 9
     - 173.1 mV

With vqps at 3.2 V the operating points move the thresholds by under 0.001 percentage points (the same run), since each leg's copy of Pc sits on vqps as the column's own does.

Program sequence
----------------

With prog_en high at reset release, the controller settles and calibrates on the normal leg, then raises prog_done with prog_ok at 0 and waits with csel<8> selected and no strobe. prog_done rises 19 clock cycles after reset release (1.9 us at 10 MHz), or 9 cycles with trim_ovr: two for the reset synchroniser, seven of settling and, without trim_ovr, ten for the search. Programming is a four-phase handshake that the controller enforces, so a tester never reads a stale prog_done or prog_ok. A tester programs one fuse at a time:

1. Wait for prog_done high, set addr, then raise prog_go. addr needs no setup time before prog_go, but it must stay put until prog_done falls.
2. prog_go passes two flops. On the third falling clock edge after it rises (edge P, 200 to 300 ns at 10 MHz) the controller latches addr, clears prog_done and prog_ok, and raises col_prog of the column. A prog_go that is high for under one clock cycle is never taken, and one high for two cycles or more always is.
3. Wait for prog_done low (at most 400 ns after prog_go rose), then lower prog_go. addr may change from then on. prog_go must stay low for two cycles or more before the next request.
4. col_prog turns the column's Pc on as the output of its current mirror, whose reference comes up a few hundred ns later, once Mp conducts. From edge P + 1 to P + 51 wlp of the row is at vqps, so Mp of the addressed cell conducts for 50 cycles (5 us at 10 MHz). The other columns' bl stay at vss and the other rows' Mp stay off. At P + 52 col_prog falls.
5. The controller then selects leg 9 at 10 uA, settles for eight cycles and calibrates, and makes one settle step and one read step of the fuse at the high threshold, six cycles each as in a margin read. With trim_ovr high the calibration is skipped and trim_in's code is used.
6. prog_done rises at P + 83 (P + 73 with trim_ovr), or, if prog_go is still high then, on the third falling edge after prog_go falls. Read prog_ok on that rise: it is 1 only if the whole pulse ran with prog_en high, the fuse read above 2 Rcal and the verify's calibration did not run out of codes (cal_err 0). trim<4:0> and cal_err then show the verify's calibration.

prog_en must stay high from reset release to the last prog_done. A prog_go that is held high after a request gives exactly one pulse, and prog_done stays low until prog_go falls. A prog_go raised during a pulse or its verify starts nothing. A low of prog_en drops wlp and col_prog at once at the pins and ends the sequencer's pulse in order (wlp first, col_prog a cycle later), and that fuse gets prog_ok 0. Once prog_en is high again, the tester should wait 1 us before the next request, since a request taken within three cycles of its return is cut too. The times above are those of the logic bench (``tb/etfuse64_tb.sv``, which follows these steps over all 64 fuses and also drives held, short and busy prog_go and prog_en lows in a pulse) at 10 MHz, with prog_go moved from 5 to 95 ns after a falling edge. The array and verify benches follow the same steps with fixed times: prog_go rises at 3.45 us and falls 400 ns later, it is taken at 3.7 us, and prog_done rises after the verify at 12.0 us.

The blow needs 8 mA for 1 us. Pc passes a bounded current: 1,350 ibias (13.5 mA at 10 uA) from the column's mirror, less where the path's resistance holds it down. The window over ibias and mismatch is set by the column's reference chain, a quarter-unit copy of the bias (2u/4u), its 1u/2u NMOS diode and its 54:1 mirror, then the 10u/1u hv PMOS diode of Pc's 100:1 mirror. Over 20 seeds of mismatch the fuse current spreads by 0.7 % sigma at ss, 125 C, where Pc runs in triode, and by 3.3 % at ff, 1.32 V, -40 C, where the mirror sets it (window bench, CI run of commit 1e5d911). Three sigma from the mean, fuse 63 at 200 ohm and 9 uA gets 10.32 mA at ss, 125 C and fuse 0 at 50 ohm and 11 uA 18.78 mA at ff, 1.32 V, -40 C. A fuse that blew only to between Rcal and 2 Rcal reads 1 in a normal read and 0 in the verify. It cannot be programmed again, since a link of several kohm passes well under a milliamp from vqps, so the part is rejected. Reset at any time drops wlp and col_prog at once.

Power sequencing
----------------

rst_n must be low from before vdd rises until vdd is within 1.08 to 1.32 V, and prog_en must be low outside test. vdd and vqps may then come up and go down in either order and at any rate. Every level shifter of the program path (the row drivers' wlp and the columns' Pc gate pull-ups) runs on vqps itself, with only its wells on vmax = max(vdd, vqps), and carries a detector of 3.3 V devices that holds wlp at vss, Pc's gate at vqps and bl at vss while vdd is missing. Pc's mirror has no reference current without vdd. So no fuse carries a program current unless the controller asks for it. The well switch keeps the PMOS wells on the higher supply, so Pc's drain junction stays off with vqps at 0 V.

Programming needs vdd within 1.08 to 1.32 V and vqps at 3.1 V ± 0.1 V for the whole pulse. The kit rates its 3.3 V devices at a gate-source voltage of 3.3 V at most (process specification, sections 2.4 and 2.5). With gates that swing from vss to vqps, an off Pc, Mp or Mr sits at vqps in steady state, so vqps stops 100 mV below the rating to leave room for the edges. The corners run vqps at 3.1 V (typ), 3.0 V (slow_cold, slow_hot) and 3.2 V (fast_hot, sf_cold). A read is right with vqps at 0 V or at 3.0 to 3.2 V, and vqps must be settled, never floating, from reset release to valid.

The program bench brings vqps up with vdd present, runs a pulse on fuse 63 (the most wire, its link at 200 ohm) with ibias at 9 uA and one on fuse 0 (the least wire, its link at 50 ohm) with ibias at 11 uA, reads fuse 63 with vqps present, ramps each supply with the other present and vqps with vdd at 0 V (2 us ramps), and sweeps vqps up with vdd present and then vdd down with vqps present in DC, the limit of a slow ramp, every input low. Figures from the sign-off run that ``.ci/run`` made on commit a836146 (schematic array):

.. list-table::
   :header-rows: 1

   * - Corner
     - least current, fuse 63 at 200 ohm and 9 uA, from 0.5 us into the pulse
     - time at 10 mA or more
     - fuse 0 at 50 ohm and 11 uA, and the peak of either pulse
     - largest current through another fuse, or any fuse in the read
     - largest 3.3 V stress
     - largest thin-oxide stress
   * - typ
     - 11.69 mA
     - 4.84 us
     - 15.80 mA, 15.81 mA
     - 59.0 uA
     - 3.143 V
     - 1.281 V
   * - slow_cold
     - 11.35 mA
     - 4.81 us
     - 14.53 mA, 14.54 mA
     - 37.2 uA
     - 3.036 V
     - 1.220 V
   * - fast_hot
     - 11.75 mA
     - 4.75 us
     - 16.56 mA, 16.59 mA
     - 67.6 uA
     - 3.259 V
     - 1.415 V
   * - slow_hot
     - 10.49 mA
     - 4.64 us
     - 13.94 mA, 13.95 mA
     - 33.0 uA
     - 3.047 V
     - 1.166 V
   * - sf_cold
     - 12.03 mA
     - 4.85 us
     - 15.12 mA, 15.13 mA
     - 41.0 uA
     - 3.243 V
     - 1.185 V
   * - ff, 1.32 V, -40 C
     - 12.66 mA
     - 4.89 us
     - 17.14 mA, 17.17 mA
     - 90.0 uA
     - 3.247 V
     - 1.410 V

The pulses run with the programmed links' blow model off, so that the path's current shows over the whole pulse, and with each link moved from the neck's own value at the corner to 200 or 50 ohm. The wires carry their vias and contacts at the metal's maximum sheet at the corner's temperature. The disturb figure counts the read. A resistor between each row driver's buffer and its line gives wlr edges of 15 to 23 ns, so Mr's channel charge no longer passes through the row's links at a quarter of a milliamp. csel's edges stay fast, because a slow turn-off of one column, overlapping the next one's turn-on, takes settling time that the read does not have at slow_hot, and their charge goes mainly through the fuse just read (90 uA at most, at ff, 1.32 V, -40 C). The program bench's second pulse ends as a low on prog_en ends it, with wlp and col_prog falling together at the pins, and the first in the controller's order. Each 3.3 V device's stress is taken from its own terminals, and each 3.3 V PMOS's gate against its well. With vqps at 3.2 V at most, an off device sits 100 mV under the rating in steady state, and the edges' kicks stay within it. The verify bench gives the same figure for column 0, its cells and row 0's driver over a pulse whose link blows, after which bl0 and the column's other f nodes stand at vqps (hv_stress_blown). The largest thin-oxide stress is on the limiter next to a pull-down gate in a row driver's level shifter (xnlj), at fast_hot, where vdd is 1.32 V, and 1u/1u capacitors on the limiters' sources keep it at 1.415 V.

Results
-------

The rows of ``signoff/etfuse64.toml`` with their figures at the five corners, from the sign-off run that ``.ci/run`` made on commit 23613ef (schematic array blocks, etfuse's extracted bias and core), with vqps at 3.1 V at typ, 3.2 V at fast_hot and sf_cold and 3.0 V at slow_cold and slow_hot. The limits of the two locked rows are the specification's, the others the project's own.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - limit
     - typ
     - slow_cold
     - fast_hot
     - slow_hot
     - sf_cold
     - figure
   * - array_function_typ
     - bits
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - one run: preset pattern, fuse 63 programmed and verified, then a read of all 64
   * - array_function
     - bits
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - the same run at each corner
   * - power_up (the project's own)
     - us
     - at most 20
     - 17.90
     - 17.90
     - 17.90
     - 17.90
     - 17.90
     - reset release to valid, plus 1.5 us from the supplies to reset release
   * - program_verify (the project's own)
     -
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - prog_ok after fuse 63's pulse in the array run, its link blown to 1.07 times 2 Rcal, read on the rise of prog_done after a pulse of 8 mA or more for 1 us or more
   * - program_current (the project's own)
     - us
     - at least 4
     - 4.84
     - 4.82
     - 4.74
     - 4.65
     - 4.85
     - time of fuse 63's 5 us pulse at 10 mA or more, 200 ohm link, ibias 9 uA, hot wires with their vias and contacts, blow model off
   * - program_peak (the project's own)
     - mA
     - at most 20
     - 15.81
     - 14.54
     - 16.59
     - 13.95
     - 15.13
     - largest current of either pulse, fuse 0 with a 50 ohm link and ibias 11 uA; 17.17 mA at ff, 1.32 V, -40 C (program_peak_cold)
   * - program_window_low, program_window_high (the project's own)
     - mA
     - at least 10, at most 20
     - -
     - -
     - 18.49
     - 10.36
     - -
     - three sigma of 20 seeds from the mean: fuse 63 at 200 ohm and 9 uA at slow_hot (below), fuse 0 at 50 ohm and 11 uA at ff, 1.32 V, -40 C (above, in the fast_hot column)
   * - program_disturb (the project's own)
     - uA
     - at most 100
     - 73.8
     - 46.6
     - 84.0
     - 41.1
     - 51.5
     - largest current through another fuse in the pulses, or any fuse in the read, the ramps and the DC sweep
   * - thin_oxide_stress (the project's own)
     - V
     - at most 1.45
     - 1.281
     - 1.220
     - 1.415
     - 1.166
     - 1.185
     - largest voltage across two terminals of a thin-oxide device, pulses, ramps and DC sweep
   * - hv_stress (the project's own)
     - V
     - at most 3.3
     - 3.143
     - 3.036
     - 3.259
     - 3.045
     - 3.242
     - largest gate-source or gate-drain voltage of a 3.3 V device from its own terminals, and each 3.3 V PMOS's gate against its well, pulses, ramps, read with vqps present and DC sweep
   * - hv_stress_blown (the project's own)
     - V
     - at most 3.3
     - 3.143
     - 3.028
     - 3.259
     - 3.037
     - 3.232
     - the same for column 0, its cells and row 0's driver in the verify run, whose link blows
   * - verify_normal_read (the project's own)
     -
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - fuse 62 of the array run, a link preset to 10 kohm, its bit in the normal read
   * - verify_rejects (the project's own)
     -
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - prog_ok in the verify deck, whose pulse blows fuse 0 only to 10 kohm
   * - margin_high_vqps0, margin_high_vqps (the project's own)
     - %
     - at most 5
     - 0.125, 0.125
     - 0.500, 0.500
     - 0.125, 0.125
     - 0.250, 0.250
     - 0.058, 0.058
     - trip against 2 Rcal, vqps at 0 V and at 3.2 V: the operating point's error plus a six-cycle read's shift after the worse neighbour, or that read's own error with its trim residue where larger
   * - margin_low_vqps0, margin_low_vqps (the project's own)
     - %
     - at most 5
     - 0.076, 0.076
     - 0.125, 0.125
     - 0.063, 0.063
     - 0.085, 0.085
     - 0.250, 0.250
     - the same against Rcal/2
   * - read_settling (the project's own)
     - mV
     - at most 1
     - 0.19
     - 0.55
     - 0.32
     - 0.55
     - 0.06
     - largest move of a normal read's trip point after an intact and after a 50 kohm neighbour, against settled reads of the same column, code held from its calibration (readtrip)
   * - read_settling_goal (the project's own, stretch)
     - mV
     - at most 0.5
     - 0.19
     - 0.55
     - 0.32
     - 0.55
     - 0.06
     - the same against the plan's goal, unmet at slow_cold and slow_hot
   * - input_headroom (the project's own)
     - mV
     - at most 200
     - 173.6
     - 189.1
     - 162.2
     - 197.3
     - 173.1
     - highest input at a threshold
   * - pattern_leakage (the project's own)
     - mV
     - at most 0.08
     - -
     - -
     - 0.028
     - -
     - -
     - trip move between every other fuse intact and open
   * - wlp_rise (the project's own)
     - us
     - at most 1
     - -
     - -
     - -
     - -
     - 0.178
     - wlp within 50 mV of vqps after its input edge
   * - wlp_off_ramp (the project's own)
     - mV
     - at most 100
     - -
     - -
     - -
     - -
     - 0.92
     - highest wlp while either supply ramps
   * - path_mismatch (the project's own)
     - mV
     - at most 0.12
     - -
     - 0.078
     - 0.037
     - -
     - -
     - sigma of 20 seeds of fuse 63's series drops against the normal leg's copies
   * - path_mean (the project's own)
     - mV
     - -0.05 to 0.05
     - -
     - -0.019
     - -0.004
     - -
     - -
     - mean of the same 20 seeds
   * - logic_bench
     - failures
     - at most 0
     - 0 of 995 checks
     - -
     - -
     - -
     - -
     - one run, with the datasheet's program steps over all 64 fuses, held, short and busy prog_go, and prog_en lows in a pulse
   * - reset_test
     - unknown outputs
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - RTL and synthesised netlist, 30 reset checks, 24 result checks
   * - setup_slack
     - ns
     - at least 0
     - 3.453
     - -
     - -
     - -
     - -
     - routed, slow Liberty, 5 % derate
   * - hold_slack
     - ns
     - at least 0
     - 0.109
     - -
     - -
     - -
     - -
     - routed, fast Liberty, 5 % derate
   * - route_violations
     -
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - detailed route, 1041 cells

The read path's supply current in the array run is 111.9 uA at typ (analog path and kit cells, averaged over the reads from 15.1 us to valid; 102.1 to 131.7 uA over the corners, the CI run of commit 23613ef). d_cosim draws none, and the flow's power report gives the controller 65.9 uA while reading and 14.6 uA after valid, so the part takes about 176 uA while reading, over the plan's 160 uA.

A read's settling is now judged on its own (read_settling). The readtrip bench bisects the link at which a column flips after an intact and after a 50 kohm neighbour, with the code held from a calibration, and compares each with reads of the same column kept selected from the read before, without the input equaliser. The shift, in mV at the read's current, is at most 0.55 mV (slow_cold and slow_hot, after the 50 kohm neighbour), against the row's 1 mV and the plan's 0.5 mV goal, which the two ss corners miss. The bench's resolution is 0.12 to 0.13 mV. On the ninth cut's read path the same bench gave 4.79 mV after an intact neighbour at slow_hot. The bench has no mismatch and holds code 16. With 8 mV of input offset put in front of the core at slow_hot (runs by hand of its deck) the search ended at code 10 or 21 and the shift after the 50 kohm neighbour was 0.91 or 0.30 mV, so the shift grows as the code moves from 16 (see below). Open and marginal neighbours are not yet run (``signoff/pending``). Margin reads are judged by the margin bench (Margin modes).

Margin of a 64-bit read
~~~~~~~~~~~~~~~~~~~~~~~

The read's 6 mV of sense margin has to hold the read's settling, the path's uncalibrated offset against its leg, the core's trimmed offset and noise. The table adds them at the corners where each has a run. The settling is the readtrip bench's shift at code 16, the path offset is the mean plus three sigma of path_match's 20 seeds (fuse 63 against the normal leg), the trimmed offset is the yield model's 99.9 % point (``python3 -m etfuse.model --seeds 2000 --draws 100``, etfuse's read path, commit a87beb6), the noise is 3.1 times the noise row's rms figure (etfuse's noise bench, an estimate from .noise), and the clamps' loading of ncom is the plan review's single-device estimate. Settling, and the path offset at slow_cold and fast_hot, come from the CI run of commit 23613ef (schematic array blocks, extracted core and bias). The path offset at typ, slow_hot and sf_cold comes from ``signoff sim signoff/etfuse64.toml path_match --corner CORNER`` on the same benches, runs by hand with the same 20 seeds, and the noise at slow_hot from ``signoff sim signoff/etfuse.toml noise --corner slow_cold --at temp=125``, ss, 1.08 V, 125 C, by hand (148.8 uV rms). etfuse's configuration has no sf corner and its yield model runs at its own three corners only, so those terms stay unknown there.

.. list-table::
   :header-rows: 1

   * - mV
     - typ
     - slow_cold
     - fast_hot
     - slow_hot
     - sf_cold
   * - settling, code 16
     - 0.19
     - 0.55
     - 0.32
     - 0.55
     - 0.06
   * - path offset, mean + 3 sigma
     - 0.12
     - 0.25
     - 0.11
     - 0.23
     - 0.21
   * - trimmed offset, 99.9 %
     - 1.78
     - 2.03
     - 1.69
     - not run
     - not run
   * - noise, 3.1 sigma
     - 0.35
     - 0.32
     - 0.42
     - 0.46
     - not run
   * - clamps' loading of ncom
     - not run
     - not run
     - 0.42
     - not run
     - not run
   * - left of the 6 mV
     - at most 3.56
     - at most 2.85
     - 3.04
     - unknown
     - unknown

The plan asks for at least 2 mV left at every corner. fast_hot holds it with every term, slow_cold with every term but the clamps' loading, whose leakage is ten times smaller at ss, 125 C (41 against 390 nA), and typ would need 1.56 mV of clamp loading to miss it. slow_hot lacks the model, and sf_cold the model and the noise, and the settling term is at code 16 only, while the calibration's code spreads with the core's offset (0.91 mV of settling at code 10 at slow_hot). The budget is open (``signoff/pending``, etfuse64_margin_budget).

Benches
-------

Every etfuse64 bench is a plain ngspice deck in ``benches/``, run by ``signoff/etfuse64.toml`` at the five corners of its specification unless the table says otherwise. The decks include the new blocks' netlists, and signoff supplies etfuse's extracted bias and core.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Corners
   * - array (``array64.sp``)
     - supplies up from the operating point with reset held for 1.5 us, program mode: calibration, one pulse on fuse 63 (intact before it, blown to 1.07 times 2 Rcal at the corner) and its verify; reset, then a read of all 64 with a preset pattern of intact links, links blown to 50 kohm, one link blown weakly to 10 kohm (fuse 62) and links 6 mV above and below the threshold, each marginal one read right after an extreme one of the other sign. The marginal links are sized from bench copies of Rcal and of an intact link and from the normal leg's current, read at the end of a short run to just before reset release
     - all five
   * - program (``program64.sp``)
     - vqps up with vdd present, then 5 us pulses on fuse 63 (link at 200 ohm, ibias 9 uA) and on fuse 0 (link at 50 ohm, ibias 11 uA) with their blow models off, every other fuse intact, a read of fuse 63 with vqps present, vqps ramped down and up with vdd present, vdd ramped with vqps present, and vqps ramped with vdd at 0 V (2 us ramps); then a DC sweep of vqps up with vdd present and of vdd down with vqps present, every input low; the array's inputs driven through kit cells by the bench, pbias from a bench diode at ibias. The deck saves only the vectors its figures read and fails when its sweep or transient stops short
     - all five, and fast_hot at -40 C for the peak
   * - window (``window64.sp``)
     - fuse 63 at 200 ohm and ibias 9 uA and fuse 0 at 50 ohm and 11 uA, each with its own column, row driver, bench bias and its program path's wires lumped from the array's model (``wires_far``, ``wires_near`` in ``spice/array64.spice``), pulsed together in a 2 us transient with mismatch; the steady current at the end, over 20 seeds
     - slow_hot for fuse 63, fast_hot at -40 C for fuse 0
   * - verify (``verify64.sp``)
     - program mode, one pulse on fuse 0 whose link blows only to 10 kohm and its verify; prog_ok is read on the rise of prog_done that follows the pulse and counts only if the link carried 8 mA or more for 1 us or more before it, and the run ends 0.1 us later. The normal read of a 10 kohm link is fuse 62 of the array bench. It also prints the 3.3 V stress of column 0, its cells and row 0's driver over the run, in which bl0 stands at vqps once the link has blown
     - all five
   * - margin (``margin64.sp``)
     - readtrip's read path (``read64.spi``) with the column under test on fuse 4's read wire: operating points with each margin mode's leg selected and with the fuse at 0.95 and 1.05 of the mode's target, vqps at 0 V and at 3.2 V, the trip where ncom crosses the leg's level; then in each mode, vqps at 0 V, the controller's search on the mode's leg, four settled reads and three reads after an intact and three after a 50 kohm neighbour in six-cycle steps, each a bisection step of the fuse's trip
     - all five
   * - readtrip (``readtrip64.sp``)
     - the read path with the reference and legs, the column under test and the column before it, each with eight cells, vqps at 0 V, the controller's edges from sources and the strobe and equaliser drive through the top's kit cells: a five-trial search on leg 8, six settled reads of the column without the equaliser, then six reads after an intact and six after a 50 kohm neighbour by turns, each a bisection step of the link at which the column flips
     - all five
   * - leakage (``leakage64.sp``)
     - the same operating points in the normal mode, with every other fuse intact and then open (1 Tohm)
     - fast_hot, where leakage is largest
   * - path_match (``path_match64.sp``)
     - operating points of fuse 63's Sc, Mi, Mr, wire and cut drops at the threshold against the normal leg's copies, mean wire included, 20 seeds with mismatch
     - slow_cold, where the series devices' drops are largest, and fast_hot, where the metal is hottest
   * - row_driver (``row_driver64.sp``)
     - one row driver with its row's eight Mp gates and wire; wlp's rise and fall, and wlp while each supply ramps with the other at 0 V or present
     - sf_cold, where the level shifter's NMOS is weakest against its PMOS
   * - bl_leak (``bl_leak64.sp``)
     - leakage into a bl held at 0.16 V from one column and one intact cell, for the legs' copies; no row reads it, so it runs under ``signoff sim`` only
     - any
   * - logic, reset, flow
     - the controller's self-checking bench (``bash tb/logic_bench.sh etfuse64_ctrl``), its Icarus reset test (``bash tb/reset_test.sh etfuse64_ctrl``) and the stock flow (``bash flow/run.sh etfuse64_ctrl``)
     - none
