etfuse datasheet
================

etfuse reads eight trim fuses at power-up. A cascoded PMOS mirror drives 20 uA into a reference resistor and, through a 9:1 NMOS mux, into one fuse at a time. A PMOS-input preamp amplifies the difference between the fuse side (``ncom``) and the reference side (``nref``), and a PMOS-input StrongARM latch decides it. Before the reads, the controller selects a calibration resistor equal to the reference and runs a five-bit successive-approximation search on a current DAC at the preamp output, so that the comparator trips at zero margin. It then holds the code, reads the eight fuses, one every two clock cycles, and raises ``valid``.

The margin of a fuse is V(ncom) - V(nref) when that fuse is selected. A blown fuse has a higher resistance than the reference, so it reads 1. The sense core (preamp, DAC, latch and the equalising switch Seq) is drawn, and every figure here comes from runs with its extracted netlist inside the schematic bias, reference and mux, unless it says otherwise. Each figure names the run that made it.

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
     - 10 uA drawn out of the pin by an NMOS current sink
   * - clk
     - in
     - 10 MHz, 50 % duty
   * - rst_n
     - in
     - asynchronous assert, release synchronised by two flops
   * - pd
     - in
     - ignored until valid; then opens ibias and turns the analog path off, with data and code kept
   * - trim_ovr, trim_in<4:0>
     - in
     - test mode: calibration is skipped and trim_in is held for the reads
   * - fuse<7:0>
     - analog
     - one pin a fuse; each fuse returns to vss
   * - data<7:0>
     - out
     - the fuse bits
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
     - 8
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

Every step lasts two clock cycles, from one falling edge to the next but one. Select and code change on the falling edge that starts the step, so the fuse node has 150 ns to settle before the strobe. On the next falling edge cmp_en rises, and the clock gate (sg13g2_lgcp_1) passes the rising edge 50 ns later as the strobe. The falling edge 50 ns after the strobe uses q and starts the next step. The equaliser Seq shorts ``out`` to ``diode`` at all other times. It opens on the falling edge 50 ns before each strobe and closes on the falling edge 50 ns after it, driven by the controller output ``eq``, the inverse of cmp_en from a flop of its own on the same falling edge. While it is closed, both load devices act as one diode carrying the whole tail current, so the load's 10 pF gate node stays at its balanced level whatever the last fuse was, and every decision starts from balance. For example, a fuse read right after an open one (ncom at the supply) still reads 0 at -1 mV at slow_cold (fuses deck with those margins lowered, extracted core, no mismatch). The NOR latch holds q from the decision to the next strobe, so q is stable for 50 ns either side of the edge that uses it. The SAR keeps a trial bit when q = 0. During calibration the rounding unit adds one unit current to ``diode``, which moves the trip point by half a step, so the held code leaves a residue within half a step either way. For example, an offset of +0.6 steps ends at code 15, and one of +0.4 steps stays at code 16. Valid rises on the falling edge before the 36th rising edge after the release of rst_n (the 26th in test mode), 5.0 us after the start of the supply ramp in the read bench.

Blocks
------

**Bias** (``spice/bias.spice``). The ibias pin feeds a PMOS diode (16u/8u) below its cascode. The reference and fuse branches are 32u/8u each (256 um2 at gm/Id near 5, for a 0.1 % sigma branch match), each with a 16u/0.5u cascode. The cascode gates sit at vss: with the outputs under 0.2 V this leaves the mirror device 0.45 V or more at 1.08 V. An NMOS branch of 2.5 uA makes the tail bias from a 1/16 replica of the tail. The DAC units hang on the mirror gate ``pbias``. In power-down a series switch opens the pin and clamps pull ``pbias`` and ``vtail`` to vdd.

**Reference and mux** (``spice/reference.spice``, ``spice/mux.spice``). Rref and Rcal are rppd 2.5 x 77 um (8.0 kohm), so nref sits at 0.157 to 0.177 V over the corners. The nine mux switches and the always-on dummy switch in the reference branch are NMOS 8u/0.13u in two fingers. At minimum length the halo implant keeps the off-state leakage near 23 nA a switch at fast_hot, against hundreds of nA at L = 0.5u, and 8u keeps the drop mismatch against the calibration switch near 0.06 mV sigma (both figures from the mismatch runs of the review of the first-cut changes). Eight switches are off in calibration and in every read, and eight always-off copies of a mux switch (L0 to L7) take the same leakage out of nref. At fast_hot each input loses about 182 nA, and the difference between them has a sigma of 7.7 nA over 20 seeds (mc runs of the CI run, extracted core), 0.06 mV at the input.

