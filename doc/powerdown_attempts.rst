Controller power-down
=====================

In power-down the read path is off and the controller holds its results, so what
the part draws at fast_hot is the read path's leakage plus the leakage of the
controller's kit cells. The controller is split into two supply domains so that
most of its cells can lose their supply once valid is high.

Design
------

The sequencer (phases, SAR, fuse reads) sits on a virtual supply ``VDDV`` behind a
header. Everything else in ``etfuse_ctrl`` is on ``vdd``:

========================  ==========================================================
always-on part            function
========================  ==========================================================
reset synchroniser        two flops, so that a power-down never resets the results
pd synchroniser           ``pd_sampled`` and ``pd_a``, as before
``held``                  flop that copies the sequencer's valid on the falling edge
                          after it rises, and is the retained valid from then on
retention latches         one per bit of data, code and cal_err, open until held
                          rises, so the outputs follow the sequencer without delay
clamps                    one per analog output (sel, round, cmp_en, eq, imode),
                          giving the done phase's values while held is high
result clamps             NAND gates in front of the latches
header                    thick-oxide PMOS ``sg13_hv_pmos`` 400u/0.4u in 40 fingers,
                          off while ``sleep = pd_a & held``
========================  ==========================================================

The header waits for held as well as pd_a, because with pd already high when
valid rises, pd_a rises on the next rising edge, half a cycle before held. The
sequencer is held in reset while asleep and comes back from power-down in no
known state, which no output can see while held is high. A new rst_n resets it.

Isolation is real in the gate netlist: every sequencer output that reaches an
always-on cell enters a kit cell whose other input, at its power-down value,
turns off the series device of the floating input in both stacks (AND, OR, NAND,
NOR, mux, o21ai, a21o(i)). ``etfuse/gates.py`` checks this on every build and
stops on any other path. The results are inverted on the gated supply and
clamped with NAND gates, because in power-down both NAND inputs are low and the
two off NMOS in series leak 1.4 nA where an AND gate leaks 18 nA.

The RTL's function is unchanged: the logic bench, the reset test and the cosim
smoke deck run as before. The logic bench also models the lost supply: while
sleep is high the sequencer's outputs are forced unknown, and on wake-up its
registers are set unknown, so an output that is neither clamped nor retained
shows up as an unknown output.

Measurement
-----------

The controller's share comes from ``benches/leakage.sp``: the gate netlist from
``rtl/build_gates.sh`` at fast_hot (``mos_ff``, ``res_bcs``, ``cap_bcs``, 125 C,
1.32 V), with the always-on flops and latches started in the power-down state by
``.ic`` (code 13, data 0x1D, valid and pd_a high), the clock held high, and the
current averaged over 1 to 3 us of transient. The virtual supply settles within
the first microsecond (the two averages agree to 0.0 %), and every output is
checked at the end. One microsecond of the whole power-up sequence on these
gates took 300 s of one core on a busy machine, which is why the deck starts in
the power-down state. The deck was run alone, through the project's own deck
runner with a local fast_hot header, not through ``signoff sim``. The read
path's 0.80 uA is the CI run's figure and was not run again here.

Per-cell leakage at fast_hot in the states they hold in power-down, from a
transient of single cells:

========================  ==============
cell and state            leakage (nA)
========================  ==============
dfrbpq_1, CLK low         91 to 100
dlhq_1, gate closed       52 to 58
mux2_1, S high            36 to 47
and2_1 or or2_1, clamped  18
inv_1                     5 to 17
nand2_1, both inputs low  1.4
sighold                   4.2
========================  ==============

Attempts
--------

=====  ===================================================  ==========  ==========
no.    change                                               controller  total
=====  ===================================================  ==========  ==========
0      whole controller on vdd, in reset (op point)         6.10 uA     6.90 uA
1      sequencer behind the header, 19 always-on flops,     2.88 uA     3.68 uA
       a mux on each result, AND/OR clamps on all 29
       sequencer outputs
2      as 1, without the 15 clamps in front of the muxes    2.61 uA     3.41 uA
3      latches open until held instead of flops and         1.82 uA     2.62 uA
       muxes, NAND clamps on inverted results
3a     as 3, with the header widened from 100u to 400u      1.85 uA     2.65 uA
=====  ===================================================  ==========  ==========

Attempt 0 is the netlist with the margin modes (48 flops, 215 cells), which is
6.10 uA where the CI run, before the margin modes (43 flops), gave 5.73 uA. In
every later attempt the synthesis shares the inverted clock of the falling-edge
flops (``opt_merge -share_all``), where it had one inverter a flop before.

Attempt 1 cut the sequencer's leakage to that of the header (about 10 nA for 100u at
fast_hot, where a 1.2 V PMOS of the same width would leak about 1.2 uA), with the virtual
supply settling at 1 mV. What was left is the always-on part: 19 flops at about
95 nA each, and 29 clamps.

Attempt 2 relies on the mux: with S high, its unselected input is in series with
an off device in both stacks, so the clamp in front of it was doing nothing.

Attempt 3 stores each result in a latch, which leaks about 55 nA against a flop
and its mux at about 135 nA, and needs no output mux because the latch is open
until held. What remains is 14 latches (0.77 uA), 5 flops (0.47 uA), the 14
analog-output clamps (0.25 uA), and a few gates.

Attempt 3a is the design as it stands. The header was first drawn at 100u. A
transient of the gate netlist from reset release at fast_hot (a deck run by hand
and not kept) drew 1.7 mA on the first clock edges after release and pulled the
virtual supply 236 mV down. At 400u the same edges drew 3.4 mA and the dip was
96 mV, for 30 uA on average, which costs 30 nA of leakage. Both runs stopped
with "timestep too small" on the virtual supply node a few edges later (at 0.6
and 0.4 us), so the dip over a whole sequence, and at slow_cold, is not known.
A decoupling capacitor on the virtual supply would help both and leaks nothing
in power-down, since it sits behind the header; it has not been tried.

The stretch row (1 uA in all) stays unmet. It leaves the controller 0.20 uA,
about 13 nA for each of its 15 retained bits with the synchronisers and clamps
included, and no kit flop or latch comes near that. The kit's bus keeper
(``sg13g2_sighold``, 4.2 nA) written through a tri-state inverter on vdd is the
one storage element of the kit that could, and it has not been tried.
