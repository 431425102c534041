etfuse64 controller notes
=========================

The controller (``rtl/etfuse64_ctrl.sv``) keeps etfuse's two-cycle step: csel, wlr and code change on a falling edge, eq opens and the strobe comes in the step's second cycle, and q is taken on the falling edge that ends the step. Everything but the reset synchroniser and pd_a runs on the falling edge. It has no power-down header and no retention latches, since its outputs simply hold once valid is high.

Clock gating
------------

The sequencer's next state is computed in one combinational block, and its registers are split into groups, each clocked through a gate of its own (``etfuse64_clock_gate``). A gate passes only the falling edges on which its group can change, so a group's outputs still move on exactly the edges they moved on before. In synthesis the gate is the kit's ``sg13g2_lgcp_1`` on the inverted clock, so its output rises at clk's falling edge and the gated flops are rising-edge flops. Icarus and Verilator read a latch and an AND gate of the same function in its place. The enable is latched while clk is high, and it comes only from falling-edge flops, never from q.

.. list-table::
   :header-rows: 1

   * - gate
     - registers
     - enabled on
     - edges of a calibrated read
   * - step_gate
     - phase, cmp_en, eq, valid
     - every edge until valid, except the program-mode wait without a prog_go edge
     - 163
   * - column_gate
     - column, csel
     - the end of each read step, the first settle edge, the end of the trim and of a pulse, a prog_go edge
     - 66
   * - row_gate
     - row, wlr
     - the end of a row's last read or of the verify read, the end of the trim, a prog_go edge
     - 9
   * - calibration_gate
     - count, trial, code, round, override, program_mode, verify, imode, cal_err
     - settle, each trial's end, pulse and finish, a prog_go edge, the last read and the verify read
     - 14
   * - program_gate
     - wlp, col_prog, prog_done, prog_ok
     - pulse and finish, a prog_go edge, the verify read
     - 0
   * - go_gate
     - prog_go synchroniser and edge detector
     - program mode
     - 0
   * - data_row[r].gate
     - data bits 8r to 8r + 7
     - the end of each read step of row r
     - 8

After valid no gate passes an edge, and only the reset synchroniser, pd_sampled and pd_a see the clock. The prog_go synchroniser starts on edge 3, when program_mode is set. It is full again by edge 5, well before the first wait at edge 10, so the edges it reports are those of a free-running one.

The logic testbench checks every data bit against its reset value up to the falling edge that ends its read, and against its read value from that edge on, because a row gate that passed the wrong edge would otherwise show only in the final word. A random comparison of about 400 reset and program sequences against the ungated controller gave identical outputs in both Icarus and Verilator. In simulation it runs through ``rtl/etfuse64_cosim.v``, built into ``build/cosim/etfuse64_cosim.so`` by ``bash rtl/build_cosim.sh etfuse64``.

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
     - 4.148 ns
   * - worst hold slack, fast corner
     - 0.113 ns
   * - detailed-route violations
     - 0
   * - cells, routed (148 flip-flops and 14 clock gates in synthesis)
     - 943
   * - power at typical while reading
     - 76.4 uW (63.7 uA)
   * - power at typical after valid
     - 16.5 uW (13.8 uA)

Before the clock gates the same flow gave 4.228 ns and 0.112 ns of slack, 1039 cells, 185.4 uW (154.5 uA) while reading and 142.2 uW (118.5 uA) after valid.

The power figures come from ``flow/sta.tcl``. While reading, every net off the clock network toggles once in four cycles with a duty of 0.5, and after valid it holds still. Each clock gate's output is given the share of the 164 cycles of a calibrated read (release to valid) on which it passes an edge, as listed in the clock gating table, and none after valid. OpenSTA's global activity setting would give every gated branch the full clock rate, so the same net activity is set on each pin instead, and ``flow/run.sh`` prints the activity of each gate. On the ungated netlist this per-pin setting gives exactly the figures of the global one.