**Sense core** (``spice/core.spice``, drawn by ``layout/core.tcl``). The cell ``core`` holds the preamp, the DAC, the latch and Seq. Seq is an NMOS of 4u/0.13u in four fingers, about 0.4 kohm at slow_cold, wide enough to carry the whole tail current when a read drives the pair to one side.

**Preamp**. A PMOS pair of 64u/2u in moderate inversion (gm/Id near 16 at slow_cold), with its n-well on vdd, feeds an NMOS mirror load of 50u/10u. The tail is 80u/2u at about 40 to 50 uA. The latch compares the output ``out`` with the load's diode node ``diode``. The pair's offset comes from the A_VT^2 / WL of each device, with the load's term scaled by gm3/gm1 (Single Stage Opamp Characteristics, Lecture 31, Analog Integrated Circuit Design, N. Krishnapura, on offset). With A_VT of 2.2 mV um (PMOS) and 3.9 mV um (NMOS) this is 0.37 mV sigma at slow_cold (preamp bench, ``offset_sigma_mv``), well inside the 15 mV trim reach. The DC gain is set by the load's Early voltage (Single Stage Opamp Realization, Lecture 12, same course, on finite gain).

**DAC**. Units of 0.5u/16u on ``pbias`` (about 0.19 uA each) in groups of 1, 2, 4, 8 and 16 are steered by NMOS switches to ``out`` (code bit 1) or ``diode`` (code bit 0). One fixed unit on ``diode`` makes code 16 the zero point. The rounding unit goes to ``diode`` during calibration and to vss otherwise. Moving one unit from ``diode`` to ``out`` changes the output current by 2 Iu, so the input-referred step is s = 2 Iu / gm1.

**Latch**. A PMOS-input StrongARM with its tail on ``clkb``, the inverted strobe, and NMOS reset devices on every regenerative node. A NOR set-reset latch made of hand-written transistors holds q while both StrongARM outputs are low, and an inverter the size of sg13g2_inv_1 drives a kit buffer into the controller.

**Controller** (``rtl/etfuse_ctrl.sv``). A two-flop reset synchroniser, a phase and step counter, the SAR register, the data register and the pd synchroniser. It maps to 160 cells on sg13g2_stdcell. In simulation it runs in d_cosim through ``rtl/etfuse_cosim.v``, which packs its ports into one input and one output vector. The top cell ``spice/etfuse.spice`` places XSPICE bridges with explicit edges and delays and kit cells between the controller and every analog gate.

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
   * - power_up
     - us
     - at most 10
     - 5.00
     - 5.00
     - 5.00
   * - supply_current (analog path and kit cells)
     - uA
     - at most 160
     - 109.6
     - -
     - -
   * - bits_6mv, worst of 20 seeds
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - offset_trimmed, worst of 20 seeds
     - mV
     - at most 2
     - 0.94
     - 1.34
     - 1.19
   * - offset_untrimmed (stretch), worst of 20 seeds
     - mV
     - reported
     - 1.42
     - 0.93
     - 3.28
   * - trim_reach
     - mV
     - at least 15
     - 20.6
     - 18.0
     - 24.8
   * - trim step (trim bench)
     - mV
     -
     - 1.38
     - 1.20
     - 1.65
   * - preamp_gain
     - dB
     - at least 30
     - 31.2 (sim)
     - 31.8
     - 28.9 (sim)
   * - noise, 1 kHz to 100 MHz through the strobe gain
     - uV rms
     - at most 400
     - 120
     - 110
     - 142
   * - bits_3mv (stretch), worst of 20 seeds
     - bits
     - at most 0
     - 0
     - 0
     - 0
   * - powerdown_current (stretch)
     - uA
     - at most 1
     - -
     - -
     - 1.48

Every figure comes from the sign-off run of this landing, made by ``.ci/run`` in a clean clone, with the extracted core inside the schematic bias, reference and mux, except those marked (sim). Those come from the core_gain deck (``signoff/core.toml``) run at that corner with ``signoff sim`` while designing, since the gain row is judged at slow_cold alone. The controller's bench passes all 670 checks. The model's step agreement, the reset test and the flow are not built yet. The power-down current misses the stretch row, from the leakage of the kit cells and the large mirror devices at 125 C.

