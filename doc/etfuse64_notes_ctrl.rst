etfuse64 controller notes
=========================

The controller (``rtl/etfuse64_ctrl.sv``) keeps etfuse's two-cycle step: csel, wlr and code change on a falling edge, eq opens and the strobe comes in the step's second cycle, and q is taken on the falling edge that ends the step. Everything but the reset synchroniser and pd_a runs on the falling edge. It has no power-down header and no retention latches, since its outputs simply hold once valid is high. In simulation it runs through ``rtl/etfuse64_cosim.v``, built into ``build/cosim/etfuse64_cosim.so`` by ``bash rtl/build_cosim.sh etfuse64``.

Sequence
--------

Edges are counted as falling edges after a release on a falling edge. The sequencer's first edge is edge 2.

.. list-table::
   :header-rows: 1

   * - step
     - edges (calibrated)
     - edges (trim_ovr)
   * - settle on the mode's leg, one strobe dropped at edge 8
     - 2 to 9
     - 2 to 9
   * - SAR search, five trials
     - 9 to 19
     - none
   * - rows 0 to 7, each a settle step with wlr and csel<0> and eight reads
     - 19 to 163
     - 9 to 153
   * - valid
     - 164
     - 154

A calibrated read therefore gives valid 16.4 us after the release at 10 MHz. The mode's leg (csel<8>, <9> or <10>) and imode are set on edge 2, so the settle strobe and the first trial see the same leg and current as the later trials. cal_err is set when the search ends, not when the reads end as in etfuse. It is settled long before valid either way.

In program mode the controller calibrates on the normal leg with imode 00 and then waits with csel<8> and eq high. prog_go passes two synchroniser flops and an edge detector, so col_prog rises on the third falling edge after prog_go rises (edge P). An edge that comes while the controller is busy is dropped, and prog_go held high gives one pulse only.

.. list-table::
   :header-rows: 1

   * - edge
     - event
   * - P
     - addr latched, col_prog<col> high, prog_done and prog_ok cleared
   * - P + 1 to P + 51
     - wlp<row> high for 50 cycles
   * - P + 52
     - col_prog low, csel<9> and imode 01
   * - P + 53 to P + 70
     - settle (one strobe dropped) and SAR search on the high leg
   * - P + 70 to P + 74
     - settle step and one read of the fuse with wlr<row> and csel<col>, prog_ok = q at P + 74
   * - P + 75
     - prog_done high, back to the wait

From prog_go to prog_done this is about 7.7 us. With trim_ovr the search is left out and prog_done comes 10 edges earlier. We clear prog_ok with prog_done at the start of a pulse, so that a result is never read from the pulse before.

Flow
----

``bash flow/run.sh etfuse64_ctrl`` runs the stock flow with ``flow/etfuse64_config.mk`` and ``flow/etfuse64_ctrl.sdc`` in ``build/flow_etfuse64_ctrl``, beside etfuse_ctrl's ``build/flow``. The constraints are etfuse_ctrl's, with wlr, wlp, col_prog and imode among the analog outputs and prog_done, prog_ok, prog_en, prog_go, addr and margin among the bench pins.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack, slow corner
     - 4.228 ns
   * - worst hold slack, fast corner
     - 0.112 ns
   * - detailed-route violations
     - 0
   * - cells, routed (148 flip-flops in synthesis)
     - 1039
   * - power at typical while reading, every net toggling once in four cycles
     - 185.4 uW (154.5 uA)
   * - power at typical after valid, clock only
     - 142.2 uW (118.5 uA)

The power is about three times etfuse_ctrl's, and nearly all of it is the clock into the 148 flip-flops, of which 64 hold data. Added to the analog path's current, it would not fit the 160 uA that the plan allows the part while reading. A gated clock for the data register, or data held in latches opened by wlr and csel, is the likely fix. Neither was tried.

Failures met
------------

**Wide output vector in vlnggen.** The first build of the etfuse64 library stopped in g++ with "macro VL_DATA passed 5 arguments, but takes just 4". Verilator declares the 114-bit dout as ``VL_OUTW(&dout,113,0,4)``, and vlnggen turns that into a ``VL_DATA`` call with a word count that the shim's macros do not take. The shim also reads each port bit as ``value & (1 << i)``, which is wrong for any bit above 31. ``rtl/build_cosim.sh`` now patches its copy of the shim so that every port bit goes through helpers that also take Verilator's wide type, and it fails when a line it patches is not found. The etfuse library is built the same way, and its smoke deck still passes (code 12, data 0xEE, valid at 5.10 us).

**Two controller instances in one deck.** A small deck with one etfuse64 controller in read mode and one in program mode crashed ngspice at load time with a segmentation fault, after "Duplicate value 1 in cm_irreversible()". The same deck with two etfuse controllers crashed in the same way. We did not find the cause. Note that the shim keeps its previous output values in one static array, which two instances of one library would share even if they loaded. Each deck must therefore hold one controller. The two modes were then checked in two separate decks, and both ran (valid at 17.90 us with the expected bits, a 5.00 us wlp pulse and prog_done at 11.80 us).

**Icarus on struct members.** Icarus 13 stopped with an assertion in ``elab_expr.cc`` on ``expected[strobe_edge[k]].cmp_en``, a member select on an array of packed structs indexed by another array. The testbench copies the element into a local variable first.

**Testbench gaps found by mutants.** We ran the testbench against about twenty edited copies of the controller. A synchroniser of one flop passed, because the bench accepted col_prog two or three edges after prog_go. It now requires the third edge, with prog_go raised 30 ns after a falling edge. An edge kept while busy and acted on in the wait also passed at first, because prog_go was always low again when the wait came back. Now prog_go falls and rises again during the second pulse and stays high into the wait, and a queued pulse then fails the sequence.

**Fault check on a copy.** The first check of ``tests/faults/etfuse64_pulse_short.patch`` on a copy under ``build/`` gave no failure. ``git apply`` run inside a folder of the worktree skips every path outside that folder without a word, so the copy was never patched. With ``patch -p1`` the logic bench gives 28 failures, and ``signoff run signoff/etfuse64.toml --only faults`` catches the fault by spec:logic_bench.
