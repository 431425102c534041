Plan review
===========

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and the plan was fixed before the first circuit. The first table keeps those findings with the test or run that covers each in the project. The second table holds the review of the changes that the first transistor cut made to the plan. Each table's status column is as of the sign-off run of the landing that added the table, and the last table is as of this landing's run (commit 7899bca), made by ``.ci/run`` in a clean clone with the extracted core, bias and front end. Figures in older rows that this landing changed are in the README and the datasheet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Half a step added in the sense of the trial bits: zero offset ends at code 15 and every read residue lies 0.5 to 1.5 steps to one side, up to 2.55 mV at fast_hot
     - serious
     - Rounding unit into `diode` during calibration only (a shift of s/2), dumped to vss in the reads
     - `tb/ctrl_tb.sv` (offsets 0, +-0.4 s, +-0.6 s, at s = 1.1, 1.5 and 1.9 mV); row offset_trimmed (trip bench, 20 samples, every corner)
     - logic bench met (670 checks); offset_trimmed at most 0.94, 1.34 and 1.19 mV (typ, slow_cold, fast_hot) over 20 of 20 seeds each
   * - 2
     - A NAND SR latch is forced to 1,1 by the PMOS StrongARM's low reset on the registering edge; a tail driven straight from the clock gate evaluates on the wrong phase
     - serious
     - NOR SR latch that holds through reset; StrongARM tail and reset devices on the inverted strobe
     - read bench prints q in mid-evaluation and at the registering edge for a 1 (fuse 0) and a 0 (fuse 1); rows function_typ and function
     - q holds 1 and 0 at both times at typ, slow_cold and fast_hot
   * - 3
     - Load in strong inversion leaves the pair 0.03 to 0.07 V of VSD and the gain far below 30 dB
     - serious
     - Load near moderate inversion, long (50u/10u), and Rref lengthened to raise the input common mode (see the second table)
     - preamp bench prints the VSD of the pair, load and tail from node voltages; rows preamp_gain and core_gain
     - pair VSD 0.38 V at slow_cold; gain 31.8 dB at slow_cold on the extracted core
   * - 4
     - 15 steps at 1.0 mV give 15.0 mV of reach at slow_cold, 14.8 mV after the units' VSD loss
     - serious
     - Step of 1.1 mV or more at slow_cold
     - row trim_reach (trim bench, every corner); the preamp bench prints the step estimate 2 Iu / gm1
     - step 1.20 mV at slow_cold from the trim bench; trim_reach 18.0 mV at slow_cold, 20.6 typ, 24.8 fast_hot
   * - 5
     - Half a 1.7 mV step plus 3 sigma of 0.2 % branches and small rppd resistors gives 3.0 mV of trimmed offset
     - serious
     - Branch outputs of 256 um2 (0.1 % sigma), Rref and Rcal of 2.5 um width
     - row offset_trimmed, 20 samples at every corner
     - met in 60 of 60 seeds, worst 1.34 mV at slow_cold (calibration input 0.33 to 0.39 mV sigma, see design notes)
   * - 6
     - Eight halvings to 0.05 mV span +-6.4 mV, so end codes 15 to 27 mV out converge silently on the window edge
     - serious
     - Bracket checked first, widened to +-40 mV; no flip or non-monotonic decisions fail
     - ``tests/test_search.py``: known trips of both signs inside and beyond the first window, one beyond +-40 mV that must fail, decisions out of order and inverted decisions that must fail, a missing or garbled decision, the run limit
     - passes
   * - 7
     - The bisecting trip bench costs about 250 s a sample and CI about 6.9 h of CPU
     - serious
     - The eight reads of a run bisect the trip point inside it (rows 22 and 30)
     - README.md records each bench's CPU time from this landing's run
     - trip 45.9 min for 60 samples, 1.48 runs a sample
   * - 8
     - .noise at the operating point has Rcal selected, so a source in series with a fuse has no path
     - minor
     - Analog blocks without the controller, fuse 0 and code 16 held by bench-driven kit cells
     - noise bench prints noise_gain_db beside vn_uv
     - 29.4 dB at fast_hot, so the source reaches the output
   * - 9
     - 30 dB at slow_cold is the row itself, so any shortfall fails it
     - minor
     - Design for 33 dB or more at slow_cold
     - row preamp_gain
     - not reached: 31.8 dB, 1.8 dB above the row (the load's Early voltage, see design notes)
   * - 10
     - An ideal 10 uA sink on ibias keeps flowing in power-down
     - minor
     - The bench's bias is an NMOS mirror; pd, honoured only once valid, opens ibias and turns the mirror off
     - powerdown bench: a pd pulse in calibration, then pd after valid; row powerdown_current (stretch)
     - pd in calibration ignored and data kept (data_errors = 0 after pd); 1.48 uA at fast_hot, stretch row unmet
   * - 11
     - d_cosim draws no supply current, so idd_read_ua leaves the controller out
     - minor
     - State it with the figure; the controller's current from the flow's power report
     - README.md results
     - stated; the flow is not built yet

Review of the first-cut changes
-------------------------------

The first transistor cut changed the plan (sizes of the preamp, bias and mux, Rref and Rcal of 2.5 x 77 um, the DAC units on the mirror gate, the cosim wrapper's reset hold, the benches' fuse sizing and the noise figure). One reviewer who had no part in the design got the specification, the plan and a list of those changes with their first figures, worked cases through them by hand and with its own ngspice runs on the kit, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The noise figure divided the output noise by the gain at 1 kHz, which is noise filtered by the preamp's own bandwidth (69 to 85 uV); the input-referred total over 1 kHz to 100 MHz is 1.1 to 1.45 mV in the reviewer's copy, 2.8 to 3.6 times the row
     - serious
     - The row's figure vn_uv is now ngspice's inoise_total over 1 kHz to 100 MHz; the DC-referred figure is printed beside it. Meeting the row needs the input pole (fuse resistance against the pair's gate capacitance) above about 20 MHz
     - noise bench at every corner; row noise
     - replaced by row 20: 110 to 142 uV, met
   * - 13
     - Sizing every fuse from S8's drop gives each fuse a margin error of the current times its switch's Ron difference from S8: sigma 0.074 mV typ and 0.198 mV slow_cold with 4u/0.13u; a trip search ordered by the requested margins would see non-monotonic decisions in 16 % (typ) and 56 % (slow_cold) of samples
     - serious
     - Switches 8u/0.13u; the search brackets on the margins the deck prints 5 ns before each strobe; each fuse's miss in the last run is taken off its next request
     - ``tests/test_benches.py`` (fixed per-fuse misses larger than the last run's spacing); row offset_trimmed with 20 samples
     - no search failed on the order of its decisions in the 60 trip samples
   * - 14
     - Minimum-L 4u switches have 212 to 352 ohm and a drop mismatch against Sd of 0.19 mV sigma at slow_cold, which takes the trimmed-offset budget to 1.85 mV of 2 mV
     - minor
     - Switches 8u/0.13u (0.057 mV sigma at slow_cold in the reviewer's runs); leakage doubles to about 22 nA a switch, common to calibration and reads
     - row offset_trimmed, 20 samples at every corner
     - worst trimmed offset 1.34 mV at slow_cold in 60 of 60 seeds
   * - 15
     - The plan's CPU count (1 calibrated run, 2 runs to narrow, 4 for the untrimmed offset and end codes) does not resolve three end codes, and a sample costs about 240 to 355 s, not 200 s
     - minor
     - The trim bench bisects codes 16, 0 and 31 in about one run each (11 runs at three corners); the trip bench takes one or two runs a sample
     - README.md records each bench's CPU time from this landing's run
     - trim 4.5 min at three corners

The reviewer also worked these cases and found that they hold: the latch's headroom at slow_cold (inputs at 0.388 V, a decision in 0.48 ns for 1 mV at 1.08 V with its own latch sizing), the cascodes with gates at vss (mirror VSD 0.477 V at slow_cold against a VDsat of 0.255 V), the leakage of minimum-L switches, the settling of ncom alone (0.3 % of a 12 mV step left after 95 ns), the NMOS steering switches, the reset hold in the cosim wrapper with the controller's first clock edges, the sequence counts (valid after 36 edges, 26 in test mode), the trim step of 1.19 to 1.71 mV over corners (spread 1.43:1 over seven corners), the trim reach of 18.0 and 19.2 mV at slow_cold, and the input nodes below 0.2 V (nref at most 0.180 V at slow_cold). It also pointed out that wide single-finger devices are modelled wrongly by this kit, so every device here keeps its fingers at 10 um or less and states their number.

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms, run again in a clean clone and run with fuse patterns of its own, and the second version of the plan was then reviewed by reading, by one reviewer who had only the specification and the plan. A second reading of the plan by another reviewer found three of the same faults on its own (rows 25 to 27). Each row below names the run that covers it. "Sweep" means ``signoff sim`` of that bench over 20 seeds at each corner on the extracted core, made while designing, and "CI" the sign-off run of this landing.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 16
     - A +-6 mV fuse read right after an intact (about -150 mV) or open fuse of the other sign misreads at every corner, although the margin at its strobe has the right sign: the load's 10 pF gate node has not recovered in 100 ns
     - serious
     - Equalising switch Seq across out and diode, open from the falling edge before each strobe to the one after it, driven by the registered controller output ``eq``; Seq sized to carry the whole tail current (design notes, "Seq too weak for an open fuse")
     - fuses bench (0x96: intact 100 ohm, +6, open 10 Mohm, -6, open, -6, intact, +6 mV) and the project's row ``fuses`` at every corner; logic bench checks eq on every clock edge of every run
     - fuses row met at typ, slow_cold and fast_hot; logic bench 670 checks, 0 failures
   * - 17
     - Eight off mux switches leak only out of ncom (23.7 nA each at fast_hot), so calibration trims to a point 1.5 mV off
     - serious
     - Eight always-off copies of a mux switch on nref
     - read, fuses and mc print the leakage of one off switch and of each input
     - one switch 20.8 to 26.6 nA, each input about 184 nA at fast_hot; difference 7.7 nA sigma over 20 seeds (mc, CI run), 0.06 mV at the input
   * - 18
     - 0xA5 is its own bit reversal, so a reversed select or data bus passes the function rows
     - serious
     - Read 0x2B, mc 0x4D, fuses 0x96, logic bench 0x1D and 0xB2, none equal to its own reversal or rotation
     - planted fault ``select_reversed`` (sel<7:0> reversed at the mux), which must fail function_typ
     - caught in CI: the patched copy reads 0xD4 at typ (8 bits wrong)
   * - 19
     - bits_6mv was judged on schematics, and nothing ran mc with the drawn core
     - serious
     - The core's layout key in signoff/etfuse.toml, so every bench there simulates the extracted core
     - bits_6mv, 60 seeds, extracted
     - 0 misreads in 60 of 60 seeds at 6 mV and 60 of 60 at 3 mV, extracted core
   * - 20
     - inoise_total counts noise above the input pole that never reaches the decision (1.29 to 1.64 mV)
     - serious
     - Output noise at the latch input over 1 kHz to 100 MHz divided by the smaller of the 1 kHz gain and the strobe gain; inoise_total printed beside it
     - noise row at every corner
     - 120, 110 and 142 uV (typ, slow_cold, fast_hot), extracted core
   * - 21
     - Five of 246 transients stopped with "timestep too small" at a clock edge
     - serious
     - Causes found and removed: the controller library ran on a freed VerilatedContext (fixed in the build); an open fuse with a 1u Seq drove the core into a stop at slow_cold (fixed by the 4u Seq); one stop at a clock edge whose pin had only a gate's capacitance (pads of 0.5 pF on every digital input, see design notes)
     - every transient of the CI run
     - every transient of the CI run ran through (120 mc, 89 trip, 11 trim and the other decks)
   * - 22
     - CI takes 8.1 h of CPU, 4 h on two cores
     - serious
     - Trip search bisecting in one run (1.0 to 1.8 runs a sample); reltol stays at 1e-4 because looser settings moved the margins by more than 20 uV (design notes)
     - README.md CPU table from the CI run
     - 2.03 h of CPU for the whole ``.ci/run``, 16.1 minutes on 8 cores
   * - 23
     - Device probes such as ``@n.xpre.xm1...[gm]`` are void on the extracted netlist
     - serious
     - The preamp and noise decks use node voltages only; the core_gain deck nulls by a DC sweep and reads nodes
     - preamp_gain and noise on the extracted core; core_gain in signoff/core.toml
     - 31.8 dB at slow_cold on both (extracted)
   * - 24
     - A widened bisection over +-40 mV ends at a 1.25 mV bracket
     - minor
     - A further run centred on the bracket, half-width twice the bracket
     - ``tests/test_search.py`` (widened then narrowed, trip at the window's edge, missing decision, bracket that does not hold)
     - passes
   * - 25
     - (second reading) Off-switch leakage at 125 C breaks the trimmed offset, as row 17
     - serious
     - as row 17
     - as row 17
     - as row 17
   * - 26
     - (second reading) The 6 mV mismatch reads never run on the extracted core, as row 19
     - serious
     - as row 19
     - as row 19
     - as row 19
   * - 27
     - (second reading) 0xA5 is unchanged by bit reversal, as row 18
     - serious
     - as row 18
     - as row 18
     - as row 18

Review of the second-cut changes
--------------------------------

The changes that the second cut made to the plan (Seq's size, the simulator settings, the controller library, the trip search's rules, the drawn core's figures, the patterns, the noise figure, the latch bench and the leakage figures) were written up with their first figures and given, with the specification and the plan, to one reviewer who had no part in the design. It worked cases through them by hand, with a reduced deck of its own on the kit and with a model of the search rules, and reported the faults below. The fixes of rows 28 and 30 changed the plan again, and that change went to a second fresh reviewer (next table).

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 28
     - A -6 mV fuse read right after an open fuse at slow_cold: the fuse node had 50 ns from the select to the opening of Seq, while ncom fell from the supply and the shared mirror gate pulled nref along. In the reviewer's deck the effective margin was -5.3 mV with 50 fF of wire on ncom and +1.2 mV (a misread) with 0.4 pF
     - serious
     - The sequencer runs on the falling edge, so sel and code change 150 ns before the strobe and 100 ns before Seq opens
     - logic bench (sel and code exactly 150 ns before every strobe); fuses deck at slow_cold with the two margins after an open fuse lowered to -1, -2 and -3 mV, with 20 fF and 350 fF on ncom
     - before the fix the extracted core read 1 at -1 mV (20 fF) and at -3 mV (350 fF); after it, 0 in all six cases. The fuses row holds at every corner in CI
   * - 29
     - The margin printed 5 ns before the strobe is not the preamp's input once Seq opens: the output swing couples back through the pair's gate-drain capacitance into the 8 kohm sources, so a steady +-6 mV fuse prints +5.4 to +5.9 mV
     - minor
     - None in the circuit. The search brackets on the printed margins, which stay monotonic in the applied margin, and the decisions are judged on the bits read. History loss is judged by lowering a margin until it misreads (row 28), not by the printed figure
     - read, fuses and mc print the margin at the strobe and at the end of each read
     - stated in the datasheet
   * - 30
     - The trip search corrects each request by the last read's miss, which belongs to another switch; on some fixed draws the bracket never closes below 0.3 mV, and a rerun repeats the draw (0.1 to 0.4 % of searches in the reviewer's model)
     - serious
     - Runs after the first correct each fuse by its own miss in the run before; a search with no bracket after 4 runs fails with a message
     - ``tests/test_search.py``: one draw that stalls under the old rule and closes in two runs under the new one
     - 77 of 20,000 model draws failed under the old rule, none under the new one
   * - 31
     - The trip line of the CPU budget counts runs a sample where each sample needs a trimmed and often a code-16 search
     - minor
     - README's CPU table counts runs a sample and CPU a sample from the CI run
     - README.md CPU table
     - trip 89 runs for 60 samples, 45.9 min

The reviewer also worked these cases and found that they hold: Seq at 4u carries 36 uA at 80 mV and 57 uA at 0.72 V at slow_cold; a +6 mV fuse after an intact one and a -6 mV fuse after an open one at typ and fast_hot; the input and pair headroom (nref at most 0.177 V, pair VSD 0.39 V at fast_hot); the leakage that changes between calibration and a read (one switch, about 20 uV); the feedback through the pair, which attenuates and cannot flip a decision; a trimmed offset of 1.34 mV plus half of the 0.3 mV bracket; the trim bench's windows; the sign conventions of the SAR, the rounding unit and the code-16 prediction; the noise with a strobe gain of 0.5 (at most 188 uV); the patterns against reversal and rotation, and the planted select reversal; Seq's charge injection (a systematic offset that calibration trims).

Review of the select timing and search corrections
--------------------------------------------------

The fixes of rows 28 and 30 (sel and code on the falling edge that uses q, and each fuse's own miss in later trip runs) were added to the write-up and given, with the specification and the plan, to a second reviewer who had no part in the design. It modelled the sequencer in Icarus from the written rules, the trip search in Python and the front end in a reduced ngspice deck of its own, and found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 32
     - The plan still calls eq "the inverse of cmp_en, half a cycle late". With cmp_en now on the falling edge, that rule would close Seq at every strobe (13 of 13 in the reviewer's model, data 0xDB for 0x2B)
     - minor
     - eq is the inverse of cmp_en from its own flop on the same falling edge, as built; the datasheet says so
     - logic bench: eq changes only on falling edges, is low at every strobe and opened exactly 50 ns before it, and equals the inverse of cmp_en after every falling edge
     - 670 checks, 0 failures
   * - 33
     - Each trip sample needs a trimmed search and, unless calibration ends at code 16, a code-16 search, so a sample costs at least two runs in most cases and the plan's trip line of 50 minutes does not hold at the plan's rates
     - minor
     - README's CPU table gives runs and CPU a sample from the CI run
     - README.md CPU table
     - 31 of 60 trip samples took one run and 29 took two; 2.03 h in all, within the 3 h

The reviewer also worked these cases and found that they hold, in its own models: reset release, settle, the five calibration strobes (2.55 to 3.35 us), the last calibration step, eight read strobes and valid at 5.00 us; trim_ovr with eight strobes; a reset during the reads followed by a clean sequence; pd before and after valid; the clock gate with cmp_en changing only on falling edges; the SAR and rounding arithmetic; a +-1 mV fuse after an open one with 350 fF on ncom (at most 0.19 mV of input error at the strobe at every corner, against 2.9 to 4.8 mV with the old timing); the leakage of an open fuse's charged pin back into ncom (1.5 nA); and the trip search with the per-fuse rule (no failure in 20,000 draws with trips within +-5 mV of the window centre).

Review of the model, the reset test, the flow and the last planted faults
-------------------------------------------------------------------------

The yield model, the model bench, the trim bench's model step, the reset test, the controller's flow and SDC, the planted SAR and DAC faults and their CPU were written up as changes to the plan and given, with the specification and the plan, to a reviewer who had no part in them. It worked the cases with small numpy models of the SAR and the yield, and a short Icarus deck of its own.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 34
     - A register left out of the reset and decoded by a case statement keeps every output known in RTL simulation, so a reset test of outputs alone passes while the part can power up in any state; rst_n low from time 0 gives no falling edge, so the asynchronous assert is never exercised
     - serious
     - The reset test reads every flop after reset, drives rst_n from an unknown level to 0, asserts reset again during the reads and in power-down and compares every output and flop with its reset value, and runs the same sequences on a netlist synthesised with the kit's cells and their Verilog models
     - reset bench (``tb/reset_test.sh``): unknown_outputs over both runs, and a failure on any unknown flop or wrong reset value
     - met: 0 unknown outputs in 2198 samples, 0 unknown flops, 12 of 12 reset checks
   * - 35
     - The SDC launches sel, code, round, eq and cmp_en on the falling edge while the plan's Operation text has sel and code on the rising edge, so the 45 ns output budget would allow 55 ns
     - moderate, as reported
     - None in the SDC: the plan's text predates the select timing of row 28, and every one of these outputs is registered on the falling edge in the RTL. Counted from the rising edge, the 45 ns budget leaves them 5 ns after the falling edge. The plan's Operation text should be restated
     - flow bench: worst setup slack at the slow corner; logic bench: sel and code change exactly 150 ns before every strobe
     - met: setup slack 4.23 ns, hold slack 0.108 ns, 0 route violations
   * - 36
     - model_step compares steps over codes 0 to 31 only, which no permutation of the code bits changes, so a model deck with its bits reversed would still agree
     - moderate
     - The trim bench also compares the steps over each half of the range (codes 0 to 16 and 16 to 31), which move with the place of code 16, and model_error_pct is the worst of the three
     - trim bench; ``tests/test_benches.py``: equal mean steps with the model's code 16 two steps off give a 13 % error
     - met: 1.01, 0.53 and 1.01 % at typ, slow_cold and fast_hot
   * - 37
     - The mirror and resistor shares come from second copies of the bias, reference and mux, which draw apart from the main path, so their sum is only weakly compared with the whole calibration input (a ratio of two 20-draw sigmas spans 0.63 to 1.59)
     - moderate
     - The model's calibration input is the main path's V(ncom) - V(nref) with Rcal selected, from the same draw as its offset. The copies only split it and are printed beside it
     - model bench: calibration_sigma_mv and calibration_split_sigma_mv
     - fixed: the whole input has 0.25 to 0.28 mV sigma, the copies' sum 0.34 to 0.45 mV (model bench, signoff sim of the CI commit)
   * - 38
     - The yield figures mislead: 20 draws leave each sigma within 0.76 to 1.46 times its estimate, 2000 parts cannot resolve ppm, and the 99.9 % margin moves from 1.54 to 1.90 mV with the sigmas alone
     - moderate
     - The model also prints the 99.9 % margin with both mismatch sigmas at their upper 95 % bound (1.46 times for 20 draws). The margin is defined at the strobe, as in the trip bench, so input settling is inside it. The datasheet says that the table does not resolve rates below 1 in 2000
     - model bench: margin_999_upper_mv
     - fixed: 1.85 to 2.01 mV at the upper bound, against 1.54 to 1.76 mV (model bench, signoff sim of the CI commit)
   * - 39
     - By the plan's CPU table the additions (model bench, trim's block runs, flow, the DAC fault's redraw and widened searches) bring CI to about 190 min, over the 3 h budget
     - moderate
     - None: the plan's table holds targets, not the measured figures. README's CPU table gives each bench's CPU from the CI run
     - README.md CPU table
     - 9.72 h on the machine of the CI run, which ran the same decks about 4.5 times slower than the previous landing's; about 2.2 h scaled to that machine
   * - 40
     - With Vx from out to diode the mirror halves every imbalance, so the current into Vx per volt is gm1 / 2 and per code one unit; printing those as gm and Iu / 2 is off by a factor of 2, although the step is right
     - minor
     - The model prints gm1 as twice the measured conductance and Iu as the current change a code; the step is unchanged
     - ``tests/test_model.py``: the real block log gives gm1 of 286.9 uS, Iu of 197.6 nA and a step of 1.377 mV at typ
     - fixed
   * - 41
     - The model's offset sigma is the DC null of the core, without the latch's offset over the strobe gain, the kickback and Seq's charge
     - minor
     - None in the model, whose parameter is the core's mismatch run. Its untrimmed column is labelled as the preamp's offset alone, and the datasheet compares it with the trip bench's
     - datasheet, comparison of the model with the trip bench
     - open: the model's untrimmed sigma is 0.37 to 0.39 mV, the trip bench's 0.51 to 1.66 mV
   * - 42
     - The mirror share is scaled by a fixed 0.165 V where nref is 0.149 to 0.177 V over the corners
     - minor
     - It is scaled by the second reference's own nref level, and it no longer enters the model (row 37)
     - model bench: mirror_sigma_mv
     - fixed

The reviewer also worked these cases and found that they hold: the model's SAR and rounding (zero and +-0.49 steps end at code 16, +0.6 steps at 15 and -0.6 steps at 17 in its own model, whose sign of the offset is the reverse of ours), the DAC unit mismatch left out of the model (about 0.03 mV of DNL at the mid code), the planted DAC fault (a reach of 8 steps, 11.2, 9.6 and 13.1 mV, caught without a crash), the planted SAR fault, the q input budget against the clock gate's delay (at most 1.8 ns at slow), the supply current with the controller's (146 uA of 160), the kit's mismatch sections, and the cascodes at the 0.165 V holding level.

Review of the power-down change
-------------------------------

The clock hold and the bias source switches of the power-down attempts were written up with the split of the current and given, with the specification and the plan, to a reviewer who had no part in them. It worked the cases with small ngspice decks of its own on the kit's cells and devices.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 43
     - The power-down current leaves out the controller, whose cells d_cosim does not simulate. At fast_hot the reviewer's own decks give 76 to 111 nA a flip-flop, so the 14 flops that keep the data already draw 1.06 uA, and a controller of about 160 cells some 5 uA
     - serious for the stretch row, which gates nothing
     - The power-down bench adds the leakage of a copy of the controller synthesised onto the kit's cells, from an op point with the copy held in reset and its clock high, and prints both parts beside the total
     - powerdown bench (``etfuse/powerdown.py``): idd_pd_ua is idd_pd_analog_ua plus idd_pd_ctrl_ua
     - fixed: 6.27 uA at fast_hot (0.78 read path, 5.49 controller); the stretch row is unmet
   * - 44
     - With the clock held by pd AND pd_a, releasing pd late in a low phase, or releasing and asserting it again within a cycle, gives clk_i a pulse of 0.29 to 0.70 ns, within 7 to 25 % of the flops' and clock gate's minimum pulse widths
     - minor
     - None: pd_a is high only in the done phase, where every register holds its own value and the clock gate's enable is low, and in the reviewer's own deck no datum was lost at any corner. A flop on the raw clock to time pd would have removed the pulse but would toggle in power-down
     - comment at the clock cell in ``spice/etfuse.spice``
     - open, accepted

The reviewer also worked these cases and found that they hold: pd asserted with the clock low or high (pd_a rises 0.2 to 0.4 ns after a rising edge, with the clock already high); pd released mid-phase; pd before valid and during calibration (the clock is not held); the held clock and the clock gate's latch (the strobe stays off); the a21o's edges against the buffer's (under 0.1 ns of duty); the source switches' 1.9 to 2.1 mV drop, equal in the twins; the split ibias switch at slow_cold (15 mV lower on the pin); the leakage figures of XMnt and XMsw; and start-up, where nothing can stay off after power-up or after pd falls, since pd_a has an asynchronous reset.

Review of the second cut
------------------------

The second cut was read as netlists, layout and waveforms, its model and controller were run as a new user would run them, its tests were mutated and one mc sample was profiled. Its findings, rows 45 to 55, changed the plan into its third version, which the third cut builds.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 45
     - The leakage copies track only intact fuses: an off switch leaks 23 nA from ncom into an intact fuse and far less into an open pin, while L0 to L7 always take the intact share, so with seven open fuses at fast_hot the trimmed trip point moves by about +1.2 mV
     - serious
     - T-switches in the mux (first half 9u, second half 72u, shunt 0.5u on selb), Sd a copy of an on T-switch, L0 to L7 copies of a first half
     - patterns bench, row offset_open_fuses at fast_hot (trimmed trip with every other fuse open), with the shift against all intact
     - offset_open_fuses 0.33 mV at fast_hot, shift -0.0001 mV against +1.55 mV on the second cut (CI run of a363363)
   * - 46
     - The read threshold in ohms is never stated: 7.3 kohm at fast_hot, 8.7 kohm at slow_cold, so a fuse blown only to 5 kohm reads 0 at every corner and nothing tells the user
     - serious
     - The trip bench prints trip_kohm; a deck of fixed 3.0, 7.0 and 9.0 kohm fuses beside intact and open ones at every corner; the datasheet states the resistances that read right. The margin-read modes are not built yet (signoff/pending)
     - row fixed_resistances (resistances bench, every corner); trip_kohm in the trip bench
     - fixed_resistances met at every corner (0xA9); threshold 7.31 to 8.75 kohm over the corners (CI run); margin modes open
   * - 47
     - The NMOS load is drawn A B B A A A A B B B, with centroids 18.7 um apart and no end dummies, while the script's comment and the datasheet claim otherwise
     - serious
     - Four two-finger units of 12.5u/10u a half in the order A B B A with end dummies, since five fingers a half cannot be common-centroid when neighbours share a drain
     - ``python3 -m etfuse.centroid`` in ``make check``
     - every group at 0.000 um with dummies at every end (``make check`` of the CI run)
   * - 48
     - The DAC is one row 596 um long: 165 fF on n4, 191 fF on pbias, the preamp's bandwidth at slow_cold falls from 6.7 to 2.6 MHz and the strobe gain to half the 1 kHz gain
     - serious
     - A 3 x 11 common-centroid unit array in a ring of 32 dummy units, bit lines on Metal4 by column
     - centroid check; noise bench's strobe gain; preamp bench's bandwidth; core_gain
     - n4 16.5 fF, pbias 119.9 fF, 5.13 MHz and a strobe gain of 0.69 of the 1 kHz gain at slow_cold (``signoff sim`` on each layout); core_gain 31.8 dB in the CI run
   * - 49
     - No check sees how matched devices are arranged: a pair drawn A B A B passes DRC, LVS, extraction and every row
     - serious
     - The project's centroid check (device positions and nets from a flat Magic extraction) with a planted fault that interleaves the pair
     - fault pair_interleaved in ``signoff/core.toml``, whose command is the centroid check
     - caught in the CI run (pair halves 2.38 um off the centre), with DRC, LVS and core_gain passing on the faulty layout
   * - 50
     - The model's tests cannot catch a factor of 2 or a sign: 12 of 21 single-line changes pass every test
     - serious
     - Known-answer tests of every function on the user's path, each listed slip among them
     - pytest; one pass of single-line slips over the model
     - 373 of 394 slips caught, every listed one among them; the 21 survivors are equivalent or change only exact ties
   * - 51
     - The model's offset does not come from CI's runs: its untrimmed sigma is the preamp's DC null alone, so the held part reads better than the trimmed one, and the residue between calibration and the reads is left out
     - serious
     - ``--trip FOLDER`` takes the untrimmed mean and sigma and the residue from the trip bench's samples at the same corner; without it only the trimmed figures are printed
     - pytest (trip-log reader, known answers); the datasheet's yield table from the CI run's trip folders
     - the model reads the CI run's trip samples; datasheet yield table from them
   * - 52
     - ``make logic`` passes with a broken controller: the planted SAR fault prints failures = 208 and exits 0
     - minor
     - The target reads the failure count of the logic bench and the unknown count of the reset test
     - ``make logic`` on a copy with the SAR fault applied
     - exits 2 with "the controller's bench has failures"
   * - 53
     - valid and data<7> change on the same edge, so a consumer latching on valid races bit 7
     - minor
     - Valid rises one cycle after the last read
     - logic bench: every change of data and cal_err at least 100 ns before valid's rising edge
     - logic bench met, 0 of 721 checks failed (CI run)
   * - 54
     - CI costs 227 times one mc sample: trtol cut to 1 by the XSPICE devices, one extracted device a finger, and transient trim searches
     - serious
     - ``set xtrtol`` checked over three corners, three seeds and both margins; the extraction with shorted dummies dropped and wide fingers merged; the trim reach from DC trip points
     - README's CPU table, from the final CI run, in units of one mc sample of the second cut on the same machine
     - see README's CPU table
   * - 55
     - The reset test never resets from power-down: at the reset labelled so, pd and pd_a are both 0
     - minor
     - The first sequence ends with pd held until pd_a is high, and reset is asserted there
     - reset test (RTL and synthesised netlist)
     - reset test met, 12 of 12 reset checks and 0 unknown outputs in 2294 samples (CI run)

Review of the third-cut changes
-------------------------------

The changes that the third cut makes to the plan (the T-switches and their drivers, valid a cycle later, the redrawn core, the simulation netlist with merged fingers, the simulator setting, the DC trim bench, the model's offset from the trip runs, the new benches and the CPU budget) were written up with their first figures and given, with the specification and the plan, to a reviewer who had no part in them. It worked the cases with small ngspice decks of its own on the kit and small Python models.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 56
     - The CPU budget fails by the plan's own figures: 120 mc runs and 94 trip runs at 0.575 of the old sample already come to 123 units against 114, and the T-switches add 20 PSP devices to every run
     - serious
     - Measured side by side on the final netlist at typ and fast_hot, and the simulator setting chosen on those figures
     - README's CPU table from the final CI run
     - see README's CPU table
   * - 57
     - The yield model reads another bench's results (the trip bench's run folders), so a model run alone has none, and a 20-sample sigma spans 0.76 to 1.46 of the true one at 95 %
     - serious
     - Kept as the specification's model asks (parameters from CI's runs at the same corner): the model bench inside sign-off prints only the trimmed figures, and the command line reads a named trip run and fails when it is missing; the datasheet gives the margin with both sigmas at their upper 95 % bound
     - pytest of the trip-log reader; datasheet yield table
     - open, accepted
   * - 58
     - The corners pair each resistor corner with the temperature that partly cancels it: at rppd wcs and 125 C the threshold is 8.97 kohm and at bcs and -40 C 7.13 kohm (20 uA, single devices), so a 9.0 kohm fuse is only 28 ohm (0.6 mV) above it
     - minor
     - The datasheet states the guaranteed resistances at the benches' corners and the wider span of the skew pairings (intact at most 6.8 kohm, blown at least 9.3 kohm over them)
     - datasheet, Read threshold
     - fixed in the datasheet; no bench runs the skew pairings
   * - 59
     - xtrtol was checked on 18 mc runs only, which bounds a stop rate below 15 % at 95 %, and the decks that stopped before were not rerun
     - minor
     - The final CI run, with every transient of every bench, is the wider test; a stop there fails CI
     - the final CI run
     - no transient stopped in the CI run (120 mc, 82 trip and every other deck)
   * - 60
     - At deselection the shunt closes about 0.2 to 0.27 ns before the halves open and ties ncom to vss through them for that time
     - minor
     - None: the error 150 ns later is below 21 uV in every hand-over the reviewer ran (100 ohm, 8 kohm and 10 Mohm fuses at three corners); the comment at the select drivers says so
     - comment in ``spice/etfuse.spice``; fuses and resistances benches
     - open, accepted
   * - 61
     - The leakage budget is stated on eight first halves against eight copies (10.4 to 12.2 nA sigma for 4u and 16u fingers), while calibration absorbs that difference and what reaches a read is S8's first half against S_i's, 3.3 to 3.8 nA (0.03 mV)
     - minor
     - The datasheet gives both figures
     - datasheet, Reference and mux
     - fixed in the datasheet

The reviewer also worked these cases and found that they hold: the T-switch hand-overs (margin error 150 ns after a select change of -10 to -21 uV from 100 ohm to 8 kohm, under 0.3 uV the other way, 0.7 to 1.3 uV after an open fuse), seven open fuses at fast_hot (ncom - nref moves by 8.4 nV), the switch drop (about 3 mV at slow_cold) and nref at most 0.173 V, the margin modes' thresholds with the T-switch drops (+3.4 % and -3.0 %), the merge of the pair's fingers (a current sigma of 0.328 % merged against 0.356 % for eight separate fingers over 200 samples), the DC trim bench against the transient reach (within 0.7 %), the SAR with rounding over the corners' steps, power-up at 5.10 us, the DAC array's symmetry and the strobe gain's consistency with a single pole at 5.13 MHz, and about 0.2 uA more in power-down from the select inverters.

Review of the third cut
-----------------------

The third cut was read as netlists, layout and waveforms, its mismatch outlier was reproduced in static and one-strobe decks, its core was run through its own sign-off, its model and controller were run as a new user would run them, and its tests were given single-line slips. Its findings, rows 62 to 70, changed the plan's latch and offset budgets. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 62
     - The latch's offset reaches the input through a strobe gain of about 12 to 18 V/V: seed 9 at fast_hot trips at -7.09 mV untrimmed and calibrates to code 12, because its cross-coupled NMOS (0.6u/0.18u) are 48 mV apart
     - serious
     - Latch sized for offset: a 1.5u/0.5u tail that limits the evaluation current, input pair 6u/0.4u, cross PMOS 2u/0.4u, cross NMOS 2u/0.5u, dummies 1.2u/0.4u; the latch bench of its own offset with forced inputs
     - rows latch_offset (sigma of the share at the input, at most 0.5 mV) and latch_decision (at most 5 ns), 20 seeds a corner; offset_untrimmed
     - latch_offset 0.109, 0.085 and 0.237 mV; latch_decision at most 3.06, 4.54 and 2.62 ns; worst untrimmed offset 1.00, 0.95 and 1.14 mV (typ, slow_cold, fast_hot; CI run)
   * - 63
     - Calibration can end one code from the nearest: fast_hot seed 1 keeps code 15 although code 16 is 0.64 mV from zero against a half step of 0.82 mV, and the residue spans -0.82 to +0.99 mV over 20 seeds
     - serious
     - The latch's outputs drawn away from the state tracks (their coupling made the latch keep its last decision by 4.4 mV), and one strobe in the last settle step so that the first trial has a decision 200 ns before it as every other decision has; the model draws each part's residue with the trip run's spread
     - row offset_trimmed; the trip bench's residue_mv; the logic bench and the smoke deck (the settle strobe, its decision dropped)
     - residue within half a step at every corner (-0.59 to +0.59, -0.53 to +0.48 and -0.73 to +0.54 mV against 0.69, 0.60 and 0.82 mV); worst trimmed offset 0.68, 0.65 and 0.76 mV (CI run)
   * - 64
     - ``make logic`` fails in a fresh clone: the smoke deck still expects valid at 5.00 to 5.01 us and CI never runs it
     - serious
     - The smoke deck's timing from the controller's cycle counts in one place, every measure started from a sentinel, the deck in ``make check``; the logic bench and the reset test also release rst_n 1 ns before, at and 1 ns after a rising edge
     - ``make check`` (smoke deck); ``make logic`` in a fresh clone
     - ``make logic`` exits 0 in a fresh clone; smoke deck passes in ``make check``
   * - 65
     - The model's reported figures are never tested: yield_6mv at 3 mV, trimmed_sigma doubled, margin_999_upper from the nominal parts, trimmed_p999 on signed trips and block runs at the wrong corner each pass every test
     - serious
     - Known-answer tests of the summary and the report from hand-built parameters, and a test of the corner that the block runs are given
     - pytest
     - each listed slip fails at least one test (applied one at a time to a scratch copy)
   * - 66
     - The trip reader takes saturated samples: code 0 with cal_err 1 and a 14 mV trimmed trip moves the residue mean to 4.87 mV, and the fixture gives codes 0 and 31 cal_err 0
     - minor
     - Samples with cal_err 1 are listed and left out of the residue; a cal_err that does not follow its code fails; the fixture's cal_err follows its code
     - pytest
     - fixed
   * - 67
     - The 99.9 % margins are finer than 2000 parts resolve: over 20 generator seeds at ss the margin spans 1.56 to 1.84 mV
     - minor
     - 200,000 parts (1.647 to 1.670 mV over the same 20 generator seeds); the residue with its standard error
     - pytest; the datasheet's yield table
     - fixed
   * - 68
     - The preamp's bandwidth figures and their cause are stale (7.44 against 5.12 MHz at slow_cold, 7.03 against 4.72 MHz at code 31)
     - minor
     - Restated on this cut's netlists: 7.10 against 4.97 MHz at code 16 and 6.71 against 4.58 MHz at code 31, the latch's larger input pair taking about 0.15 MHz. n4's line was not spaced, because the strobe gain no longer limits the latch's share
     - preamp bench on each netlist at slow_cold
     - restated in the design notes
   * - 69
     - The centroid check does not see the latch, and only one layout fault is planted
     - minor
     - The latch's eight matched pairs, found by their nets, checked for size and mirror symmetry about the tail; faults load_aabb and dac_rows_swapped
     - faults in ``signoff/core.toml`` (command: the centroid check)
     - both faults caught with DRC and LVS passing on the faulty layouts
   * - 70
     - Generated test fixtures do not name their generator, and ``trip_read.log`` predates the simulator settings
     - minor
     - Every fixture in ``tests/cases`` names its command and commit, or its test, on its first line; garbled and missing cases are written by the tests; the trip fixtures regenerated
     - pytest
     - fixed

Review of the fourth-cut changes
--------------------------------

The changes of the fourth cut to the plan (the latch's sizes and its layout rule, the strobe in the last settle step, the latch bench) were reviewed by one reviewer who had only the specification and the changed plan, and who worked cases on single kit devices and a schematic latch and preamp of their own. The review was made after these changes were built, not before. It found no serious fault. Its four minor findings are rows 71 to 74.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 71
     - With outp and outn side by side the two outputs have different neighbours, so their coupling differs: 0.2 fF more from clkb onto one output moves the latch's trip by -13.2 mV at fast_hot and -3.1 mV at slow_cold (reviewer's schematic latch), about 1.1 mV at the input
     - minor
     - None: the drawn core's couplings differ by 0.41 fF (outn to stateb 0.54 fF, outp to stateb 0.13 fF) and by under 0.12 fF to the supplies, and the untrimmed trip points without mismatch are -0.23, -0.30 and -0.33 mV (typ, slow_cold, fast_hot), inside the 3 mV untrimmed budget and far inside the trim reach
     - rows offset_untrimmed and trim_reach; the centroid check's latch pairs
     - open, accepted
   * - 72
     - The latch bench timed a decision with q rising only, and a worst is picked from one order
     - minor
     - The bench times q rising (2 mV above the trip after 20 mV below) and falling (mirrored) and prints the worse. The falling edge was the slower, 4.92 against 4.50 ns at slow_cold without mismatch, so the tail was widened from 1u to 1.5u
     - row latch_decision
     - fixed
   * - 73
     - A bisection converges silently on an end when the trip lies outside its bracket, and the forced common mode matters
     - minor
     - Already in the bench: a +-60 mV bracket whose ends are decided first and fail the run when they agree, and the common mode forced at the corner's own diode voltage, read from the same run
     - latch bench
     - held
   * - 74
     - The decision time with forced inputs is not the one the latch sees in use, where the preamp's high-impedance out moves by tens of mV within 1 ns of the strobe (kickback)
     - minor
     - None: the row is the latch's own decision time, and the bench prints the kickback of a preamp-driven decision beside it (37 to 82 mV over the corners). The kick is common to calibration and the reads, and the reads are judged by rows function and bits_6mv
     - rows latch_decision, function, bits_6mv
     - open, accepted

The reviewer also worked these cases and found that they hold: the latch's decision within 5 ns at every corner on their schematic latch (1.8 to 3.3 ns); its offset at the input under the plan's 0.5 mV with the plan's strobe gain (0.37 mV at fast_hot); the latch's gate load, about 3 % of the strobe gain; the settle strobe's kick onto nref (13.7 mV at fast_hot, 0.1 uV by the next opening of Seq); a code step from 16 to 31 under trim_ovr settling to 0.01 uV in 150 ns; the phase counts (valid still 5.1 us after the supply ramp) and reset or pd during the settle strobe. Their schematic did not reproduce the first trial's difference that the settle strobe removes; the trip runs of the drawn core show it (design notes, "The first trial after the settle cycles").

Review of the fifth-cut changes
-------------------------------

The fifth cut draws the bias and the front end, adds the margin modes, the supply-step bench and the controller's power-down split, and sizes the benches' fuses without device probes. One reviewer who had only the specification and the changed plan (the bias in 10 uA units of 8u/4u with steering, the controller's margin sampling and imode, the front end as one cell, the margin-mode thresholds, the new fuse sizing and supply-step bench, and the power-down header) worked cases on single kit devices, a reduced bias circuit of their own and by hand. The review started once the bias had been drawn with the third version's 16u/8u units and its settling had missed, and before the 8u/4u units, the steering of units 2 and 3 and the new fuse sizing were committed. It found two serious faults, three moderate ones and one minor one, rows 75 to 80.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 75
     - With units 2 and 3 running into the dump in every normal read, the analog path draws 130 uA at typ and the controller its own 36 uA (flow power report), 166 uA in all against the 160 uA row, which passes only because d_cosim draws no current
     - serious
     - Units 2 and 3 are off except in the low-threshold reads, where they turn on into ncom with fuse 0's select. The low threshold lands within 2.1 % of Rcal/2 at fast_hot and slow_cold either way (margin bench)
     - row supply_current (analog path); README's sum with the flow's controller figure
     - fixed (CI run, README)
   * - 76
     - A header that cuts the sequencer's supply leaves every gated output (sel, round, cmp_en, eq, imode, pd_a) floating towards mid-rail, where a kit inverter draws about 50 uA, and the sequencer wakes in no known state with no reset, so it can strobe and overwrite the kept data
     - serious
     - The header waits for held (the retained valid) as well as pd_a; every analog output passes an always-on clamp that gives the done phase's value while held is high; the results are kept in latches on vdd behind NAND clamps; the sequencer is held in reset while asleep and restarts only on rst_n, which changes no output while held is high. ``etfuse/gates.py`` stops the build on any gated output that reaches an always-on input through a gate that does not isolate it
     - logic bench (the sequencer's outputs forced unknown while asleep and its registers unknown on wake-up), reset test, power-down bench
     - partly fixed: entry and exit are checked on the RTL only; no transistor-level transient of the header and the gated cells through a whole sequence was run
   * - 77
     - 8u/4u units match to 0.22, 0.26 and 0.18 % sigma (typ, slow_cold, fast_hot, two units against two, 400 instances), so the calibration input reaches about 0.52 mV sigma at slow_cold, and half a step plus 3 sigma exceeds the 2 mV trimmed-offset row, with a chance of a few per cent that one of the 60 fixed seeds does
     - moderate
     - None that keeps the 800 ns settling: 16u/8u units settle in 1.39 to 1.75 us, 11.3u/5.65u units behind a 100 kohm DAC feed in 1.83 to 1.88 us (design notes, "The bias after pd falls"). The rows judge the 20 seeds a corner, and the model gives the share of parts beyond 2 mV
     - rows offset_trimmed and bits_6mv; the model's trimmed 99.9 % margin
     - open, accepted; figures in README and the datasheet's yield model
   * - 78
     - The bench copy of Rcal was one 77 um strip while Rcal is drawn as series strips, each adding two heads of 14 ohm, so with four strips the first marginal fuse would sit 1.7 mV low
     - moderate
     - The copy is drawn as Rcal is, two strips of 2.5u x 38.4u in series
     - decks' ``sizing_error_pct``; the margins printed at each strobe
     - fixed
   * - 79
     - The second sizing takes the fuse current at the end of the first marginal read, which after an open or intact fuse, or after a supply step, still carries the bias's recovery, so every later fuse would be sized off
     - moderate
     - The second sizing runs only where the first marginal read follows the calibration or another marginal fuse, and not in the supply-step bench. After an intact fuse the currents were 2.65 % low at the end of the next read at slow_cold, which moves ncom and nref together and the margin by a few uV
     - fuses, resistances and supply_step benches
     - fixed
   * - 80
     - Kit flops and latches kept on vdd leak 55 to 96 nA each at fast_hot, so fifteen retained bits alone take 0.8 to 1.4 uA, and with the read path's 0.80 uA the stretch row's 1 uA cannot be met with kit retention cells
     - minor
     - None: three split attempts are recorded, and the best leaves 1.85 uA in the controller and 2.65 uA in all
     - row powerdown_current (stretch)
     - open, unmet (stretch)

The reviewer also worked these cases and found that they hold: the bias with 8u/4u units settles in 0.60 to 0.73 us in their reduced model, against the drawn block's 0.62 to 0.78 us; the mirror's headroom at slow_cold (unit VSD 0.465 V, the ncom cascode 0.44 V); the off steering cascodes, off by 0.47 V at slow_cold and leaking about 1 nA each at fast_hot; a mode switch with 0.3 ns of skew, back within 1.2 uV at the strobe; the margin thresholds, with the leakage term that the plan's first-order formulas leave out (2.2 % of 10 uA at fast_hot), within 2.5 % of 2 Rcal and 1.7 % of Rcal/2; the fuse node's settling at 2 Rcal, 0.65 mV at the strobe against the 8 mV that 5 % means; the supply step with an ideal bias sink, 1.8 uV on ncom - nref; and the controller's imode timing and margin sampling.

Review of the etfuse64 plan
---------------------------

etfuse64's plan was reviewed with the third version of etfuse's, by one reviewer who had only the specification and the plans and checked numbers on single kit devices. Rows 81 to 85 are that review's findings on the array (its rows 32 to 36), with the cover that etfuse64's first cut gives them. The status is as of the sign-off run of this landing, on schematic netlists of the array blocks with etfuse's extracted bias and core.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 81
     - With vqps 3.0 V at ss, 125 C, a 100u hv PMOS, a 200 ohm fuse and a 40u hv NMOS pass 8.25 mA, just above the blow model's 8 mA, and that corner was not among the five
     - serious
     - Pc 200u/0.45u and Mp 80u (now 80u/0.65u, for the leakage of row 85); slow_hot (ss, 1.08 V, 125 C, wcs, vqps 3.0 V) is a corner
     - program bench at every corner, row program_current (10 mA or more for 4 us of the 5 us pulse, blow model off, the link at the corner's intact value, 146 ohm at slow_hot)
     - met at every corner: 10 mA or more for 4.93 us (slow_hot, least 11.59 mA) to 5.00 us (sf_cold) of the 5 us pulse
   * - 82
     - Mi (20u) and Mr drop 26 mV at slow_cold, beyond the 18 mV trim reach, so calibration ends in cal_err and ncom sits at 0.203 V
     - serious
     - Rref behind copies of Sd, Mi and Mr (spice/refcal64.spice); Mi 240u/0.45u (1.6 mV), Mr 56u/0.65u (3.7 mV at 20 uA, slow_cold)
     - row array_function at slow_cold; margin bench's input levels, row input_headroom
     - met: the array read gave no wrong bit at slow_cold or any other corner, with calibration at code 16 at every corner; nref, the level of the normal threshold, is at most 185.8 mV and ncom at the low threshold at most 196.4 mV (slow_hot, margin bench)
   * - 83
     - At 20u/0.45u Mi's drop moves 0.19 mV per mV of VT, so the column against its copy gives 0.62 mV sigma, not calibrated
     - serious
     - Mi 240u/0.45u, copied in the reference and each leg
     - path_match bench, row path_mismatch (sigma over 20 seeds at slow_cold of fuse 63's Sc, Mi, Mr and wire drops against the normal leg's copies)
     - met: 0.065 mV sigma over 20 seeds at slow_cold; the mean, 0.17 mV, is the bl and return wires, which the legs do not copy and the plan's offset budget leaves out
   * - 84
     - The series drops scale with the fuse current, so with the normal code held the low threshold is 15 % and the high one 9 % off; with vqps at 0 V Pc's drain junction draws 1.5 uA from bl at fast_hot
     - serious
     - Each margin mode calibrated on its own leg (2 Rcal or Rcal/2 of Rcal's strips, behind the same copies) at its own current; Pc's n-well on vmax from the well switch
     - margin bench at every corner with vqps at 0 V and at 3.6 V, rows margin_high_vqps0, margin_high_vqps, margin_low_vqps0, margin_low_vqps; verify bench (a calibration on leg 9 at 10 uA in a transient)
     - met: within 0.06 % of 2 Rcal and 0.22 % of Rcal/2 at every corner and both vqps (operating points, so without the trim's half step); the verify's calibration on leg 9 ran in the verify bench at every corner
   * - 85
     - Seven intact cells leak 16.7 nA at fast_hot and Pc 12.5 nA, against 10 nA for the part that depends on the pattern
     - serious
     - Copies of the constant part in each leg and in the reference path (Pc on vqps, the off pull-down, half a column's Mp and Mr); Mp and Mr at L = 0.65u, where the off current falls 3.6 times against 0.67 of the on current, so an intact cell leaks 1.30 nA instead of 4.18 nA
     - leakage bench at fast_hot with every other fuse intact and then open (1 Tohm), row pattern_leakage; program bench for the path's current
     - met: 0.067 mV at fast_hot (3.3 ohm of trip); the program path still gives 4.93 us at 10 mA or more at slow_hot

Review of the etfuse64 first cut's changes
------------------------------------------

The first cut changed etfuse64's plan in its calibration path (three legs, and each margin mode calibrated on its own leg at its own current), the controller's ports (csel<10:0>), the verify sequence, the read order with a settle step at each row's start, and the bl pull-downs, which hold every column that is neither read nor programmed. These changes were written into the plan and given, with the specification, to one reviewer who had no part in the design. It worked cases by hand and with 17 short ngspice runs of its own on single devices and a reduced read path. The review ran while the array's blocks and the controller were being written, and before the reference, the legs, the top netlist and the benches were. Its findings are rows 86 to 90.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 86
     - In the low-threshold mode the leg carries 40 uA against the reference's 20 uA, so the series drops (Mi's above all, 10.65 mV at 40 uA at slow_cold with 120u) are not matched: ncom reaches 206.9 mV at the threshold at slow_hot, and the trim must take up 13.4 to 14.1 mV, one-sided
     - serious
     - Mi doubled to 240u/0.45u in the column and its copies, which leaves ncom at 196.4 mV and 10.2 mV to trim at slow_hot in the margin bench; the reviewer's fix of a reference current that follows the mode would change etfuse's bias, which etfuse64 reuses unchanged. The trim's reach is at least 15 mV a side (etfuse's row trim_reach, 17.4 mV at slow_cold)
     - margin bench, row input_headroom and the printed trim demand of each mode at every corner
     - partly fixed: ncom at most 196.4 mV (slow_hot) and a trim demand of at most 10.6 mV in the margin bench; no transient calibrates on leg 10, which stays open
   * - 87
     - One intact cell leaks 3.32 nA at fast_hot (ours: 4.18 nA), so seven of them against seven open ones differ by 23 nA, and half a column's copy leaves 11.6 nA; Pc injects 21.5 nA with vqps at 3.6 V and 0.67 nA at 0 V, not 12 nA
     - moderate
     - Mp and Mr at L = 0.65u (row 85); each leg's Pc copy sits on vqps, so either vqps is copied
     - leakage bench at fast_hot, row pattern_leakage; margin rows at both vqps
     - fixed: 0.067 mV at fast_hot; the reads at vqps 0 V and 3.6 V differ by under 0.01 % in threshold
   * - 88
     - prog_go, addr during a pulse, a verify or the first calibration, and reset in a pulse, were undefined: a second edge could restart the counter or move wlp and col_prog to another fuse
     - moderate
     - addr latched at the accepted edge, prog_go through two flops and an edge detector, edges ignored from reset until prog_done and while prog_go stays high, prog_done and prog_ok cleared at the accepted edge, wlp and col_prog cleared at once by reset
     - logic bench (three pulses, edges while busy and held high, reset in a pulse)
     - fixed: logic bench 0 failures of 795 checks, reset test 0 unknown outputs
   * - 89
     - With up to 1 us for wlp to rise, 10 mA could flow for only 4.0 us of the pulse, and one cycle of guard is shorter than a level shifter's delay
     - minor
     - None in the sequence: the shifters switch in tens of ns (wlp within 50 mV of vqps 63 ns after its input at sf_cold), which the program bench measures at every corner
     - program bench (time above 10 mA), row_driver bench at sf_cold
     - holds: 4.93 to 5.00 us at 10 mA or more over the five corners
   * - 90
     - The array bench (about 28.6 us), the verify bench and a margin bench of transient calibrations at five corners would exceed the 60 units of CPU
     - minor
     - Margin, leakage and path match as DC operating points; the verify bench stops once the weak fuse's normal read is in, and the array and verify benches run at reltol 5e-4, which took 97 s of CPU for the first 3 us of the verify bench against 148 s at 2e-4 (a larger step limit bought nothing: 743 s and 751 s for the whole verify bench at 5 and 10 ns)
     - README's CPU table for etfuse64, from the CI run
     - unmet: 88.1 units for etfuse64's benches in the final CI run (array 53.8, verify 21.4) against 60, and 94.7 minutes for the whole CI against 90; in signoff/pending

The reviewer also worked these cases and found that they hold: each mode's threshold is its leg's resistance whatever the unit ratios and the series drops are, and the strips' heads scale with them; ten off switches sit on ncom in calibration and in the reads alike; the 64-bit read takes 72 steps, 18.2 us from the supply ramp's start in their count; a column's bl starts from vss after its pull-down and settles within 0.2 mV in 100 ns at 20 uA and 0.7 mV in 150 ns at 10 uA (slow_cold, seven intact cells, their own deck), within the 150 ns from select to strobe; and ncom at the threshold is at most 186 mV in the high-threshold mode and 192.8 mV in the normal one.

Review of the fifth cut and etfuse64's first cut
------------------------------------------------

The fifth cut and etfuse64's first cut were read as netlists, layouts and waveforms, their CI run was profiled, and the plans were reviewed again by reading. The findings are rows 46 to 69 of the plan review. Rows 91 onwards are the project's record of them, each under the plan review's number, as they are taken up. The status is as of the CI run named in the row.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 91 (plan review 57)
     - CI's CPU is twice what the plan allowed, and its 30 minute aim is out of reach: one array run is 1,857 s at typ (10.2 units of 182.8 s), the verify bench repeats the array's first 14.6 us, CI took 94.7 minutes and 34,291 s, and while the array row is one 31 to 35 minute run of one core a corner and the configurations run one after another, no number of cores brings CI under 30 minutes
     - serious
     - Trapezoidal integration at slow_cold too, with one gear rerun after a stop, through the project's runner (mc, read, fuses, resistances and supply_step are command benches for it); the latch bench at reltol 2e-4; the weak fuse's normal read folded into the array run (fuse 62 at 10 kohm) and the verify deck ended at the rise of prog_done after its pulse; the idle time before prog_go trimmed to 0.2 us; the configurations side by side in ``make check``; each run's CPU recorded by ``doc/cpu_sampler.py``. KLU and sizing the marginal links at a stop of the main run were tried and not adopted, and so was a larger trtol for the read family (design notes, "Simulation cost, sixth cut")
     - README's CPU table and ``.ci/run``'s own CPU and wall time, from the final CI run
     - unmet, in signoff/pending (ci_cpu, ci_30_minutes): the CI run of commit 7899bca took 22,135 s of CPU, 189.0 units of 117.1 s, and 48.4 minutes, against 153 units and 44.8 minutes on its machine; etfuse64's benches 85.0 units against the plan's 75, the longest single run 1,351 s (array, fast_hot); every configuration at SIGNOFF PASS
   * - 92 (plan review 46)
     - Wire and via resistance in the read paths moves every threshold, and the capacitance-only extraction hides it. The fifth cut's 0.26 um Metal3 runs with one Via2 at each stub and the ncom pin 132 um from the Rcal slot put the Rcal path at 319 ohm against 60 to 126 ohm for the fuses at 125 C and the metal's maximum (our wire check), so every fuse read 194 to 259 ohm low of Rcal
     - serious
     - Slot 8 in the middle of the row with the ncom pin above it, ncom on a 1 um track, the fuse wires, Rcal's run and its return on 1.5 um Metal2 of about the same length, ten cuts or more at every joint; the project's own wire check (``etfuse/wires.py``) solves each path from the drawn shapes; the datasheet's threshold and guaranteed resistances restated with the wires' part
     - ``python3 -m etfuse.wires --cell front`` in ``make check`` and ``tests/test_wires.py``; the planted fault ``front_fuse_wire_narrow`` (fuse 3's wire at 0.3 um, DRC and LVS pass, the check fails at -23.0 ohm); fixed_resistances
     - met: worst shift -3.9 ohm at fuse 7 against 10 ohm (CI run of commit f914021); the bias units' source wiring -74 ppm at slow_cold's gm/Id against the -770 ppm kept as its bound (the fifth cut's drawing gave -844 ppm by the same check)
   * - 93 (plan review 47)
     - The LEF abstracts of the bias and front end let a router move the thresholds: each pin was its whole net (ncom spanned 148 um of Metal3), Metal4 and Metal5 were free over the inputs, and no pin had a direction or use
     - serious
     - Every pin of the three drawn blocks on one stub at the block's edge with its direction and use; Metal1 to Metal5 obstructed over each block less a halo round each pin (the core's pins on Metal5 tabs through ``layout/abstract.py``, the bias and front end through ``lef write -hide`` with corner obstructions); the datasheet's abstract tables name each pin's edge and layer
     - ``tests/test_lef.py`` on the three abstracts, seven bad cases of its own, and the datasheet's tables against the abstracts; signoff's lef check in each block's configuration
     - met (CI run of commit f914021)
   * - 94 (plan review 48)
     - The settle rows held only with ideal pin loads: front_settle at slow_cold became 100.2 ns with 40 fF of wire on ncom and nref, and bias_settle at fast_hot 817 ns with 1 pF on ibias or ibias at 9 uA
     - moderate
     - Pin conditions stated in the datasheet (ibias 9 to 11 uA, at most 1 pF on its pin, 40 fF of wire on each input from a floor plan of up to 160 um of Metal3) and both benches run at them; pbias precharged from a replica for about 70 ns after pd falls; the front end's second halves at 18u, its clamps gated by vss and its inputs drawn with less capacitance
     - bias_settle and front_settle, each the worst of 9, 10 and 11 uA
     - met, with the 10 % aim: bias_settle 560, 467 and 583 ns and front_settle 80.0, 89.9 and 72.4 ns at typ, slow_cold and fast_hot, against aims of 720 and 90 ns (CI run of commit f914021)
   * - 95 (plan review 60)
     - The datasheet stated stale or untrue figures: the controller's 272 cells, 44.1 uW and 147 uA; etfuse64's array bench said to start from a supply ramp; prog_en and margin "sampled at reset release"; pd in program mode unstated
     - minor
     - The controller's figures from the final CI run; the array bench's start from the operating point and its power_up count stated; prog_en and margin taken on the first falling clock edge after the release of reset; pd ignored in program mode, where valid stays low
     - datasheet, each figure naming its run
     - met (CI run of commit f914021)
   * - 96 (plan review 61)
     - The trimmed offset's tail passes the 20 seeds and not the population: the model gave a 99.9 % point of 2.45 mV at slow_cold against the 2 mV row, with the mirror share at 0.45 mV sigma
     - minor
     - Rref and Rcal in strips of 3.25u x 49.92u (the strips' own share 0.21 mV at slow_cold against 0.28 mV, 1000 draws of two strip pairs); the bias units kept at 8u/4u, since 16u/8u took 1.59 us to settle even with the precharge; the model's mismatch draws raised to 100 for these figures (``--draws``)
     - ``python3 -m etfuse.model --corner C --seeds 2000 --draws 100`` at ss, tt and ff
     - unmet at slow_cold, in signoff/pending (trimmed_offset_999): 2.025 mV against 2 mV, 1.784 mV at typ and 1.691 mV at fast_hot (100 draws, 2000 parts, commit a87beb6); the fifth cut's netlists gave 2.45, 2.28 and 2.40 mV with 20 draws
   * - 97 (plan review 67)
     - 2 um tracks do not hold the 10 ohm wire budget on etfuse's path lengths: 2 um of Metal3 at the hot maximum holds only 135 um
     - moderate
     - The unmatched lengths kept short rather than the tracks made wide: slot 8 mid-row, so a fuse's unmatched ncom is at most four slot pitches (about 33 um) of 1 um track, and the Rcal path routed like a fuse's; at least 10 cuts a joint
     - the wire check
     - met: worst -3.9 ohm (CI run of commit f914021)
   * - 98 (plan review 68)
     - The 99.9 % trimmed-offset budget was argued at the corner with the smallest step; the corner with the 1.64 mV step is worse
     - moderate
     - The model run at ss, tt and ff; the fast corner's step is unchanged, so the Gaussian share carries it
     - the model at three corners
     - the fast corner is no longer the worst: 1.691 mV at fast_hot against 2.025 mV at slow_cold, where the mirror share is largest (100 draws); in signoff/pending (trimmed_offset_999)
   * - 106 (plan review 49)
     - etfuse64's program path is not held off while vqps passes slowly through vdd: with a 300 us vqps ramp at sf_cold, 238 uA through a fuse and 12.8 mA from vqps at 1.31 V, since both well-switch PMOS are off within about VTp of vdd and the shifters and Pc's gate rested on vmax
     - serious
     - vmax feeds wells only; every level shifter and Pc's gate pull-up run on vqps itself; a second bl pull-down from each column's vdd detector; the program bench gains a DC sweep (vqps up with vdd present, then vdd down with vqps present, every input low), the limit of any slow ramp, beside its 2 us ramps
     - program_disturb, over the pulses, the ramps and the DC sweep
     - met on the schematic: 25.1 to 40.9 uA at the five corners and at ff, -40 C (CI run of commit c48d81d)
   * - 107 (plan review 50)
     - etfuse64's 3.3 V devices run beyond the kit's rating at vqps 3.6 V, and Pc, Mi and the shifters' devices are at L = 0.45 um
     - serious
     - vqps spans 3.0 to 3.3 V (the locked corners); every device that sees more than 1.5 V has the rated length (Mp 160u/0.6u, Mr 56u/0.65u, Mi 480u/0.6u, Pc 1000u/1u, shifters 0.6u and 0.5u, well switch 0.5u); a row of the project's own on the largest gate-source and gate-drain voltage of any 3.3 V device, which prints the device that sets it
     - hv_stress at every corner (program bench: pulses, a read with vqps present, ramps, DC sweep)
     - unmet at the corners with vqps at 3.3 V, in signoff/pending (etfuse64:spec:hv_stress): about 3.35 V on Pc of column 7, met at 3.0 V; the design notes give the attempts
   * - 108 (plan review 51)
     - A program line that powers up high stays high while rst_n is high, and the vdd detectors release the program current once vdd is up
     - serious
     - wlp and col_prog leave the controller through an AND with the prog_en pin; the datasheet states the power sequencing (rst_n low from before vdd rises until it is in range, prog_en low outside test)
     - logic bench: power-up states with one wlp and one col_prog bit high, with prog_en low (rst_n never falling, and falling late) and high (rst_n low from power-up)
     - met: 0 failures of 909 checks (logic bench on commit 8d6cab6)
   * - 109 (plan review 52)
     - The first prog_go after a reset is lost without a trace, and prog_done stays 0
     - moderate
     - prog_done rises with prog_ok 0 when program mode's power-up calibration ends, 19 cycles after reset release (9 with trim_ovr); only a prog_go that rises after prog_done is taken
     - logic bench (ready time, an early prog_go, the first accepted prog_go)
     - met (logic bench)
   * - 110 (plan review 53)
     - A fuse that fails its verify cannot be programmed again, and the datasheet called it a few kohm
     - moderate
     - The datasheet and the design notes say that such a part is rejected, and that the link lies between Rcal and 2 Rcal
     - datasheet (Program sequence)
     - met (datasheet)
   * - 111 (plan review 54)
     - The program current has no window (11.6 to 29.2 mA), a 200 ohm link gets 9.78 mA at slow_hot, and the wire model had no temperature and no vias
     - moderate
     - Pc as the output of an hv PMOS mirror (1000u/1u from 10u/1u at 130 uA from the bias); the wire model at the metal's maximum with tc1 3500 ppm/K, 50 vias a change of layer and 67 contacts at each end of a link, 10 um lines; program_current with fuse 63 at 200 ohm, program_peak with fuse 0 at 50 ohm, and program_peak_cold at ff, 1.32 V, -40 C
     - program_current, program_peak, program_peak_cold; the planted fault etfuse64_pc_fixed_gate (column 0 without its mirror diode)
     - met on the schematic: 10.68 mA least and 4.95 us at 10 mA or more at slow_hot, peaks 13.91 to 17.22 mA at the five corners and 19.37 mA at ff, -40 C (CI run of commit 30d8a0c); the fault etfuse64_pc_fixed_gate is caught in that run (40.9 mA at sf_cold in ``signoff sim``)
   * - 112 (plan review 55)
     - Offsets that calibration cannot see were judged by their sigma only, and fuse 63's 8.4 ohm of wire gave 0.17 mV of mean
     - moderate
     - Each leg carries a copy of the mean wire of the 64 read paths (``legwire``, written by ``spice/array64.py``); a row on the mean beside the sigma row, both at slow_cold and fast_hot
     - path_mismatch and path_mean
     - met on the schematic in the CI run of commit 30d8a0c: 0.064 mV sigma at slow_cold and -0.016 mV mean at fast_hot, the worst of 20 seeds at each of the two corners; every operating point is reached by a DC sweep of vqps from 0 V
   * - 113 (plan review 58)
     - The array's row and column program inputs came straight from d_cosim's bridges with 150 ps edges
     - minor
     - One sg13g2_buf_1 for each wlr, wlp and col_prog line in ``spice/etfuse64.spice``
     - array and verify benches
     - met
   * - 114 (plan review 59)
     - prog_ok was given when the verify's search ran out of codes
     - minor
     - prog_ok is the verify read's 1 and no cal_err
     - logic bench, a -20 mV offset that drives the verify search to code 31
     - met (logic bench)
   * - 115 (plan review 62)
     - A fixed gate cannot hold the program current to 10 to 20 mA
     - serious
     - The current-limited Pc of row 111; the reference was cut from 150 to 130 uA, since Pc's gate-drain capacitance pulls its gate down as bl falls and the edge reached 20.4 mA at ff, -40 C
     - program_peak, program_peak_cold, program_current
     - as row 111
   * - 116 (plan review 63)
     - At vqps 3.6 V the rating fails in states that no gate rail reaches
     - serious
     - vqps at 3.0 to 3.3 V; the margin bench's vqps-present case at 3.3 V (figures named vqps33)
     - hv_stress; margin rows
     - as row 107; the margin rows are met
   * - 117 (plan review 64)
     - prog_done's first rise lets a verify pass with no pulse
     - serious
     - The array and verify decks read prog_ok on the second rise of prog_done and count it only when the programmed link carried 8 mA or more for 1 us or more before it
     - program_verify and verify_rejects
     - the verify deck gives prog_ok 0 with 1.008 to 1.012 us above 8 mA at all five corners (CI run of commit 30d8a0c); the array deck gives prog_ok 1 at all five corners in ``signoff sim``, and at sf_cold, slow_cold and slow_hot in that CI run, whose runs at typ and fast_hot passed their time-out
   * - 118 (plan review 65)
     - The CPU budget had no line for slow ramps
     - serious
     - A DC sweep stands for the slow limit; no 300 us ramp is run
     - README's CPU table
     - the program bench's CPU is in the README's table of the final CI run
   * - 119 (plan review 66)
     - The uncalibrated-offset budget was smaller than its own parts
     - moderate
     - 0.12 mV sigma and 0.05 mV of mean, with the mean wire copied in each leg
     - path_mismatch, path_mean
     - as row 112
   * - 120 (plan review 69)
     - A gate rail about 3 V below vqps spreads too widely, and hold-offs rested on vmax
     - moderate
     - No such rail: Pc is current limited and its gate is pulled up to vqps; vmax feeds only wells
     - program bench (hv_stress, program_disturb)
     - as rows 106 and 107

Review of the seventh cut's changes
-----------------------------------

The seventh cut changed the plan in the bias (8u/4u units kept, a pbias precharge added, 2u pin switches), the front end (18u second halves, clamps gated by vss, Rref and Rcal in strips of 3.25 x 49.92 um, slot 8 in the middle of the row) and the ibias pin's conditions. These changes were written into a copy of the plan and given, with the specification, to one reviewer who had no part in the design and read nothing else. It worked cases by hand and with short ngspice runs of its own on single kit devices, a lumped model of pbias and mismatch runs of the resistor pair and the T-switch. The review ran after the changes were built and while their CI run was going, not before. Its findings are rows 99 to 105.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 99
     - The 8u/4u bias units break the plan's 2 mV budget for the trimmed offset's 99.9 % point, and the larger strips do not win it back: one unit at slow_cold is 0.25 % sigma (0.44 mV at the calibration input), the strip pair 0.125 % (0.22 mV), together 0.49 mV against the 0.53 mV that a 1.16 mV step allows and 0.46 mV at 1.64 mV; at a 2.45 mV point each of the 100 CI samples of offset_trimmed has a 0.8 to 1.4 % chance to exceed 2 mV
     - serious
     - 16u/8u units with a precharge sized for four times the gate load (the reviewer's estimate: about 2.07 mV, so another share or the step must shrink as well)
     - the model at three corners (``--draws 100``); offset_trimmed with its 20 fixed seeds a corner
     - unmet, in signoff/pending (trimmed_offset_999): 2.025 mV at slow_cold, 1.784 mV at typ and 1.691 mV at fast_hot (100 draws, commit a87beb6); offset_trimmed's 20 fixed seeds a corner: worst 1.31, 1.21 and 1.53 mV at typ, slow_cold and fast_hot (CI run of commit f914021), within the 2 mV row
   * - 100
     - The precharge's pull-down is an absolute NMOS current, so it does not land pbias within 25 mV everywhere: in the reviewer's lumped model -165 to -219 mV at ff, -40 C, 1.32 V and +64 to +83 mV at ss, 125 C, 1.08 V (11 uA, or a 300 ns pd edge), though its model still settled to 0.05 % by 720 ns in every case
     - minor
     - A sink derived from ibias, or a stronger one: a 3.2u/4u sink in place of the 2.2u/4u gave 746 ns against 813 ns at ss, 1.08 V, 125 C, 9 uA on the schematic bias; not drawn in this cut
     - ``signoff sim signoff/bias.toml bias_settle`` at fast_hot with temp -40 and at slow_cold with temp 125, extracted layout, worst of 9, 10 and 11 uA
     - unmet at one skew point, in signoff/pending (bias_settle_skew): 613 ns at ff, 1.32 V, -40 C (met) and 828 ns at ss, 1.08 V, 125 C with 9 uA (808 ns at 10 uA, 778 ns at 11 uA), extracted layout, commit a87beb6
   * - 101
     - The precharge's sink returns into pd, a logic input, and draws 71 to 143 uA through it; a weak pd driver would lift pd towards the pdb inverter's threshold
     - minor
     - None: pd is an internal node, driven in both products by a kit sg13g2_buf_1 from the controller's pd_a, and the bias bench drives it the same way; the bump there is 0.07 V
     - bias_settle (the bench's pd comes through sg13g2_buf_1)
     - no fix, reason stated; the datasheet names the driver
   * - 102
     - The clamps' n-well connection is not stated, and the leakage depends on it by a factor of 40: 6.0 nA at fast_hot with the well at vdd, 242 nA with the well at the input, which would shift the 10 uA threshold by about 1.2 % and a 6 mV fuse's margin by about 0.23 mV
     - minor
     - The clamps' n-well is on vdd as drawn; the datasheet says so
     - LVS of the front end (the clamps' bulk terminal is vdd in ``spice/front.spice``)
     - met (datasheet)
   * - 103
     - A first half's leakage is understated: 36 nA at ff, 125 C, 1.32 V with 0.16 V on its drain, not 27 nA, so each input loses about 0.30 uA, not 0.22 uA
     - minor
     - None in this cut: the datasheet's figure is from the op points of an earlier cut, and the leakage difference between the inputs is the open item leakage_match
     - ``signoff/pending`` (leakage_match)
     - open
   * - 104
     - The supply current assumes ibias at exactly 10 uA: at 11 uA the analog path draws about 122 uA, and with the controller's 42.8 uA the part about 165 uA against the 160 uA row
     - minor
     - The row is judged at typ with 10 uA, as the specification's typical figure; the datasheet gives the part's current at 11 uA beside it
     - supply_current at typ; the datasheet
     - stated
   * - 105
     - Two step figures of the plan disagree: the trim reach uses 15 x 1.16 mV, the DAC row 1.20 to 1.64 mV
     - minor
     - The design notes give the measured steps (model_step 1.15 to 1.57 mV over the corners) as a plan figure that the cut shows wrong
     - trim and model benches
     - noted

The reviewer also worked these cases and found that they hold: the T-switch of 9u and 18u is 125 to 200 ohm over the corners and flat within 1 % from 10 to 40 uA, and read through each fuse's own switch the margin thresholds stay within 2.5 % of 2 Rcal and Rcal/2 with the first halves' leakage; two T-switches' drops differ by 38 to 41 uV sigma at 20 uA; with the well on vdd the two clamps lose the same at the threshold, a fuse 6 mV either side changes the ncom clamp by about 1 nA (7 uV), and the clamps differ by 0.88 nA sigma; an open fuse leaves ncom at 0.71 V at slow_cold; the new strips are 8.00 kohm and differ by 0.125 % sigma; every precharge device has its terminals at vdd in power-down; a short pd pulse, pd rising during the precharge and a 300 ns pd edge each leave the unit current within 0.05 % at 720 ns in its lumped model; and both inputs stay under 0.2 V at ibias 11 uA (191 mV at the threshold, 197 mV with a +6 mV fuse). It left two points open without a case: how the pulse generator's capacitor is discharged when pd rises, which the bias bench's wake-up after 2 us of power-down answers for that interval (483 ns at slow_cold, against 467 ns from the bench's start, on a copy of the bench), and which settle phase the precharge serves, which is the settle phase after the release of reset, since pd is honoured only after valid and the part stays down until the next reset.

Review of etfuse64's eighth cut
-------------------------------

The eighth cut (the current-limited program path, the shifters on vqps, prog_en gating) was read as netlists and waveforms, its controller was driven by a tester bench that follows the datasheet, and its CI run was profiled. The findings are rows 70 to 85 of the plan review, recorded here under the plan review's numbers as rows 121 to 136. The status is as of the clean-clone CI run of commit 1e5d911.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 121 (plan review 70)
     - The 20 mA ceiling held only at ibias 10 uA without mismatch: the pulse's edge peaked at 20.70 mA at ff, 1.32 V, -40 C with ibias at 11 uA, as bl fell 2 V in 20 ns onto an on Pc and pulled its gate down; with 9 uA at slow_hot the far fuse got 10.44 mA, and the reference chain's mismatch was not simulated
     - serious
     - The column's reference turns on a few hundred ns after colp, once Mp conducts (a slow colpn fall), so bl rises from vss instead of falling onto Pc and the peak equals the steady current; the program bench runs fuse 63's pulse at ibias 9 uA and fuse 0's at 11 uA; a window bench over 20 seeds of mismatch checks both ends at three sigma
     - program_current, program_peak, program_peak_cold (program bench, ibias 9 and 11 uA); program_window_low and program_window_high (window bench, 20 seeds, 3 sigma)
     - met in the CI run of commit 1e5d911: program_current 4.64 us at worst (slow_hot, 9 uA), program_peak 16.57 mA and program_peak_cold 17.15 mA (11 uA), program_window_low 10.32 mA and program_window_high 18.78 mA at three sigma
   * - 122 (plan review 71)
     - hv_stress was set by the column's release edge: Pu (2u/0.5u) lifted Pc's gate 1.2 V in 25 ns and Pc's gate-drain capacitance lifted the floating bl to 3.372 V at sf_cold; the read's sub-ns edges kicked bl7 46 mV below vss; at vqps 3.3 V no tester tolerance was left; Mp's gate-source was taken against Mr's source and no PMOS gate against its well
     - serious
     - vqps 3.0 to 3.2 V (the lock); Pu at 0.5u/2u; each device's stress from its own terminals and each hv PMOS's gate against vmax; the stress in a pulse whose link blows from the verify deck, where fuse 0 blows to 10 kohm. wlr's edges of 15 to 23 ns through a resistor in each row driver, with the disturb figure counting the read; csel's edges stay fast, since a slow turn-off cost the read its settling at slow_hot (design notes, The read's edges)
     - hv_stress (program bench, five corners); hv_stress_blown (verify bench, five corners)
     - met in the CI run of commit 1e5d911: hv_stress 3.259 V at worst (fast_hot), hv_stress_blown 3.259 V at worst (fast_hot, the output PMOS of row 0's driver); program_disturb counts the read since the slow wlr edges (README, etfuse64 table)
   * - 123 (plan review 72)
     - The level shifters' limiter sources (dni, dnj) were kicked about 0.11 V below vss at each input edge, and XNlj reached 1.441 V at fast_hot against the 1.45 V row
     - moderate
     - 1u/1u MOS capacitors on dni and dnj
     - thin_oxide_stress at every corner, thin_oxide_stress_fast_hot
     - met in the CI run of commit 1e5d911: 1.415 V at fast_hot (xnlj of a row driver)
   * - 124 (plan review 73)
     - prog_done and prog_ok kept the last fuse's values for 200 to 300 ns after prog_go rose: a held prog_go saw prog_ok 1 for 8 of 8 fuses after one pulse, a tester waiting on prog_done's level moved addr before it was latched, 40 ns of prog_go low gave 4 pulses for 8 fuses
     - serious
     - The four-phase handshake in the controller: a request needs prog_go low on one falling edge and high on the next two with prog_done high; prog_done falls on the edge that latches addr and rises after the verify only once prog_go has been low on two edges
     - logic bench: the datasheet's steps over all 64 addresses, a held prog_go, 60 ns and 40 ns prog_go, prog_go in a pulse and in its verify
     - met in the CI run of commit 1e5d911: logic_bench 0 failures of 995 checks
   * - 125 (plan review 74)
     - A prog_en drop in a pulse cut it and its return resumed it with wlp and col_prog rising together, and the fuse got prog_ok 1 (1.14 us of its 5 us from cycle 12; 1.0 us after 40 cycles low)
     - serious
     - The AND on the pins stays; a flop cleared at once by prog_en low holds the lines off and is set again only outside a pulse, and two flops bring it to the sequencer, which ends the pulse in order and gives prog_ok 0
     - logic bench: prog_en low from cycle 12, 40 cycles low and back, a 30 ns glitch
     - met in the CI run of commit 1e5d911 (logic_bench); the program bench's second pulse ends with wlp and col_prog falling together at the pins, as through the AND
   * - 126 (plan review 75)
     - The array's metal plan cannot carry 20 mA
     - serious
     - The drawn array's layer plan
     - the drawn array's current check
     - open: the drawn array is the next step (``signoff/pending``)
   * - 127 (plan review 76)
     - The extracted array would run 4 to 5 times the schematic and lose its wires and its blow
     - serious
     - hv fingers merged, the blow and the wires put back
     - the extracted array's CPU
     - open: the drawn array is the next step
   * - 128 (plan review 77)
     - The legs cannot track the fuses to 0.05 mV without the array's ground and gates
     - serious
     - One read ground, the legs' gates from copies of the drivers
     - path_match on the extracted array
     - open: the drawn array is the next step
   * - 129 (plan review 78)
     - The array's schematic cannot be LVS'd
     - moderate
     - A device-only netlist from ``spice/array64.py``
     - LVS of the drawn array
     - open: the drawn array is the next step
   * - 130 (plan review 79)
     - The array run, CI's critical path, got a third to a half of a core, and its time-out equalled CI's
     - serious
     - make check starts etfuse64's sign-off first and the other configurations under nice 5; the array's time-out is 100 minutes
     - CI's wall time and each array run's CPU (README)
     - met in the CI run of commit 1e5d911: 50.5 minutes in all, the array runs 1,732 s of CPU each at about three quarters of a core; in the CI run of commit 9e2ef3f 42.6 minutes in all, against 46.0 at that run's unit, the array runs 1,205 to 1,841 s of CPU
   * - 131 (plan review 80)
     - Two faults reran the program bench at every corner
     - moderate
     - etfuse64_pc_fixed_gate aimed at program_peak_cold, etfuse64_mi_gate_vqps at thin_oxide_stress_fast_hot, a one-corner copy of the row
     - CI's CPU table
     - met in the CI run of commit 1e5d911: the etfuse64 faults rerun two program runs and one logic bench run
   * - 132 (plan review 81)
     - path_match64's second DC sweep repeated its first, margin64's first sweep gave only what its vq=0 operating point gives, and program64 kept every vector
     - moderate
     - The repeats dropped; program64 saves only the vectors its figures read
     - CI's CPU table
     - met in the CI run of commit 1e5d911: path_match 25 s a seed, program 107 s a run (198 s in the CI run of commit 30d8a0c)
   * - 133 (plan review 82)
     - The CPU unit was measured once on another machine, and the sampler counted every ngspice on the machine
     - moderate
     - The unit is the mean CPU of one run of etfuse's mc bench in the same CI run; the sampler keeps only processes of CI's own session
     - ``doc/cpu_table.py``, ``doc/cpu_sampler.py`` and their tests
     - met in the CI run of commit 1e5d911: unit 35.22 s, scale 1.168; CI's CPU stays 5 % over its budget (``signoff/pending``, ci_cpu); in the CI run of commit 9e2ef3f unit 27.74 s, scale 0.920, and 9 % over
   * - 134 (plan review 83)
     - program64 did not check that its DC sweep and transient reached their ends; "simulation(s) aborted" was not an error marker; readpath and trippath did not compare time's last point with their stop
     - minor
     - Each deck checks its own ends; the marker added
     - ``tests/test_spice.py``
     - met (pytest)
   * - 135 (plan review 84)
     - The datasheet left out how the controller treats its inputs: trim_ovr skipping each verify's calibration, trim<4:0> after a verify, the edges on which margin, trim_ovr, trim_in and prog_en are taken, vqps settled from reset release to valid, etfuse's sequencer restarting when pd falls, and the runs behind the 19, 9 and 75 cycles
     - minor
     - Each stated in the datasheet's pins, program sequence and blocks, with the logic bench as its source
     - datasheet
     - met (datasheet)
   * - 136 (plan review 85)
     - Scratch files at the project's root
     - minor
     - Removed
     -
     - met

Review of etfuse64's ninth cut
------------------------------

The ninth cut (within the rating, the program handshake, prog_en in a pulse) was reviewed from the project's own rerun of the array deck, AC runs of the read path's devices at read bias and the CI run of commit 5bdb266 on a slower machine. The findings are rows 86 to 89 of the plan review, recorded here as rows 137 to 140. The status is as of the clean-clone CI run of commit 49b6f19.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 137 (plan review 86)
     - A fuse 6 mV above the threshold, read right after an intact one at slow_hot, stood at +3.0 mV 5 ns before its strobe against +5.4 mV settled: bl starts each read from vss and the read path holds 3.3 to 3.6 pF (Mi 1.5 pF of it) behind the 9.3 kohm link, a time constant of about 32 ns against 100 ns from select to Seq's opening
     - serious
     - Mi and its copies at 240u/0.6u; an input equaliser that ties ncom to nref for the first half-cycle of every step, driven by a kit flop that takes cmp_en on the rising edge and a NOR with the clock; blown-read clamps on ncom and nref (4u/0.3u PMOS, gate at vss, well on the source), which keep a 50 kohm read's ncom near 0.5 V, where it reached 0.8 V and the next read lost 2 mV with the equaliser
     - readtrip bench: transient trip points after an intact and after a 50 kohm neighbour against settled reads of the same column, code held from a calibration, every corner; rows read_settling (1 mV) and read_settling_goal (0.5 mV, stretch)
     - met in the CI run of commit 49b6f19: at most 0.55 mV (slow_cold and slow_hot, after the 50 kohm neighbour; 0.19 to 0.32 mV at the other corners), against 4.79 mV after an intact neighbour at slow_hot on the ninth cut's path in the same bench; power_up 17.90 us; the 0.5 mV goal is missed at the two ss corners (``signoff/pending``, read_settling_goal)
   * - 138 (plan review 87)
     - Margin reads are far from settled: 10 uA into about 2 Rcal is a time constant of about 63 ns, so a high-threshold read after an intact neighbour comes out 10 to 15 % of its resistance high (estimates), and the margin rows take their trip points from operating points
     - serious
     - A margin read step takes six cycles, so Seq opens 500 ns after the column select; the margin bench calibrates on the mode's leg and reads the column in transient as the controller does, and each margin row's figure adds the worse neighbour's shift to the operating point's error (or takes the transient read's own error where that is larger)
     - margin bench (rows margin_high_vqps0, margin_high_vqps, margin_low_vqps0, margin_low_vqps); logic bench (the six-cycle steps edge by edge) and its fault etfuse64_margin_wait_short
     - met in the CI run of commit 23613ef: at most 0.50 % (high threshold, slow_cold, the transient read's trim residue) and 0.25 % (low, sf_cold), every shift after a neighbour half a resolution step (0.0625 % of the target), against 3.1 % with two-cycle steps at typ in a copy of the deck; the fault fails logic_bench
   * - 139 (plan review 88)
     - etfuse64's margin over mismatch is stated nowhere
     - moderate
     - A budget of the 64-bit read at every corner in the datasheet
     - datasheet
     - open (``signoff/pending``, etfuse64_margin_budget)
   * - 140 (plan review 89)
     - ``MALLOC_PERTURB_`` guards d_cosim only where it is set and only on glibc's present paths, and no deck notices a lost first output
     - moderate
     - Every deck that runs a controller through d_cosim checks each output's level 100 ns before reset release against the controller's reset value and fails otherwise (``benches/reset_check.ngs`` with a node list a controller). The check found that the array deck's main run, which follows a reset of the circuit after the sizing run, lost the normal leg, code 16, round, eq and trim4: d_cosim kept the sizing run's last outputs, the reset values, as its own record. The sizing run now releases reset at once with no clock edge, so that every output is low at its end, and sizes the marginal links from the reference's current
     - ``tests/test_reset_check.py`` (a deck whose outputs stand at the wrong level or at the bridges' undefined level fails; one at the reset levels passes); every d_cosim deck in CI
     - met in the CI run of commit 49b6f19: 119 controller outputs at their reset levels in every array and verify run, and the etfuse decks' checks passed; pytest

Plan review of the input equaliser
----------------------------------

The changed read path (Mi at 240u, the input equaliser and its drive, the blown-read clamps) was reviewed by a reviewer who had only the specification and the changed plan, who worked the cases below with single-device runs of the kit, a lumped RC model fitted to the plan's figures and hand estimates. The findings are rows 141 to 147.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 141
     - A high-threshold read, and the program mode's verify read, after an intact neighbour at slow_hot: about 51 ns of time constant at 10 uA, so 50 ns of equaliser leaves the trip 3.6 to 4.1 mV low (RC model)
     - moderate
     - More cycles for margin reads, with both margin modes read in transient by the margin bench
     - margin bench; the verify in the array bench, whose programmed fuse now blows to 1.07 times 2 Rcal
     - met in the CI run of commit 23613ef, as row 138
   * - 142
     - A read whose code sits far from mid-scale: pbias moves about 16 mV after each decisive read and the trim DAC's units follow it
     - moderate
     - To be decided once the code range is run; pbias decoupled from the DAC's drains or cascoded
     - readtrip bench with an input offset put in front of the core (a run by hand)
     - open: with 8 mV of input offset at slow_hot the search ended at code 10 or 21 and the shift after a 50 kohm neighbour was 0.91 or 0.30 mV, against 0.55 mV at code 16 (``signoff/pending``, etfuse64_read_settling_cases)
   * - 143
     - The clamps load ncom and nref: 390 nA and 8.6 uS each at 0.19 V at ff, 125 C (41 nA at ss, 125 C), so the voltage that a 300 ohm step of the link gives is about 7 % smaller there
     - minor
     - The static part cancels in calibration, since the fuse and its leg see the same clamp; the loss of signal to be counted in the margin budget
     - single-device runs of the review
     - open (``signoff/pending``, etfuse64_read_settling_cases)
   * - 144
     - A read after an open neighbour at slow_cold: the clamp holds ncom at 0.56 V for 50 kohm and 0.63 V for an open fuse, so the shift after an open neighbour is about 0.74 mV (estimate)
     - minor
     - Open and marginal neighbours in the transient trip bench
     - not built
     - open (``signoff/pending``, etfuse64_read_settling_cases)
   * - 145
     - input_headroom with Mi at 240u: Mi drops 5.16 mV at 40 uA against 2.56 mV at 480u, so the row moves to about 197.6 mV at slow_hot
     - minor
     - None needed: the margin bench gives 197.3 mV against 200 mV at slow_hot
     - row input_headroom
     - met in the CI run of commit 49b6f19 (197.3 mV at slow_hot)
   * - 146
     - The equaliser's flop had its reset tied off, so pre was unknown until the first rising edge in a logic simulation, and it goes high for the first 50 ns of done and of a program pulse that follows a strobe
     - minor
     - The flop's reset is rst_n, so pre is low in reset; a high in those first 50 ns ties the two inputs only and is harmless
     - array bench
     - met in the CI run of commit 49b6f19 (the array runs' reset checks and figures)
   * - 147
     - The flop's output falls about 0.2 ns after the rising edge at the strobe, so a later clock at the NOR than at the flop would glitch pre while the latch decides
     - minor
     - The flop and the NOR share clk_i; the drawn top must keep them on one clock net
     - array and readtrip benches (schematic)
     - met on the schematic; open for the drawn array

Plan review of the margin reads' cycles
---------------------------------------

The six-cycle margin read and the margin bench's transient were written up as a change to the plan and given, with the specification and the plan, to a reviewer who had no part in the design and read nothing else. It worked the cases by hand and with small Python sums, and ran no simulation. The review ran after the change was built and before its CI run. The findings are rows 148 to 157, with the project's answer to each.

.. list-table::
   :header-rows: 1
   :widths: 3 22 8 25 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 148
     - The bisection brackets (± 1 % settled, ± 0.5 % after a neighbour) are narrower than the 5 % row, so a two-cycle read whose trip is 10 % high would end at the bracket's edge and report a few percent
     - serious
     - A bisection whose reads all go one way now fails the run, in the margin and readtrip decks alike. The decks' old edge check compared the last midpoint with the bracket's end, which it can never reach, so it could not fire. The brackets stay narrow, since a wider one costs reads in every run
     - margin and readtrip benches
     - met in the CI run of commit 23613ef (no bisection went one way); a two-cycle copy of the margin deck needed a bracket of -5 to +25 % to give a figure (3.1 % high at typ)
   * - 149
     - The margin bench takes the controller's edges from sources, and the only transistor-level margin read with the controller in the loop, the verify, saw a 50 kohm fuse, so a controller that dropped the wait would pass every analog bench
     - moderate
     - The array bench's programmed fuse blows to 1.07 times 2 Rcal, sized at the corner, so its verify reads a link near the high threshold; the logic bench checks cmp_en on every edge of every margin read, calibrated and with trim_ovr, and of the verify
     - array bench (program_verify); logic bench and its fault etfuse64_margin_wait_short
     - met in the CI run of commit 23613ef: program_verify 1 at every corner, and the fault fails logic_bench (134 of 995 checks in a run by hand)
   * - 150
     - With trim_ovr a margin read takes trim_in's code in place of its leg's calibration, so the series drops return (low threshold 6.1 to 6.8 % under Rcal/2 with a code found at 20 uA, estimate)
     - moderate
     - None in the controller: trim_ovr is a test override that names the code. The datasheet's pin table says that a margin threshold then holds only for a code found at that mode's own current
     - datasheet, Pins
     - stated
   * - 151
     - The counter's value at the first margin step is assumed: from 7 or 8 a step would last 62 or 63 cycles, and a pd in a wait could shorten a later settle
     - moderate
     - None needed: the settle steps end with the counter at 0 on both the calibrated and the trim_ovr path, the end of a pulse and an accepted request clear it, and pd is taken only once valid is high, after the last read; a reset clears it
     - logic bench (margin reads with and without trim_ovr, verify with and without trim_ovr, edge by edge); reset test (every flop unknown at power-up)
     - met in the logic bench (995 checks) and the reset test, runs by hand
   * - 152
     - The new transient is not in the CPU budget (estimated at 94 of the plan's 75 units)
     - moderate
     - The bench reads four settled and three reads after each neighbour a mode, at a largest step of 10 ns; CI is budgeted at 704 units of its own mc run (review of the ninth cut), and ``doc/cpu_table.py`` now judges against that
     - CI's CPU tables (README)
     - met in the CI run of commit 23613ef: 682.6 units of CPU (the margin bench 28.4) and 88.5 units of wall time, against 704 and 95
   * - 153
     - A NOR with the clock can only be on while the clock is low, so the equaliser cannot be on for the half-cycle after a strobe, when the clock is high; taken with the flop's Q it would short the inputs before the strobe
     - minor
     - None needed: the NOR takes the flop's Q_N, so the equaliser is on from the step's first falling edge to the next rising edge, after a strobe, as the datasheet states; the change under review said it loosely
     - readtrip and margin benches (the kit cells drive pre)
     - met on the schematic
   * - 154
     - The settling figures of the change (2.7 pF, 51 to 63 ns) disagree with the plan's 3.3 to 3.6 pF, and its 3.6 to 4.1 mV is not 10 % of the threshold
     - minor
     - None needed for the design: Mi went from 480u to 240u in the tenth cut, which took 0.75 pF off the plan's figure, and the millivolts are about 2 % of the 186 mV at the threshold; the reviewer's own worst case, 6.1 pF, still leaves 0.36 % at six cycles
     - margin bench
     - met on the schematic at typ
   * - 155
     - margin = 11 has no stated imode or leg
     - minor
     - None needed: the controller reads 11 as 00 (imode 00, leg 8), as the datasheet's pin table states
     - logic bench (margin 11 read)
     - met
   * - 156
     - The reduced read path's origin is not stated, and it lacks the row driver and the read-ground net of the drawn array
     - minor
     - The array is schematic in this cut, and the benches' figures say so; wlr of the read row is a node at vdd, as the driver holds it through a row's reads. The drawn array will bring its extracted path
     - margin and readtrip benches
     - open for the drawn array
   * - 157
     - The change called the 20 us power-up row locked; it is the project's own row, and a margin read at power-up is bounded by no row
     - minor
     - None needed: power_up is judged on the normal read, and the datasheet gives the margin read's 45.2 us
     - array bench (power_up)
     - stated