.. image:: read_typ.png

The calibration and the eight reads of 0x2B at typ with the extracted core, from ``doc/plots.py``, which reruns the read bench. The margin seen at the preamp input dips at every fuse change, when the unselected fuse's 50 fF takes its share of ncom's charge, and settles before the strobe. Out against diode is held at zero by Seq and grows only in the 100 ns around each strobe.

.. image:: preamp_gain.png

The preamp's gain with its real loads at the three corners, from the preamp bench through ``doc/plots.py``. The dashed line is the 30 dB row, which holds at slow_cold.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - read (``benches/read.sp``)
     - 1 us supply ramp, reset released at 1.5 us, calibration and eight reads of 0x2B at +-6 mV; prints the leakage of one off switch and of each input
   * - fuses (``benches/fuses.sp``)
     - 0x96 as intact (100 ohm), +6 mV, open (10 Mohm), -6 mV, open, -6 mV, intact, +6 mV, so every marginal fuse follows an extreme one of the other sign; the project's row ``fuses``
   * - mc (``benches/mc.sp``)
     - calibration and reads of 0x4D with the supply already up, at +-6 and +-3 mV, 20 fixed seeds at each corner
   * - trip (``etfuse/trip.py``, ``benches/trip.sp``)
     - a calibrate-and-read run whose eight reads bisect the trip point, then the same with code 16 held unless calibration ended there
   * - trim (``etfuse/trim.py``)
     - trip points with codes 16, 0 and 31 held, bisected the same way
   * - preamp (``benches/preamp.sp``)
     - operating point, VSD of the pair, load and tail from node voltages, DC gain with the real loads
   * - noise (``benches/noise.sp``)
     - .noise of out against diode with fuse 0 and code 16 held by kit cells, and the gain at the strobe from two short transients
   * - core_gain (``benches/core_gain.sp``, ``signoff/core.toml``)
     - the core alone with the fuse-path source impedance on its inputs, code 16 held, Seq open and the latch idle
   * - powerdown (``benches/powerdown.sp``)
     - a pd pulse during calibration, then pd after valid
   * - logic (``tb/ctrl_tb.sv``)
     - the controller around a behavioural front end with a stated offset and step

The trip deck stops 40 ns after each strobe, reads q, sizes the next fuse from the bracket so far and resumes, 10 ns before that fuse is selected. Its first two reads sit at the ends of a window (+-5 mV), and the Python search in ``etfuse/search.py`` keeps the bracket on the printed margins, runs again when it does not hold or is wider than 0.3 mV, and fails on a missing decision or decisions out of order. Each fuse is an ideal resistor with 50 fF, and every digital input pin has 0.5 pF of pad behind its source resistance. The decks stop the transient at the end of the settle cycles, where the calibration resistor is selected and nothing switches, read the current through Rcal, V(ncom) - V(rcal) and V(nref), size every fuse so that V(ncom) - V(nref) is its margin when it is read, and resume. They print the margin 5 ns before each strobe (``margin<i>_mv``) and at the end of each read (``settled_margin<i>_mv``). The noise figure is the output noise of out against diode from 1 kHz to 100 MHz divided by the smaller of the gain at 1 kHz and the gain at the strobe, an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in a transient. The strobe gain counts because Seq leaves the signal short of its DC level when the latch fires.

Layout
------

.. image:: core_layout.png

The sense core, 596 x 68 um, drawn by ``layout/core.tcl`` from the kit's Magic device generators and shown by ``doc/layout_plot.py``. From the top: the DAC units in one row with a dummy at each end (each bit split about the fixed unit), the steering switches and Seq, the input pair (common centroid in two-finger units with a dummy at each end) beside its tail, the NMOS load (interdigitated), and the latch, mirrored about its own tail. Guard rings surround every device row. ``signoff run signoff/core.toml`` finds no DRC error, matches LVS, and extracts 818 fF of wiring. The long DAC row puts 165 fF on the bit node n4, which slows ``out`` (bandwidth 2.6 MHz at slow_cold, against 6.7 MHz on the schematic) and brings the strobe gain to half the 1 kHz gain.