After valid, what is left is the clock tree to the four free-running flops and to the 14 gates, each of which still sees every edge on its CLK pin. While reading, about 26 uW is combinational logic and much of the 28 uW of flip-flop power is D and Q nets toggling, both from the assumed net activity. Most of that logic sits behind gates that pass few edges (a data flop can change once a read), so the real figure is lower, but it is above the 40 uA that the plan leaves the controller. A tighter activity for the nets of gated flops, from a simulation of the netlist, would be the next step. It was not tried.

Failures met
------------

**Wide output vector in vlnggen.** The first build of the etfuse64 library stopped in g++ with "macro VL_DATA passed 5 arguments, but takes just 4". Verilator declares the 114-bit dout as ``VL_OUTW(&dout,113,0,4)``, and vlnggen turns that into a ``VL_DATA`` call with a word count that the shim's macros do not take. The shim also reads each port bit as ``value & (1 << i)``, which is wrong for any bit above 31. ``rtl/build_cosim.sh`` now patches its copy of the shim so that every port bit goes through helpers that also take Verilator's wide type, and it fails when a line it patches is not found. The etfuse library is built the same way, and its smoke deck still passes (code 12, data 0xEE, valid at 5.10 us).

**Two controller instances in one deck.** A small deck with one etfuse64 controller in read mode and one in program mode crashed ngspice at load time with a segmentation fault, after "Duplicate value 1 in cm_irreversible()". The same deck with two etfuse controllers crashed in the same way. We did not find the cause. Note that the shim keeps its previous output values in one static array, which two instances of one library would share even if they loaded. Each deck must therefore hold one controller. The two modes were then checked in two separate decks, and both ran (valid at 17.90 us with the expected bits, a 5.00 us wlp pulse and prog_done at 11.80 us).

**Icarus on struct members.** Icarus 13 stopped with an assertion in ``elab_expr.cc`` on ``expected[strobe_edge[k]].cmp_en``, a member select on an array of packed structs indexed by another array. The testbench copies the element into a local variable first.

**Testbench gaps found by mutants.** We ran the testbench against about twenty edited copies of the controller. A synchroniser of one flop passed, because the bench accepted col_prog two or three edges after prog_go. It now requires the third edge, with prog_go raised 30 ns after a falling edge. An edge kept while busy and acted on in the wait also passed at first, because prog_go was always low again when the wait came back. Now prog_go falls and rises again during the second pulse and stays high into the wait, and a queued pulse then fails the sequence.

**Fault check on a copy.** The first check of ``tests/faults/etfuse64_pulse_short.patch`` on a copy under ``build/`` gave no failure. ``git apply`` run inside a folder of the worktree skips every path outside that folder without a word, so the copy was never patched. With ``patch -p1`` the logic bench gives 28 failures, and ``signoff run signoff/etfuse64.toml --only faults`` catches the fault by spec:logic_bench.

**Instance named cell.** The first version of the clock gate named its kit instance ``cell``, and read_slang stopped with "expected a declaration name", because ``cell`` is a SystemVerilog keyword. The instance is now ``latch``.

**Kit cell unknown to the reset test.** ``tb/etfuse64_reset.sh`` synthesised the RTL with read_slang alone, which gave "unknown module 'sg13g2_lgcp_1'". The script now reads the kit's Liberty as blackboxes first and defines SYNTHESIS, as the flow does, so its netlist holds the same 14 gates as the flow's.

**Gated clocks at the full rate in the power report.** In a small netlist of one lgcp gate and four flops, OpenSTA gave the gated flops the same clock power as the free-running ones under ``set_power_activity -global``, whatever activity was set on the gate's enable or output. With a global activity set it skips the propagation that scales a gate's output by its enable. The power section of ``flow/sta.tcl`` therefore sets the activity pin by pin, as described above.

**Fault patch context.** With the sequencer in next-state form the pulse line reads ``wlp_next = '0``, so ``git apply --check`` rejected ``tests/faults/etfuse64_pulse_short.patch``. It was rewritten against the new RTL with the same change (wlp ends at count 49). It applies, and the logic testbench on a patched copy gives 28 failures.

**Several processes on one vector in Verilator.** The first data rows wrote slices of ``data`` from eight always_ff blocks, and Verilator warned MULTIDRIVEN on it. Each row now holds its own eight bits, and ``data`` is assigned from them.
