Design notes
============

Each entry is a failure met while building the read path, with its cause and the fix. Figures are from single schematic runs at the named corner unless stated otherwise. The entries from the first cut come first, those of the second cut (equaliser, leakage copies, drawn core) after them, and those of the third cut (T-switches, the redrawn core, the model's offset and the simulation cost) last. The etfuse64 entries come at the end.

Preamp gain far below the plan
------------------------------

With the plan's pair of 8 um2 and load of about 30 um2 a device, the DC gain was about 25 dB at slow_cold. The cause is the NMOS load: on this kit its Early voltage at a VDS near 0.35 V (the load's own VGS) is only 3 to 4 V, even at L = 8 to 16 um, so gds3 sets the gain whatever the pair does. We made the load long (50u/10u), put the pair in moderate inversion at a gm/Id near 16 (64u/2u) and gave the pair L = 2u so that gds1 is a third of gds3. The preamp bench now gives 31.8 dB at slow_cold, 31.2 dB at typ and 29.3 dB at fast_hot (signoff sim at each corner, schematic). The plan's 33 dB target at slow_cold is not reached, so the margin on the 30 dB row is 1.8 dB.

Input pair in triode at fast_hot
--------------------------------

A strongly inverted load (20u/8u) raised the gain but set VGS3 to 0.40 V at fast_hot, which left the pair 0.117 V of VSD against a VDsat of 0.20 V, and the gain fell to 7 dB. The plan's headroom equation holds, with Vov3 as the lever. We widened the load to 50u/10u and raised the input common mode by lengthening Rref and Rcal from 64 to 77 um (8.0 kohm, nref at 0.157 V fast_hot and 0.177 V slow_cold). The pair now keeps 150 mV above VDsat at fast_hot.

Fuse-switch leakage at fast_hot
-------------------------------

Mux switches of 10u/0.5u leaked 0.23 uA each at fast_hot with VGS = 0, so the eight off switches pulled ncom 12 mV below nref during calibration and the trim would have spent most of its reach on leakage. The halo implant gives minimum-length devices a much higher threshold here. A 4u/0.13u switch leaks 11 nA at fast_hot, and its Ron is 200 to 270 ohm, so the switches and the dummy switch are now minimum length. The residual ncom shift was 0.6 mV at fast_hot, the same in calibration and in the reads. The switches were later widened to 8u (next-to-last entry), which doubles the leakage to about 22 nA a switch.

Trim step spread with a separate DAC bias
-----------------------------------------

A DAC bias taken from its own diode through the NMOS bias branch gave a unit current 10 % higher at fast_hot than at slow_cold, while gm1 fell by 37 %. The step spread was 1.74:1, above the 1.7:1 at which the plan calls for a replica bias. The DAC units now sit on the mirror gate directly (0.5u/16u, about 0.19 uA), which holds Iu within 6 % over the corners. The preamp bench estimates the step (2 Iu / gm1) at 1.19 mV slow_cold, 1.38 mV typ and 1.63 mV fast_hot, a spread of 1.37:1, so the replica bias is not needed for now.

Controller outputs at the operating point
-----------------------------------------

d_cosim does not evaluate the controller at the DC operating point, and the simulator does not apply an asynchronous reset that is already low at time zero, so every controller output read 0 until the first clock edge and no mux input was selected. The cosim wrapper now holds the reset values while rst_n is low. The operating point still shows no selected input, so the benches size the fuses inside the transient (next entry).

Two transients in one ngspice run
---------------------------------

The first read bench ran a short transient to size the fuses and then the whole sequence. The second transient stopped with "timestep too small" at the third clock edge, because the controller's time does not restart with the second analysis. The decks now run one transient, stop it at the end of the settle cycles with `stop when`, size the fuses from the current through Rcal and the node voltages there, alter them and resume.

Time step at the clock edges
----------------------------

With a 1 ns clock edge and a 10 ns step limit, the transient stopped with "timestep too small" at a rising clock edge in reset. A 1.5 ns clock edge and a 5 ns step limit ran cleanly at the three corners without mismatch. In the first whole sign-off run, three of twenty trip samples at slow_cold still stopped the same way, 0.6 ns into a rising clock edge. The d_cosim model had no delay of its own, so it used the simulator's 1 ns default. With the delay set to 200 ps those decks ran through, but in the next whole run two other slow_cold samples stopped 0.6 ns into a falling clock edge, where the latch resets and q is registered. A shunt of 1e12 ohm on every node (rshunt) lets both run through, and so did slower clock edges or trapezoidal integration; we keep the shunt, which adds 0.2 pA at ncom. The sign-off run of this landing still lost five of its 246 transient runs this way, all at clock edges: trip samples 7 and 13 and mc samples 19 (6 mV) and 15 (3 mV) at slow_cold, and mc sample 6 (6 mV) at typ. The rows bits_6mv and offset_trimmed therefore stand in signoff/pending for the missing seeds. Each of a gmin of 1e-11, trapezoidal integration and 2 ns clock edges lets the failing deck of sample 7 run through, which points at a numerical knife edge in the latch's reset rather than at one element. The second cut found the cause in the controller library ("Controller outputs that moved with the deck"). The read bench takes about 9,400 time points for 5.6 us.

Fuse-to-fuse settling at the strobe
-----------------------------------

With a 96u/3u pair (288 um2) the gate capacitance of thin oxide (about 15 fF/um2) and the 8 kohm fuse path gave ncom and nref a time constant near 40 ns. Selecting an unblown fuse also shares ncom's charge with the fuse pin's 50 fF, and the pair's well on the tail carried that step into nref. At the strobe 95 ns later about 9 % of each margin step was left, so a +6 mV fuse read after a -6 mV one was seen as +4.9 mV at typ. The well of the pair now sits on vdd and the pair is 64u/2u (128 um2), which leaves 5.6 mV at the strobe in the same case (0.46 mV of the 12 mV step). The read and mc decks print the margin 5 ns before each strobe beside the one at the end of the read, so this stays visible.

Fuses sized before the bias had settled
---------------------------------------

The mc deck first sized its fuses 0.28 us after start-up. The large mirror gate had not settled, and the margins came out near +5.3 and -6.15 mV. The decks now size the fuses at the end of the eight settle cycles (1.2 us in mc, 2.4 us in read), when nothing has switched for 0.8 us.

Input-referred noise over 1 kHz to 100 MHz
-------------------------------------------

The noise row is not met. ngspice's inoise_total, the input-referred density integrated from 1 kHz to 100 MHz, is 1.29 mV at slow_cold, 1.42 mV at typ and 1.64 mV at fast_hot against 0.4 mV (noise bench, schematic). The 8 kohm fuse path and the pair's gate capacitance form a pole near 10 to 20 MHz at the input. Above it the source reaches the output less and less, while the pair and the load keep their noise, so the density referred back to the input rises with frequency and the band above 10 MHz makes up most of the total. The plan's 250 uV line assumed 24 nV/rtHz flat to 100 MHz, which this circuit does not have. The same output noise referred through the gain at 1 kHz, which is what a DC margin competes with at the latch, is 76 to 94 uV, and the bench prints it beside the row's figure as vn_dc_referred_uv. Meeting the row as written needs the input pole above about 20 MHz, that is a quarter of today's gate capacitance against the fuse resistance, or a lower source impedance. The second cut refers the noise through the gain the latch sees instead ("Noise referred through the strobe gain").

Trip search on margins below the simulator's accuracy
-----------------------------------------------------

The trim bench failed with decisions that were not monotonic: 0 at -0.4694 mV and 1 at -0.4816 mV. The fourth run of the search spaced its trials 12 uV apart, below what the simulator resolves at ncom (reltol of 1e-4 is 17 uV there). The search now never spaces its trials closer than half its 0.05 mV resolution, and trials left over read an inner point a second time. In the first whole sign-off run one slow_cold sample still read 0 at -1.0743 mV and 1 at -1.0752 mV, two decisions 0.9 uV apart on the margins printed at the strobe. An inversion within half the resolution is now taken as the trip point itself, and a larger one still fails.

First fuse read after the calibration resistor
----------------------------------------------

With the trials narrowed, the same margin read 0 on one fuse and 1 on another at code 0, where the trip is near +23 mV. Fuse 0 is read right after the calibration resistor at zero margin, and up to 4 % of that 23 mV step is still at the input at its strobe. The trip and trim benches now give fuse 0 a leading margin one spacing below the trials and leave its bit out, so each run carries seven trials and narrows the bracket eightfold. At typ the untrimmed offset moved from -0.49 mV to +0.13 mV with this change, so the old figure was the leading fuse's history.

Fuse margins missed by the switch mismatch
------------------------------------------

The decks size every fuse from the drop across S8, the calibration switch. Each fuse's own switch differs from S8 by a few ohms, and at 20 uA the miss had a sigma of 0.07 mV at typ and 0.2 mV at slow_cold with 4u/0.13u switches (kit mismatch runs of the review of these changes), so the trip search, fed with the margins it asked for, would see decisions out of order in many mismatch samples. The switches are now 8u/0.13u (about 0.06 mV sigma at slow_cold, from the mismatch runs of the review of these changes), the search brackets on the margins that the deck prints 5 ns before each strobe, and the trip bench takes each fuse's miss in the last run off its next request.

Latch offset and the inputs' history
------------------------------------

Driving the NOR latch straight from the StrongARM outputs gave an offset that depended on the previous decision and was larger than 1 mV, and with a 1 um input pair the +-1 mV decisions at 0.20 V came out inverted. Each StrongARM output now drives a skewed inverter that starts high in every decision, then a second inverter, so the NOR latch still holds while both StrongARM outputs are low. Half-size dummy devices on clkb cut the lasting kickback at the inputs to 20 to 38 mV. The latch's own offset, from ten fixed seeds at typ with a bisection over the input in a scratch deck run during design (not committed), is 12.4 mV sigma at a 0.20 V common mode and 7.3 mV at 0.47 V. The plan's Pelgrom line for the latch, from A_VT alone, gives 10.9 and 5.9 mV; the kit's absolute length error of about 2 nm, large at L = 0.13 to 0.26 um, makes up the rest. Over a preamp gain near 35 this is 0.2 to 0.35 mV at the preamp input, and calibration removes it. The latch's +-1 mV checks hold only without mismatch, so the latch bench carries no mismatch row.

Calibration one code high at fast_hot
-------------------------------------

In the whole sign-off runs, 12 of 20 fast_hot samples calibrated to code 17 although their trip point at code 16 lay within half a step (0.82 mV), and the worst trimmed offset was 1.89 mV against the 2 mV row (sample 9: -0.11 mV untrimmed, -1.89 mV trimmed). The trim steps of the SAR change the DAC current into ``diode``, and the load's diode node carries the gates of both 50u/10u devices, about 10 pF. With gm3 near 250 uS at fast_hot its time constant is about 40 ns, so some 9 % of each trial's change is still missing at the strobe. An unsettled mirror makes a code increase look smaller, so the search keeps one code too many. The reads hold the code, so they do not see it. The row is still met, but with 0.1 mV to spare. Smaller load devices (less gain), a faster load at the same area, or a longer settle before each trial strobe are the options. In the second cut Seq holds ``out`` and ``diode`` together while each trial code settles, and the worst trimmed offset at fast_hot fell to 1.19 mV ("Trimmed offset against its budget").

Power-down current at fast_hot
------------------------------

The power-down bench gives 1.44 uA at fast_hot against the stretch row's 1 uA. The leakage of the kit cells and of the large mirror devices at 125 C makes it up. It is printed and gates nothing, and it is left for the corners work.

Controller outputs that moved with the deck
-------------------------------------------

After the controller gained its ``eq`` output, the read bench at typ gave trim code 15 with cal_err high, which the logic cannot produce together, and two copies of the same deck that differed only in their ``save`` lines read 0x25 and 0xAD instead of 0xA5. In each wrong run one select line stayed low for a whole read, so ncom floated to the supply. The same deck run twice gave the same answer, so the cause was not the solver. ngspice's Verilator shim creates the model's ``VerilatedContext`` in a ``std::unique_ptr`` local to ``Cosim_setup``, so the context is freed as soon as setup returns and every later ``eval()`` of the model reads freed memory. What the model did then depended on the heap layout, which a saved vector changes. ``rtl/build_cosim.sh`` now builds the library from a copy of ngspice's scripts, outside the project, in which the context is allocated for the life of the run, and it fails when that line is not found or the copy is not the one compiled. With the fixed library the three decks agree (0xA5, code 16, no cal_err) and every result is repeatable. The first cut's library had the same fault, so its figures and its lost runs (next entry) are suspect.

Runs lost at clock edges, second cut
------------------------------------

With the library above, the mc bench ran all of its 120 schematic runs (20 seeds, three corners, 6 and 3 mV) and 60 extracted ones at 6 mV with no stop, where the first cut lost one to three runs a landing at the same settings (gear, reltol of 1e-4, rshunt of 1e12). A model reading freed memory can raise spurious output events at a clock edge, which force the solver to step onto edges it cannot resolve, and that fits "timestep too small" 0.6 ns into an edge. One more stop came from the circuit itself: the fuses bench at slow_cold on the extracted core stopped 0.5 ns into the falling edge after an open fuse's strobe, where the 1u Seq closed onto a 0.7 V difference it could not carry (see "Seq too weak for an open fuse"). With the 4u Seq that deck runs through, and so did gear with hysteresis on the bridges, slower bridge edges, a 1 ns cosim delay, trapezoidal integration or a gmin of 1e-11 with the 1u Seq (each still misreading the two -6 mV fuses), which is why single settings looked like cures in the first cut.

Marginal fuses after intact and open ones
-----------------------------------------

With intact (100 ohm, margin near -160 mV) and open (10 Mohm, ncom at the supply) fuses beside marginal ones, the first cut misread a marginal fuse read right after an extreme one of the other sign. The load's gate node (about 10 pF) had not recovered from the previous read when the next strobe came, although the margin at the input had the right sign. The equalising switch Seq now shorts ``out`` to ``diode`` except from the falling edge before each strobe to the one after it, driven by the controller's ``eq`` output through a kit buffer. The fuses bench (0x96 as intact, +6 mV, open, -6 mV, open, -6 mV, intact, +6 mV) reads every bit at typ, slow_cold and fast_hot on the extracted core with Seq at its final 4u (next entry). The margins 5 ns before the strobe are +5.53, +5.84 and +5.73 mV for the +6 mV fuse after an intact one (typ, slow_cold, fast_hot, one ``signoff sim`` each), so the input itself still loses up to 8 % of a 166 mV step in 95 ns, while the preamp starts each decision from balance.

Seq too weak for an open fuse
-----------------------------

Seq was first a minimum-width 1u/0.13u NMOS (about 1.1 kohm in its linear region at slow_cold). On the extracted core the fuses bench at slow_cold misread both -6 mV fuses that follow an open one (0xBE for 0x96), and with gear integration the same deck stopped with "timestep too small" at the falling edge after the open fuse's strobe. With ncom at the supply the pair sends the whole tail current (about 40 uA) into ``out``. Seq, with its source at ``diode`` (0.36 V) and 1.08 V on its gate, carries only 14 to 30 uA (a reviewer's simulation of a 1u device at 0.4 V, and our hand estimate), so ``out`` stayed 0.4 V above ``diode`` with Seq closed. The DAC nodes behind their steering switches (n4 carries 165 fF of wire on the drawn core) followed ``out`` up to 1.07 V and then discharged into ``out`` over more than 100 ns, which still held ``out`` 50 mV above ``diode`` at the next strobe against a -6 mV input. Seq is now 4u/0.13u in four 1u fingers (about 0.4 kohm at slow_cold). With it the deck runs through, reads 0x96 at every corner, and the margins at the two strobes are -5.98 and -6.01 mV at slow_cold. Its channel charge, about four times larger, lands on ``out`` and ``diode`` in calibration and reads alike.

Leakage into ncom only
----------------------

Eight off mux switches leak out of ncom in calibration and reads alike, and nothing matched them on nref, so calibration trimmed the comparator to a point 1.5 mV off at fast_hot. Eight always-off copies of a mux switch (L0 to L7) now hang on nref. At fast_hot one off switch leaks 23.2 nA through its fuse, and each input loses 182 nA beside its resistor. Over the 20 mc seeds at fast_hot in the CI run of this landing the difference between the inputs is -15.5 to +13.3 nA (7.7 nA sigma), which is 0.06 mV sigma at the input through 8 kohm. At typ and slow_cold the leakage is below 1 nA.

Noise referred through the strobe gain
--------------------------------------

ngspice's ``inoise_total`` integrates the input-referred density, which rises above the input pole near 15 MHz and counts noise that never reaches the decision, so the noise row read 1.29 to 1.64 mV. The figure ``vn_uv`` is now the output noise of out against diode from 1 kHz to 100 MHz divided by the smaller of the gain at 1 kHz and the gain at the strobe. The noise deck measures the strobe gain in two short transients at +-1 mV, in which Seq closes at 1 ns and opens at 500 ns, and reads out minus diode 50 ns later. On the schematic the strobe gain is 0.76, 0.76 and 0.70 of the 1 kHz gain and ``vn_uv`` is 114, 101 and 136 uV (typ, slow_cold, fast_hot). ``inoise_total`` is printed beside it as ``vn_inoise_uv``.

Slower output node on the drawn core
------------------------------------

On the extracted core the preamp's bandwidth at slow_cold fell from 6.7 MHz to 2.6 MHz, and the strobe gain at fast_hot from 0.70 to 0.50 of the 1 kHz gain (noise 141 uV). The DAC's units sit in one row of 596 um, each bit split about the fixed unit, so the bit nets run the whole row: n4 carries 165 fF and n3 83 fF of wire. Through its steering switch each of them loads ``out`` (or ``diode``) at the frequencies that matter. The reads still hold, because calibration and reads see the same strobe gain. A DAC folded into a few rows would cut those wires several times over, and we keep it in mind for the next layout.

Latch bench
-----------

The latch bench drove the latch inputs from two sources through 200 kohm. Inside the drawn core the latch inputs are the preamp's ``out`` and ``diode``, and ``diode`` is the gate of a diode-connected 50u/10u load, which sinks microamps at the bench's 0.47 V, so the bench cannot drive the latch alone without changing what it measures. We removed it. The latch is exercised by every read of the read, fuses and mc benches, and the read bench prints q in mid-evaluation and at the registering edge for a 1 and a 0.

Preamp gain at fast_hot
-----------------------

The preamp row is judged at slow_cold, where it holds (31.8 dB, extracted). At fast_hot the gain is 28.9 dB on both the schematic and the extracted core (core_gain deck), because the load's Early voltage falls when hot. The trim step and the noise figure use the gain at each corner, so nothing relies on 30 dB there.

Looser tolerances and the margins at the strobe
-----------------------------------------------

The plan counted on reltol of 1e-3 with trapezoidal integration to halve the time of a calibrate-and-read run. On the schematic core without wire loads both 1e-3 settings stopped with "timestep too small" at clock edges, and 5e-4 looked safe. On the extracted core, one mc sample at fast_hot moved its +6 mV margins at the strobe by 16, 23 and 25 uV at reltol of 2e-4, 3e-4 and 5e-4 against 1e-4, while 5e-5 and 1e-4 agree within 0.3 uV, and the negative margins moved by only 2.6 uV. That is past the 20 uV we allow for a speed setting, so every deck keeps gear at reltol of 1e-4 with rshunt of 1e12. A run then takes about 7,500 to 12,800 time points.

Trimmed offset against its budget
---------------------------------

The trip bench prints the input that calibration nulls, V(ncom) - V(nref) with Rcal selected at the end of the settle cycles (``cal_margin_mv``), and the rest of the trimmed offset (``residue_mv``). Over 20 seeds at each corner on the extracted core (the CI run of this landing), the worst trimmed offset is 0.94 mV at typ, 1.34 mV at slow_cold (sample 5) and 1.19 mV at fast_hot, inside the plan's 1.4 mV. The calibration input has a sigma of 0.33 to 0.39 mV. Runs of the reference and mux alone at typ over 20 seeds split it into 0.24 mV from the transistors (mirror branches, cascodes and the two switches) and 0.27 mV from Rcal against Rref (rppd at 2.5 x 77 um, a 0.15 % sigma of their ratio). The residue, which should stay within half a step (0.6 to 0.82 mV), reached 0.98 mV at typ, 0.93 mV at slow_cold and 0.95 mV at fast_hot for codes 15 and 17, so calibration and the reads also disagree by up to about 0.3 mV. We have not split that share further; the mid-code step and the different input history in calibration and reads are the candidates. Sample 5 at slow_cold combines a calibration input of +0.85 mV with a residue of +0.49 mV. Halving the mismatch share would need four times the area in both the mirror branches and the two resistors, which we have not done while the budget holds.

Fuse node history after an open fuse
------------------------------------

A review of the second cut pointed out that the fuse node had only 50 ns between the select and the opening of Seq. After an open fuse ncom falls from the supply, and the shared mirror gate, which an open fuse lifts by some 30 mV, pulls nref along while it recovers, so the preamp integrates a margin that is still settling. On the extracted core at slow_cold without mismatch we lowered the margins of the two fuses that follow an open one in the fuses deck: they read 1 (wrong) at -1 mV with the estimated 20 fF of wire on ncom, and at -3 mV with 350 fF. The controller's sequencer now runs on the falling edge, so sel and code change on the edge that uses q, 150 ns before the next strobe and 100 ns before Seq opens, with the strobe times and cycle counts unchanged. The same decks then read 0 at -3, -2 and -1 mV with both 20 fF and 350 fF. The logic bench checks that sel and code change exactly 150 ns before every strobe.

Trip search stalled by another fuse's miss
------------------------------------------

The trip deck corrects each request by the miss of the last read, which belongs to another switch. The same review showed, with a model of the search rules, that on some fixed mismatch draws this keeps the bracket above 0.3 mV in every run, and since a rerun repeats the draw, such a seed fails at every landing. In our own model of the rules (per-fuse misses uniform in +-0.2 mV, printed margins pulled 8 % towards the trip, 20,000 draws) 77 searches failed after 4 runs. A run after the first now corrects each fuse by its own miss in the run before, passed to the deck as parameters, and in the same model no search failed or needed more than 2 runs. ``tests/test_search.py`` keeps one draw that stalls under the old rule and closes in two runs under the new one.

A trip run that passed its stop
-------------------------------

In the first CI run of the second cut, the code-16 run of trip sample 19 at typ read its last decision 199 ns after the strobe, and the search failed on that lag. The stop 30 ns after the seventh read's strobe had not paused the run. ngspice stops on ``time = T`` only when a time point lands on T to within a few ulps. Its breakpoint at T is set only for stops that exist when the transient starts, and here the latch's own decision, close to the trip point, put an event next to T. The trip deck now sets all nine stops before the transient, each as a window of 4 ns that also needs an arm source high (``stop when time ge T when time lt T+4n when v(arm_k) gt 0.5``). The first pause in a window sets its arm source low, so each window pauses exactly once. The stops moved to 40 ns after the strobe, where a slow decision has had more time to settle, and the runner accepts lags of 38 to 49 ns. The same sample then ran through with both runs at 38.9 ns lag.

Timestep too small at a clock edge, third time
----------------------------------------------

The same CI run lost one of its 120 mc runs (slow_cold, 6 mV, sample 16), 0.64 ns into a falling clock edge, with "timestep too small" and a time step of 6.25e-21 s. The deck is repeatable. At that instant only the bench's clock node and the first stage of the clock buffer are moving: the controller's input still reads high, no bridge has switched, and the latch holds its decision. Any change lets it through, and so does a pause at 1.5995 us with no change at all, so the stop hangs on the integration history right at the edge and not on one element or setting. The clock and reset pins were driven through 100 ohm into nothing but a kit buffer's gate, about 3 fF, a 0.3 ps node. A real pad has some 0.5 pF, so the bench now puts 0.5 pF on clk, rst_n, pd, trim_ovr and trim_in<4:0>, which gives the clock a 50 ps time constant against its 1.5 ns edge. The stopped deck runs through with it and its margins agree within 5 uV with a trapezoidal run of the same deck. Because this stop came once in 250 runs, a clean CI run is the only test we have of the change.


Drawing the core
----------------

The first drawings of ``layout/core.tcl`` failed DRC and LVS in six ways, each fixed in the script. The generator's own gate vias broke M2.b, V1.b and M1.b on the devices with joined gates and on the 0.3 um devices that also carry drain vias, so the script draws its own gate vias (``viagate 0``). Lone contact pads were under the minimum metal area (M1.d, M2.d) until every terminal got a larger pad, and the Metal3 pads of the spine vias missed their tracks (M3.d) until the tracks were extended. LVS refused the schematic's estimated wire capacitors as ideal elements, so they left ``spice/core.spice`` once the core was drawn. The first LVS mismatch was one source strip of the input pair left off the tail bus. The latch's gate tracks loaded outp with 12.7 fF against 10.7 fF on outn, and were reordered to 12.8 fF each. When Seq grew to four fingers, their gates were at first four separate labels and LVS found the port eq open; a Metal2 strap now joins them.

A control-language trap in the trip deck
----------------------------------------

``echo "margin$&k_mv"`` in the trip deck's loop read a vector called ``k_mv`` instead of ``k``, so the figure names came out wrong; ``margin{$&k}_mv`` gives the intended name. Likewise, a ``let`` vector made before a ``tran`` is not visible once the transient's plot is current, which first broke the noise deck's strobe-gain arithmetic, so values that cross from one analysis to the next are kept as variables (``set``).

The yield model's block runs
----------------------------

The first blocks deck took gm from a loop over two sides that compared a loop variable with ``if $side eq 'minus'``. The comparison never held, so both op points were taken 1 mV above the null and the slope came out as 0/0. The two op points are now written out. The same deck first stored the supply as ``set supply = "$&supply"`` and used it in a ``let`` expression, where the quotes stay part of the value and ngspice refused the expression; the value is now set without quotes. Each op point of the front end takes about 0.45 s on the extracted core, because ngspice starts every one with dynamic gmin stepping from scratch (82 times in the blocks run), so the null is found from two op points and a linear solve instead of a 600-point DC sweep, and a third op point checks that less than 1 nA is left in Vx. A draw of the mismatch deck takes about 4 s.

The model's first run from the command line read ``run.log`` under the bench folder of ``signoff sim``, but a command bench writes ``command.log``, so it reported a failed block run although the run was good. It now reads ``command.log``, and a missing log still fails.

The model's untrimmed offset is the preamp's
--------------------------------------------

The model takes the offset sigma from the DC null of the core at code 16 over 20 mismatch draws, 0.37 to 0.38 mV at the three corners. That is the preamp's offset. The latch's offset divided by the strobe gain, its kickback and the charge of Seq are not in it, because they exist only in a transient. With the code held at 16, the model therefore reads better than with calibration, which only holds for this DC offset. The trip bench's untrimmed offsets are larger (see the datasheet's comparison). This does not bias the trimmed figures much, because calibration removes every static share, but it does make the model's trimmed offsets less spread over a step than they are on the transistors. We kept the parameter as the specification names it and label the model's untrimmed column as the preamp's offset alone.

The controller's reset test
---------------------------

The first reset test counted only unknown outputs, and a register left out of the reset did not always show. With the reset of ``count`` removed, the X count compared false, the sequencer stayed in settle and every output stayed known, so the test now also fails when a sequence never reaches valid and pd_a. With ``phase``, ``override`` or ``pd_sampled`` left out, the RTL still gave no unknown output, because an unknown case selector matches no item and the registers keep their values. The test now reads every flop by name after reset and fails on any unknown one, drives rst_n from an unknown level to 0 (an initial 0 gives no falling edge, so the asynchronous assert was never exercised), asserts reset again in the middle of the reads and in power-down and compares every output and flop with its reset value, and runs the same sequences on a netlist synthesised by Yosys with the kit's cell models, where an unknown phase does reach the outputs (1060 unknown output samples). The first figure lines printed the times of the first unknowns 1000 times too large, because ``%t`` formats in the simulation precision, so the bench prints ``$time`` with ``%0d``.

The controller's flow
---------------------

The first parse of OpenSTA's ``report_worst_slack`` read the wrong field, since the line is "worst slack max X", so the script now takes the fourth field and checks that it is a number. The first CPU figure of the flow read zero, because ``times`` inside a command substitution counts only that subshell; the main shell now writes it to a file. The routed controller has 281 cells against the plan's 160: 43 flip-flops, 121 gates, 54 repair and port buffers, and 55 clock buffers and inverters, because the flow gives the falling-edge registers clock inverters of their own. The controller keeps its clock running after valid, so it draws about 27 uA of its 36 uA in the clock tree even when nothing changes. Gating the sequencer's clock once valid is high would save most of it; the RTL has not been changed for it yet.

Power-down current at fast_hot
------------------------------

The stretch row asks for less than 1 uA in power-down at fast_hot. The first cut drew 1.48 uA there (powerdown bench). We gave every device of a copy of the bench its own 0 V source and found 0.68 uA in the clock path (the input buffer and the clock gate, mostly current through both halves of their first stages while the running clock's 1.5 ns pad edges pass), 0.43 uA in the other 25 kit cells, 0.21 uA in the core, 0.14 uA in the bias (76 nA through the long tail-bias NMOS XMnt from the clamped vtail, 38 nA from the clamped pbias out of the ibias pin) and 3 nA in the reference and mux. Three attempts followed, each on top of the one before:

1. The clock input buffer became ``sg13g2_a21o_1``, so the clock is held high while pd and pd_a are both high: 0.887 uA. The read bench at the three corners kept every datum, valid at 5.001 us and the margins within 5 uV.
2. Source switches of 1u/0.13u under XMnt and its twin XMnb, and the ibias switch split into two in series: 0.784 uA, and the supply current at typ fell from 109.62 to 109.35 uA.
3. The 21 select and code cells on a rail behind a PMOS header that opens in power-down: 0.450 uA. It delays select edges by up to 60 ps at slow_cold and lets that rail dip 0.17 V when two selects switch, and it was not run through the mismatch and trip benches, so it was not adopted.

Attempts 1 and 2 are in the design. A review of them then showed that the figure left out the controller, because d_cosim draws no current. We first put a copy of the controller, synthesised by Yosys onto the kit's cells (``rtl/build_gates.sh``), into the power-down deck itself, held in reset with its clock high. Its 195 static cells made the transient so slow that the run had not ended after 21 minutes of CPU, against about 2 minutes without it, so we stopped it. The power-down bench is now a command (``etfuse/powerdown.py``) that runs the unchanged deck and, on the same header and netlist, an op point of that copy (``benches/leakage.sp``), and prints their sum as idd_pd_ua with both parts beside it. An op point of the copy alone gives about 5.5 uA at fast_hot (43 of its cells are flip-flops), so the whole part is far from the stretch row, and the row is printed unmet. Retention flops with a lower leakage, or a controller of fewer flops, would be the next levers; neither was tried. The routed controller has 281 cells against the 195 of this netlist, so its leakage is somewhat higher still.

The model bench in CI
---------------------

The model bench was meant to give CI's own block runs at every corner, but ``signoff run`` runs only the benches that a row reads, and no row reads the model bench (its note says "not run, as no row uses them: model"). Its block deck still runs in CI inside the trim bench, which judges the model's step, and the model's other figures in the datasheet come from ``signoff sim`` of the same commit at the three corners. A project row on the model's margin would bring the whole bench into CI, at 2 to 3 minutes of CPU a corner on the machine of the CI run.

The second stretch row, reads at +-3 mV, was met at every corner and seed in the CI run (mc bench, 20 seeds a corner), so no attempt was made on it.

The planted DAC fault stopped the trim bench
--------------------------------------------

In the CI run of this landing the planted MSB with half its unit fingers was not counted as caught. With it, code 16 steers 8 units where code 15 steers 15, so the DAC is not monotonic, and the model's block run refused such a DAC ("the DAC's current does not rise with every code"). The trim bench then exited before it printed trim_reach, and a run that gives no value is no catch. A DAC that is not monotonic is a circuit to be modelled, not a broken result, so the model now takes the currents code by code as they are and refuses only a DAC whose current falls from code 0 to code 31, which no SAR can trim. ``tests/test_model.py`` models the short MSB (a mean step of 23/31 of the unit's, a lower half of 8/16).

The model's gm and unit current at half their size
--------------------------------------------------

The model's first cut printed the current into Vx per volt of margin as gm1 and half the current change a code as Iu (143 uS and 99 nA at typ). With out held at diode the mirror splits every imbalance evenly, so Vx carries gm1 / 2 per volt and one whole unit a code; the step, their ratio, was right, but the two parameters were half of what the circuit has. The model now prints gm1 as twice the measured conductance and Iu as the change a code (287 uS and 198 nA at typ, against about 0.19 uA a unit from the DAC's own sizing). The same review showed that the mirror and resistor terms, taken from second copies of those blocks, draw apart from the main path, so the model now takes the main path's whole calibration input and prints the split only beside it.


Leakage copies that tracked only intact fuses
---------------------------------------------

With single mux switches, an off switch leaks from ncom into its fuse pin by an amount that depends on the pin: about 23 nA at fast_hot into an intact fuse and much less into an open one, while the copies L0 to L7 on nref always took the intact-fuse share. With the seven other fuses at 10 Mohm the calibration input moved by +0.94 mV and calibration ended one code lower (15), so the trimmed trip point moved from -0.35 to +1.20 mV, a shift of +1.55 mV (patterns bench on the second cut at fast_hot, schematic front end, extracted core, no mismatch). Each mux input is now a T-switch: two series NMOS and a shunt from their midpoint to vss while the input is deselected, so every off first half sees ncom against a grounded midpoint whatever the fuse. Sd is a copy of a selected T-switch and L0 to L7 are copies of a first half. The same bench gives a shift of -0.0004 mV.

T-switch halves and the leakage match
-------------------------------------

The first T-switches had two equal 16u/0.13u halves, the drop of one 8u switch. Eight off first halves against eight copies then leak with a difference of 12.2 nA sigma at fast_hot (op points, 100 seeds), against the 10 nA that keeps it under 0.08 mV, because the leakage mismatch grows with the root of a first half's width (the old 8u switches gave 8.0 nA). Longer channels are worse (16u/0.5u leaks 390 nA with 48 nA sigma). The first half is now 9u and the second 72u, which keeps the series resistance of the pair (1/9 + 1/72 = 2/16) and gives 9.0 nA sigma over the same 100 seeds.

Load that could not be common-centroid
--------------------------------------

The NMOS load was drawn as five fingers a half in the order A B B A A A A B B B, so its halves' centroids sat 18.7 um apart with no end dummies. Neighbouring fingers share a drain strip, so each half comes in units of two fingers, and five fingers a half leaves five units in ten places, which no order puts on a common centroid. Each half is now four fingers of 12.5u/10u in the order A B B A with a dummy finger on vss at each end, the same 50u/10u.

The one-row DAC and the preamp's bandwidth
------------------------------------------

The DAC's 596 um row put 165 fF on n4, most of it from the n4 track running 0.5 um beside the vdd and n3 tracks along the whole row. That halved the preamp's bandwidth at slow_cold (2.55 MHz) and cut the strobe gain to 0.48 of the 1 kHz gain. The 3 x 11 array in a ring of dummies, with bit lines on Metal4 by column, brings n4 to 16.5 fF, the bandwidth to 5.13 MHz and the strobe gain to 0.69 (``signoff extract``, preamp and noise benches at slow_cold). The remaining gap to the schematic's 6.7 MHz is out's own 36.8 fF of wiring, 15.7 fF of it to diode, which was not worked on.

The centroid check's first extractions
--------------------------------------

Flattening the layout with the device cells' labels named the nets D, S and G after the generator's port labels, so the check flattens with ``-nolabels -dotoplabels`` and sees the top cell's nets. Offsets of zero printed as -0.000 or +0.000 depending on the order of the devices, from the rounding of the sums, so offsets are rounded to 1e-6 um and a test checks that the report does not change when the devices are reversed. In the planted DAC fault the four empty MSB places cannot hold dummy units, because a dummy's strap would short pbias to vdd where the pbias line runs down every active column, so they are left empty.

The latch's mirror check and the planted DAC fault
--------------------------------------------------

Magic gives each device's place as the lower-left corner of its channel. That is enough for the arrays, whose devices share one size, but the corners of two mirrored devices are one channel length away from being mirror images. The latch's input pair (corners at -4.1 and +3.9 um about a tail at 0) would have read 0.2 um off, twice the tolerance, so the check takes each channel's centre, which moves an array's devices and its centre alike. In the DAC, exchanging two of rows 2 to 5 of one half moves no centroid, because each of those rows holds one bit 3 unit and two bit 4 units and every unit keeps its column. An exchange of rows 2 and 3 of the upper half was drawn and passes the check. A linear gradient cancels in it as before, so the planted fault exchanges rows 1 and 2 instead, which moves bits 2, 3 and 4.

The trim bench's transient searches
-----------------------------------

The trim bench bisected the trip point in transient runs at codes 16, 0 and 31, about 7 minutes of CPU a corner (22 minutes in CI, and 27 minutes of CI's wall time again under the planted DAC fault), although the reach and the step are differences of trip points that the strobe gain scales alike. It now finds DC trip points of the bias, front end and core with the code held and out held at diode through a 0 V source. The first DC deck swept 1203 points at about 17 ms each (20 s a corner); a 2 mV sweep followed by a 20 uV sweep across the zero crossing takes 306 points and about 8 s. A ``meas ... cross=2`` that was meant to show a single crossing fails by design and prints "Error:", which the runner counts as an ngspice error, so that check was dropped (the fine sweep shows the crossing), and a ``let`` counter made in the DC plot was out of sight once ``op`` made a new plot, so the deck uses ``repeat``.

The model's confidence bound and its tests
------------------------------------------

The Wilson-Hilferty form of the chi-square quantile behind the upper bound of a sigma failed with a math domain error at one degree of freedom and read 8.75 instead of 6.28 at three draws, so the bound now uses the exact quantile (series and bisection), which agrees with the tables to 1e-4. The model's tests let 87 of 413 single-line slips pass at first: most touched printed figures that no test read, and some tests used data whose mean equalled its median or a gain of exactly 10, which hid a slip. Known-answer tests now cover every printed figure, and a second pass caught 373 of 394 slips, every slip named in the review among them; the 21 that pass are equivalent to the original or change only exact ties.

The inputs' leakage difference in the CI run
--------------------------------------------

With the 9u first halves the read deck's leakage difference between the inputs with Rcal selected (each input's mirror current less its resistor's) has a sigma of 12.3 nA at fast_hot over the CI run's 20 mc seeds, against the 10 nA budget and the 9.0 nA of the op points of the first halves alone. The read deck's figure holds everything that leaves each input node beside its resistor (the first halves, the selected T-switch's shunt and junctions, the pair's gates), and 20 seeds put the true sigma between 0.76 and 1.46 times the estimate (95 %), so the gap has not been split into its causes. Calibration removes this share, because seven of the eight first halves that are off in calibration stay off in every read, and the trimmed trip points at fast_hot (1.33 mV worst over the same seeds) and the open-fuse shift (-0.0001 mV) show no trace of it. The row stands in ``signoff/pending`` with this figure, after one attempt.

Data and valid on the same edge
-------------------------------

The controller set data<7>, cal_err and valid on the same falling edge, so a consumer that latches the data on valid's rising edge raced bit 7. Valid now rises on the next falling edge, one cycle after the last decision, and power-up to valid is 5.10 us in the read bench. The logic bench times every change of data or cal_err against the rising edge of valid and fails under 100 ns; the old controller fails that check in 17 of its runs.

Checks that reported and passed
-------------------------------

``make logic`` printed "failures = 208" with the planted SAR fault and exited 0, because the logic bench leaves the verdict to sign-off. The target now reads the failure count of the logic bench and the unknown-output count of the reset test and fails on any nonzero one. The reset test's reset "in the power-down state" came after pd had been released, so pd and pd_a were both low. The first sequence now ends with pd held high until pd_a is seen high, and reset is asserted there. pytest failed in a fresh clone because the power-down test reads the controller's gate netlist, so ``make test`` now builds first. ``make -s build`` failed because ``rtl/build_cosim.sh`` looked for the shim's compile line, which ``-s`` silences in Verilator's sub-make, and it now checks the object's dependency file instead.

The smoke deck after valid moved
--------------------------------

``make logic`` stopped in a fresh clone with "check failed: valid late", because the cosim smoke deck still expected valid at 5.00 us after valid had moved a cycle later (5.10 us), and CI never ran the deck. The deck now derives every time it measures from the sequence's cycle counts (2 + 8 + 10 + 16 edges after release, valid on the next), starts each measure from a sentinel so that a failed meas cannot pass on its old value, and ``make check`` runs it. The logic bench and the reset test had released rst_n on falling edges only, and the reset test passed with the synchroniser clocked on the falling edge. Both now also release 1 ns before, at and 1 ns after a rising edge, and that synchroniser fails them.

Simulation cost
---------------

The last CI run took 227 times the CPU of one mc sample. Every deck holds XSPICE bridges and the controller, and ngspice then cuts the truncation-error tolerance trtol to 1 for the whole circuit. With ``set xtrtol`` we give it back. On the mc deck over three corners, three seeds and both margins (18 runs against gear at trtol 1, the second cut's netlist) neither 7 nor 50 changed a decision, and the margins at the strobe moved by at most 1.95 and 4.03 uV. Nominal runs at typ and fast_hot took 0.64 of the time at 50 that they took at 7. On the third cut's netlist, though, 50 stopped two of about 21 runs with "timestep too small" at a strobe (read and powerdown decks at typ, 0.8 to 1.0 ns into the clock's rising edge, where the latch fires), and 25 stopped one of 10 mc runs the same way (typ, 6 mV, seed 4). The stopped read deck ran through at 1, 7 and 25, and the stopped mc deck at 7 and with trapezoidal integration at 25, but not with a minimum breakpoint spacing of 10 ps, so the stop hangs on the step history at the latch's decision, as before. Looser reltol was not adopted either: 1e-3 was within 11 uV on 17 runs and stopped the eighteenth at a strobe (slow_cold, 3 mV, seed 3, 3.35 us).

We kept trtol at 7 and moved every transient deck from gear to trapezoidal integration at the same reltol of 1e-4. Over the same 18 mc runs against the second cut's settings no decision changed, no run stopped, and the margins at the strobe moved by at most 14.9 uV (fast_hot, 6 mV, seed 3). On the third cut's netlist a nominal mc run took 0.80 of the time with trapezoidal integration at typ and 0.77 at fast_hot (two runs each, side by side). The command benches write their own start-up files, so they missed the trtol setting until the runner took the configuration's ``[spice] init`` lines as well.

Magic writes one device a finger, and the redrawn core has 150 of them, 34 of them dummies with every terminal on one net. The benches now simulate a netlist made from that extraction by ``etfuse.fingers``: it drops those dummies, which carry no current and no charge, and merges parallel fingers of equal nets, W and L into one instance with m. The kit scales delvto and factuo by 1/sqrt(m w l), so a merged device keeps its fingers' statistics, but it draws w and l once an instance (4 nm and 2 nm sigma), so merged fingers would share that draw. The merge is therefore limited to devices whose draw is at most 0.1 % of W and of L: the pair, the tail and the load are merged, the 0.5u DAC units (0.8 % of W) and the 1u Seq fingers are not. 88 instances remain. At typ without mismatch the merged netlist of the second cut's layout moved the margins at the strobe by at most 1 uV, and on the redrawn core the preamp gain and bandwidth agree with Magic's netlist to the printed digits (31.82 dB, 5.13 MHz at slow_cold). A seed of the merged netlist draws its mismatch apart from the same seed of the per-finger one, so a seed-by-seed comparison does not apply to this change; the review of the third-cut changes compared the statistics instead (an 8u/2u PMOS at 20 uA, 200 samples at slow_cold: a current sigma of 0.328 % as one instance with m = 8 against 0.356 % as eight fingers).

The model's residue spread
--------------------------

Drawing each part's residue with the trip run's whole sigma would count the rounding to a code twice, because the trip run's residue already holds it and the model's SAR rounds again. Our first fix took off step / sqrt(12), the rounding of inputs spread evenly over many codes, and that took off too much. At typ the calibration input (0.32 mV sigma) spreads over less than one step (1.38 mV), so most parts keep code 16 and round by their own input, and the model's residue came out at 0.43 mV sigma against the trip run's 0.49 mV (the two trip samples at typ in ``tests/cases``). The model now calibrates the same parts once without noise or spread, takes the variance of that residue off the trip run's and draws the rest, so its residue sigma follows the trip run's (0.51 mV with the decision noise). Parts that run out of codes are left out on both sides, as the trip samples with cal_err 1 are.

The latch's offset at the strobe
--------------------------------

On the third cut, seed 9 at fast_hot had an untrimmed trip point of -7.09 mV and calibrated to code 12, while every other seed stayed within 2.2 mV. The latch's cross-coupled NMOS (0.6u/0.18u) of that seed were 48 mV apart, and the latch's own offset reaches the input divided by the preamp's gain at the strobe, not by its DC gain. That gain is 18 V/V at fast_hot in the latch bench (25 at typ, 27 at slow_cold). With the old 6u/0.13u tail switch the input pair evaluated with about 0.8 V of overdrive at fast_hot, so a cross pair's mismatch reached the latch inputs about twice over. The latch bench (inputs forced, 20 seeds, extracted core) gave that sizing 25 mV sigma at the latch at fast_hot, with two seeds beyond its +-60 mV bracket, which is 1.4 mV at the input against the plan's 0.5 mV.

We made three attempts, each over 20 seeds at fast_hot, where the share is largest.

- Larger devices alone (input pair 6u/0.4u, cross PMOS 2u/0.4u, cross NMOS 2u/0.5u, tail 3u/0.5u) gave 7.75 mV at the latch and 0.38 mV sigma at the input (schematic core).
- A tail narrowed to 1u/1u, so that it limits the current and the pair evaluates near threshold, gave 3.85 mV and 0.19 mV (schematic). On the drawn core a 0.5u/0.5u tail gave 0.14 mV, but the decisions took 5.8 to 6.1 ns at slow_cold, beyond the plan's 5 ns.
- A 1u/0.5u tail gives 0.077, 0.067 and 0.157 mV sigma at the input (typ, slow_cold, fast_hot) and decides 2 mV past the trip with q rising in at most 3.1, 4.6 and 2.8 ns (latch bench, extracted core, 20 seeds). With q falling, which the SR latch reaches a stage later, it took 4.92 ns at slow_cold without mismatch.
- The built 1.5u/0.5u tail decides in at most 4.54 ns at slow_cold, q rising or falling, and gives 0.086 mV sigma at slow_cold and 0.237 mV at fast_hot (latch bench, extracted core, 20 seeds); the README gives the CI run's figures at every corner.

With the 1u/0.5u tail the worst untrimmed offset over the trip bench's 20 seeds was 0.77, 0.86 and 0.75 mV (typ, slow_cold, fast_hot), against 1.76, 1.02 and 7.09 mV on the third cut (``signoff sim`` of the trip bench on the extracted core). The README gives the CI run's figures for the built 1.5u/0.5u tail. The redrawn core numbers its devices differently, so seed 9 of the drawn core is now another draw. On the schematic core, whose device order did not change, seed 9 at fast_hot is one draw before and after: the third cut's latch gives an untrimmed trip point of -2.21 mV, code 14 and a trimmed offset of 1.06 mV (residue 0.88 mV, beyond half a step), and the built latch -0.26 mV, code 16 and -0.26 mV (``signoff sim`` of the trip bench with ``--schematic``, samples 1 to 9, on each commit).

The latch bench, again
----------------------

An earlier latch bench drove the latch inputs through 200 kohm and was dropped, because ``diode`` is the gate of the diode-connected load, which sinks microamps there. The new bench forces ``out`` and ``diode`` through 10 ohm, which swamps the load's current, and takes the strobe gain in the same run before the forcing resistors are switched in. It bisects the trip over ten decisions 100 ns apart and then times a decision 2 mV past the trip after one 20 mV the other way. Trapezoidal integration stopped one typ seed at a strobe with "timestep too small", so the deck uses gear, and reltol 1e-3 moved the trip by one bisection step and the decision time by 10 %, so it keeps 1e-4.

Kickback after the tail was narrowed
------------------------------------

With the narrower tail the tail node swings less at the strobe and lifts the pair's gates less through their capacitance, while the dummy devices on clkb still pull the inputs down as clkb falls. The high-impedance ``out`` follows more than ``diode``, so the untrimmed trip points at fast_hot moved to +1.3 to +2.6 mV over 20 seeds, most parts calibrated to code 17, and every trip sample took two runs. Nominal trip runs at fast_hot on the schematic core gave +3.0, +0.5 and -0.9 mV with dummies of 3u, 1.5u and 0.7u. The built 1.2u/0.4u dummies give -0.24 mV at typ, -0.18 mV at slow_cold and -0.17 mV at fast_hot without mismatch on the extracted core with the 1u tail, and -0.23, -0.30 and -0.33 mV with the built 1.5u tail. In the CI run 16 of 20 seeds keep code 16 at each corner.

The latch kept its last decision
--------------------------------

Bisections with forced inputs, one with a decision of 0 before every trial decision and one with a 1, put the drawn latch's trip after a 0 about 4.4 mV above its trip after a 1 (3.8 to 4.9 mV over 18 of 20 seeds at fast_hot, the other two outside the bracket), while the schematic latch showed no such shift. In the layout the outp and outn tracks ran beside the stateb and state tracks at 0.5 um pitch, 2.8 fF each, and the state nodes move only when a decision differs from the last one. With those two capacitors deleted from the extracted netlist the shift fell to 0 to 0.23 mV on four seeds. The gate channel now holds an empty track between the outputs and the input tracks, and the short control segments and another empty track between the outputs and the state tracks, so outn couples 0.54 fF to stateb and outp 0.13 fF. The shift is within the bisection's 0.23 mV on six seeds. Over a strobe gain of 18 the old 4.4 mV moved a trial by about 0.24 mV at the input depending on the decision before it, which is the size of the calibration misses that the third cut's review reported.

The first trial after the settle cycles
---------------------------------------

With the new latch and dummies, a nominal trip run at slow_cold calibrated to code 15 although code 16's trip point was -0.21 mV (code 15 gave +0.95 mV, a residue of 0.95 mV against a half step of 0.60 mV). Only the first trial, the MSB at code 16, decided wrong. It is the only decision with no decision 200 ns before it, because the latch sits in reset through the eight settle cycles. The controller now strobes once in the last settle step and drops that decision, so that every trial and every read has a decision 200 ns before it. The same run then keeps code 16, with a residue of -0.22 mV. Power-up stays at 5.10 us, since the strobe falls inside the settle cycles. The decks sized their fuses at 1.2 us (2.4 us in the read bench), 50 ns after that new strobe, where its kickback moved the calibration input by 38 uV, so they now sample 90 ns before it.

Calibration on the nearest code
-------------------------------

Over 20 seeds a corner (trip bench, extracted core, the CI run of this cut) the residue between calibration and the reads now spans -0.59 to +0.59 mV at typ, -0.53 to +0.48 mV at slow_cold and -0.73 to +0.54 mV at fast_hot, inside half a step at each corner (0.69, 0.60 and 0.82 mV), so every held code is the nearest one to the calibration input. The third cut's residue reached 0.72, 0.59 and 0.99 mV. The attempts, with the worst trimmed offset of 20 seeds that each left:

- The latch resized and its outputs moved off the state tracks (1u/0.5u tail, 3u dummies): 1.20 mV at fast_hot, with the residue at -0.90 to +0.66 mV, one seed 0.08 mV beyond half a step.
- The 1.2u dummies: a nominal run at slow_cold ended one code off (above).
- The settle strobe: 0.68, 0.73 and 0.81 mV (typ, slow_cold, fast_hot), within the 1.0 mV aimed at, against 0.92, 0.82 and 1.33 mV on the third cut. With the 1.5u tail built after the decision-time check the CI run gives 0.68, 0.65 and 0.76 mV.

The trimmed offset is the calibration input (Rcal against Rref, the mirror branches and the switches, 0.21 to 0.25 mV sigma here) plus the residue, so a seed whose calibration input is large and lands near half a step from a code can still exceed 1.0 mV. With a 1.64 mV step at fast_hot that needs 0.2 mV or more of calibration input with a residue near 0.8 mV of the same sign.

The preamp's bandwidth after the latch grew
-------------------------------------------

The latch's input pair went from 2u/0.2u to 6u/0.4u and loads ``out`` and ``diode`` with its gates. At slow_cold the preamp's bandwidth is now 4.97 MHz on the extracted core against 7.10 MHz on the schematic at code 16, and 4.58 MHz against 6.71 MHz at code 31 (preamp bench, ``signoff sim``), where the third cut gave 5.12 against 7.44 MHz and 4.72 against 7.03 MHz. ``out`` carries 37.0 fF of wiring. The strobe gain at slow_cold is 27 V/V, 0.71 of the 1 kHz gain. We did not space or shield n4's line, because the latch's share at the input is now a third of its budget at fast_hot and the gain at the strobe is no longer what limits it.

Transient trip points at the end codes
--------------------------------------

The trim bench finds the trip points of codes 0, 16 and 31 from DC balances. A transient search of the same codes on the trip deck with the code held (``signoff sim signoff/etfuse.toml trim_transient --corner slow_cold``, four runs, 237 s of CPU) gives 18.945, -0.300 and -18.259 mV, a reach of 17.96 mV and a step of 1.2001 mV, against 19.177, 0.000 and -17.972 mV, 17.97 mV and 1.1984 mV from the DC balances. The reach and step agree within 0.1 % and 0.14 %, and the transient points sit 0.23 to 0.30 mV below the DC ones at every code, the strobe terms (the latch's offset, kickback and Seq's charge) that a DC balance leaves out.

Runs lost at clock edges, fourth cut
------------------------------------

In the whole CI run of the latch's first sizing one mc run stopped with "timestep too small" (slow_cold, 3 mV, seed 15, at 2.451 us), and in the run after the tail was widened another (slow_cold, 6 mV, seed 9, at 3.651 us). Both stops sit 1.17 to 1.19 ns into a rising clock edge with no strobe, 50 ns after a select change, and ngspice records no node. Each stop repeats on a rerun of its deck. ITL4 of 100 did not help, and gear, a trtol of 1 (no xtrtol) and a charge tolerance of 1e-16 each ran the 6 mV deck through, in 1.21, 1.61 and 2.22 times the CPU that trapezoidal integration would have taken to the end (52.9 s to the stop at 3.65 of 3.95 us). Gear over every deck would have cost about a fifth of the CI run's CPU, so the read and trip decks now switch to gear in their control block when the supply is under 1.1 V, that is at slow_cold alone, where every stop of the last two runs was (and most of the first cut's). Trapezoidal integration stays at typ and fast_hot. Gear was the second cut's setting, and the third cut's check of trapezoidal against it moved the margins at the strobe by at most 14.9 uV. On the nominal slow_cold trip run the untrimmed trip point moved by 4 uV (-0.301 to -0.297 mV). A control-block ``option`` is needed, because ngspice ignored an ``.option`` line inside ``.if``.

Plan figures that the third cut shows wrong
-------------------------------------------

- The plan puts a 16u/0.13u first half's leakage at about 63 nA at fast_hot. The read bench on the schematic front end gives 46 nA for 16u and 27.3 nA for the 9u first half now drawn (CI run).
- The plan expects eight first halves against their copies to differ by under 10 nA sigma, as the single switches' 7.7 nA did. Equal 16u halves give 12.2 nA (op points, 100 seeds), the 9u halves 9.0 nA there and 12.3 nA in the read deck over the CI run's 20 seeds at fast_hot (see above).
- The plan says that merged parallel fingers keep the statistics because the kit's mismatch scales with m w l. That holds for delvto and factuo, but the width and length draws (4 nm and 2 nm) are made once an instance and are not scaled by m, so only wide fingers are merged.
- The plan gives the controller as 195 cells after synthesis and 281 routed. With valid a cycle later the CI run's flow has 200 and 261.
- The plan measures the pair's headroom at 149 mV above VDsat at fast_hot. The redrawn core gives 155 mV (VSD 355 mV against a VDsat of 200 mV, preamp deck with a device probe on a copy of its deck).

Plan figures that the fourth cut shows wrong
--------------------------------------------

- The plan gives the preamp's gain at the strobe as about 12 V/V at fast_hot. The latch bench measures 18.1 V/V there (25.2 at typ, 26.9 at slow_cold), and the noise bench 0.64 of the 1 kHz gain of 28.5 V/V, both with out and diode driven by the preamp alone and 50 ns after Seq opens (CI run).
- The plan gives the controller as 200 cells after synthesis and 261 routed. With the settle strobe the CI run's flow reports 172 cells in its synthesis statistics (44 flip-flops) and 272 routed.
- The plan's power-up budget names 5.00 us as measured. The read bench gives 5.10 us at every corner, since valid rises a cycle after the last read; the settle strobe added nothing to it.

The bias after pd falls
-----------------------

Drawn with the third version's 16u/8u units, the bias settled too slowly for its 800 ns row. After pd falls, pbias slews down from vdd on the pin's 10 uA and then settles on the diode's 1/gm, with about 10 pF of unit and DAC gates on it, a time constant of about 180 ns at typ. 0.1 % of a branch current is only 0.2 mV of pbias, so the branches took 1.54, 1.39 and 1.75 us at typ, slow_cold and fast_hot (bias_settle bench on the extracted block, the front end and core as loads). Explored at typ with ideal parts and not kept:

- A series resistor of 300 kohm to 3 Mohm between the diode's drain and pbias with a pull-down switched by its drop: 2.07 us and slower, because the resistor then limits the pin's own discharge.
- An ideal clamp of pbias at its final value in power-down, or 10 mV or 30 mV above it, or 10 mV below: 649, 506, 869 and 806 ns. Even a perfect start lands about 7 mV off when pd falls (switch charge and the pin node), and then settles with the same time constant.
- A kick in proportion to pbias's fall rate (0.5 pF through a mirror gain of 12 to 16): pbias undershot by 38 mV and was still drifting at 5 us.
- A 20 uA pin with a two-unit diode: 835 and 956 ns at typ and fast_hot, and it changes the ibias pin.

The units are now 8u/4u, a quarter of the area at the same W/L, so gm/Id stays near 5 and the diode's gm is unchanged while pbias carries less than half the capacitance. The extracted bias settles in 683, 618 and 777 ns. This costs branch match, which the plan had at 0.1 % sigma. It is about 0.2 % now (0.26 % at slow_cold on single units), which does not move the read threshold in resistance, because the fuse branch carries the same current in calibration and in every read. In the margin frame the mismatch enters the calibration input, 0.33 to 0.43 mV sigma over the corners against about 0.17 mV before.

The front end after an open fuse
--------------------------------

An open fuse takes ncom to the supply. On the drawn front end its way back to within 0.1 mV after the next select took 104 ns at slow_cold against the 100 ns that a read gives the fuse node, and 108 ns while ncom and nref ran beside vss shields, which doubled those tracks' capacitance. The settling is an RC one, about 11 ns, mostly the core's input pair on ncom, and an ideal clamp at 0.49 V still left 97.5 ns. The tracks are now spaced instead of shielded, and each input has a PMOS to vss gated by the other input, so ncom cannot rise more than about one PMOS threshold above nref (the seventh cut gates them by vss instead; see Integration: wires, abstracts and pin conditions, seventh cut). The open step then settles in 98.1 ns at slow_cold on the extracted front end with the drawn bias and core as loads (front_settle bench), 85.6 and 79.8 ns at typ and fast_hot. With the inputs together both clamps are off and alike, so they pass 0.06 nA each at fast_hot and do not move the threshold. While an intact fuse is read, the clamp on nref draws 4 nA from it.

Two slips in the front end's layout were caught on the way. XSdG was first placed on top of XB8, which DRC reported and LVS saw as a short of sel8 to vdd. And Magic's GDS carried no EXTBlock over the resistors; adding it in the top cell with KLayout satisfied DRC and LVS, but the centroid check, which reads the GDS hierarchically, then found no resistor at all. EXTBlock now goes inside each rppd cell.

The cosim wrapper after the margin pins
---------------------------------------

When margin<1:0> joined the controller, the input vector grew to 12 bits and rst_n moved from din[8] to din[10]. The wrapper still held its reset values while din[8] was low, which is now pd, so every output stayed at its reset value, and the read bench's valid never rose. The wrapper now holds them on din[10].

Fuse sizing without device probes
---------------------------------

The decks used to size every marginal fuse from the current through Rcal, read with a device probe in the settle cycles. The drawn front end renumbers its devices, so the decks now take that current from Rcal's node voltage over a bench copy of Rcal (two strips of 2.5u x 38.4u without mismatch, at the same corner), which misses only Rcal's own mismatch draw, about 0.16 % or 0.26 mV at the fuse node. Where the first marginal fuse is read right after the calibration or another marginal fuse, the deck then measures that fuse's own current and switch drop through a bench ammeter at the end of its read, and sizes every later marginal fuse from them. Three slips on the way:

- Measured 60 ns into the read, the fuse current was 0.06 % high at typ, because ncom was still charging its 0.5 pF. The measurement moved to 5 ns before the read ends.
- The stop time was compared with the time the run stopped at, which ngspice had rounded to six digits, so a correct stop looked early and voided the run. The comparison now allows 1 ns.
- After an intact fuse both branch currents were still 2.65 % low at the end of the next read at slow_cold, and after the supply step 0.65 % low at fast_hot. Both branches move together, so the margins move by a few uV only, but a current measured there sizes the later fuses from a disturbed value. The second sizing is now skipped where an intact or open fuse precedes the first marginal one, and in the supply-step bench.

The margin modes' first reads
-----------------------------

The trip deck sized the first two reads of a margin mode at the calibration's 20 uA, so at the high threshold they landed at -84 and -79 mV instead of the window's ends, and the search needed a third run. The deck now scales the settle cycles' current and switch drop by the mode's current, and each mode takes two runs.

Power-down with the sequencer behind a header
---------------------------------------------

The controller's kit cells leaked 6.10 uA at fast_hot with the margin modes (48 flops), against the stretch row's 1 uA for the whole part. The sequencer now sits on a virtual supply behind a 400u/0.4u thick-oxide PMOS header that opens once pd_a and the retained valid are both high, and the results, the pd synchroniser and the clamps on every analog output stay on vdd. The attempts, each as the controller's share at fast_hot and the total with the read path's 0.80 uA (the leakage deck run alone through its own runner, the record in ``doc/powerdown_attempts.rst``):

- Whole controller on vdd, in reset: 6.10 and 6.90 uA.
- Sequencer behind the header, 19 always-on flops, a mux on each result and AND or OR clamps on all 29 sequencer outputs: 2.88 and 3.68 uA.
- The same without the 15 clamps in front of the muxes, which a mux with its select held already isolates: 2.61 and 3.41 uA.
- Latches that stay open until valid is retained, in place of the flops and muxes, with the results inverted on the gated side and clamped by NAND gates, whose two off NMOS in series leak 1.4 nA where an AND gate leaks 18 nA: 1.82 and 2.62 uA. A 400u header, so that the virtual supply dips by 96 mV rather than 236 mV on the first clock edges after reset, gives 1.85 and 2.65 uA.

The row stays unmet. A kit flop in its power-down state leaks about 95 nA and a latch about 55 nA at fast_hot, so the 15 retained bits alone take 0.8 to 1.4 uA. The kit's bus keeper (sg13g2_sighold, 4.2 nA) written through a tri-state inverter is the one storage element that could meet it, and it was not tried. The sequencer is held in reset while asleep and comes back only on rst_n, which changes no output while the results are held, and the logic bench forces its outputs unknown while it sleeps. No transient of the header and the gated cells through a whole power-up and power-down was run, because one microsecond of it on the gate netlist took 300 s of CPU, so the leakage deck starts in the power-down state.

Plan figures that the fifth cut shows wrong
-------------------------------------------

- The plan sizes the bias units at 16u/8u for a 0.1 % sigma branch match. Drawn that way, the bias misses its 800 ns settling (1.39 to 1.75 us), so the units are 8u/4u and the branch match is about 0.2 % sigma (0.26 % at slow_cold on single units). It moves the calibration input, not the read threshold in resistance.
- The plan keeps units 2 and 3 of the fuse branch on the dump in every normal read, 130 uA at typ for the analog path. With the controller's own current that is over the 160 uA row, so those units are off except in the low-threshold reads, and the read bench gives 110.9 uA.
- The plan puts about 8 pF on pbias. With 16u/8u units and the DAC it was about 10 pF on the drawn block.
- The plan gives the controller as 200 cells after synthesis and 261 routed. With the power-down split the flow routes 384 cells, and the leakage netlist holds 54 always-on and 196 gated cells.
- The plan's power-down line gives 6.27 uA. The power-down bench now gives about 2.7 uA at fast_hot, of which 1.85 uA is the controller.

Simulation cost, fifth cut
--------------------------

With the bias and the front end drawn, the first whole CI run took 21,709 s of CPU, 142 units of one mc sample at the second cut's settings (152.8 s on this machine with eight copies running), against a budget of 130. An mc run at typ took 90.6 s of CPU with all three blocks extracted, 87.6 s with the front end on its schematic and 72.8 s with the bias on its schematic. The drawn bias costs most of it through its coupling capacitances: the same netlist with each coupling capacitor moved to ground on both sides took 78.7 s. We kept the coupling and changed the mc and trip decks to reltol 2e-4 with KLU. Over seeds 1 to 3 at each corner and both margins of the mc deck, every decision, code and data word was the same as in that CI run, and the margins at the strobe moved by 2.4 uV at most. In the next CI run, trip sample 16 at slow_cold read its first decision a strobe late and failed: a 5 ns step, the step limit, had passed the 4 ns window of the stop after read 0's strobe, which the looser tolerance now allowed. The trip deck's stop windows are now 6 ns, and the read deck's second-sizing window too, so that no step can pass one.

At slow_cold the fuse current measured at the end of the first read is 2.7 % below the calibration resistor's current in the settle cycles (``sizing_error_pct`` in the read bench, up to 3.1 % over the mc seeds), against 0.02 to 0.25 % at typ and fast_hot. Both branches move together, so the margins at the strobe stay within 0.3 mV of their targets there (read bench, -5.73 mV for a -6 mV fuse), and the second sizing takes the read's own value. We did not find the cause.

The deck runner's merged output
-------------------------------

``python3 -m etfuse.model --corner ss`` failed on mismatch draw 105 with "figure reference_level is missing", although the deck had printed it. The runner sent ngspice's standard error into the same file as its output, and a gmin-stepping note on standard error landed in the middle of that figure's line. The same draw failed the same way in a second run. The runner (``etfuse/spice.py``) now keeps standard error in a file of its own, reads figures from the output alone and looks for error markers in both. The trip, margin, patterns and power-down benches use the same runner, and none of them lost a figure in the CI runs of this cut.

Smaller slips of the fifth cut
------------------------------

- A 100 kohm feed from pbias to the DAC's gates, meant to take their capacitance off pbias while it settles, made it slower: the DAC then drew its charge through the feed for longer, and with 11.3u/5.65u units the branches took 1.83 to 1.88 us. It was dropped.
- The planted select fault's patch still edited the reference and mux instances after they became one front-end cell, so it no longer applied. It was written anew against the front end's instance.
- The power-down leakage deck printed the virtual supply's figure twice, once from ``meas`` and once from ``echo``, with different rounding, and the runner refused it as two values. The measure now takes another name.
- ``doc/plots.py`` still read the removed reference and mux schematics. It now simulates the drawn blocks' netlists.


etfuse64: the array
-------------------

The array is 64 fuse cells on eight bit lines. A cell is an rsil link (0.5u x 6.1u, 100 ohm at 27 C) from bl to f, with the program device Mp and the read device Mr from f to the row's return line (80u/0.45u and 40u/0.45u at first, now 80u/0.65u and 56u/0.65u, see "etfuse64: the bl leakage"). Each column has its program switch Pc (200u/0.45u) from vqps, a weak bl pull-down, the read isolation device Mi (120u/0.45u at first, now 240u/0.45u, see "The low threshold's headroom" below) and the etfuse mux T-switch. The row driver has one level shifter on vmax for wlp and a thin-oxide buffer for wlr. Every level shifter carries its own vdd detector of hv devices on vmax, which pulls the shifter's true output to vss while vdd is missing, so wlp stays low and Pc's gate stays at vmax from vqps alone.

The entries below are the failures met on the first cut, with their cause and the fix. Figures are from single schematic runs (`signoff sim`) at the named corner.

The low threshold's headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the low-threshold mode the fuse branch and leg 10 carry 40 uA while the reference carries 20 uA, so the comparator must trim the difference between the path's series drops at the two currents, and ncom sits highest. With Mi at 120u the margin bench gave ncom at 199.3 mV at the low threshold at slow_hot, against the core's 0.2 V of input headroom, and 12.1 mV for the trim to take up (nref 187.1 mV). Mi's drop grows faster than its current, because its source rises and its gate-source voltage falls. With Mi at 240u in the column and in every copy, ncom is at 195.6 mV and the trim demand 10.2 mV there (margin bench, slow_hot), within the trim's 15 mV a side. Mi carries no leakage into bl of its own that the copies do not hold, so the wider device costs only bl capacitance.

Disturb current at the edges of the program pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first program run at typ gave 281 uA through the other seven fuses of column 7 and up to 146 uA through the other seven fuses of row 7, against 100 uA. Both were charge currents of about a nanosecond. The level shifter's 10u NMOS pulled Pc's gate down in about 1 ns, so bl rose 3 V almost at once, and each cell's f node (about 70 fF of Mp and Mr drain) followed it through its link. The 20u output stage of the row driver raised wlp in 3 ns, and the gate-drain capacitance of each Mp in the row pushed its f node up against the link to a grounded bl.

Pc's gate is now driven by its own inverter on vmax with a weak pull-down (0.3u/10u), so Pc's gate-drain capacitance holds the gate on a plateau while bl rises, and bl takes tens of ns. The wlp output stage is weak on purpose (1u/1u PMOS, 1u/2u NMOS), which stretches wlp's edges to 30 to 90 ns. The disturb figure is now 13.7 uA at typ and 18.9 uA at sf_cold, the worst of the five corners, and wlp still reaches vqps within 50 mV 63 ns after its input at sf_cold.

A weak bl pull-down
~~~~~~~~~~~~~~~~~~~

The bl pull-down must not be strong either. When vdd returns after a ramp with vqps present, bl has floated up on Pc's off current, and a strong pull-down would discharge the column's f nodes through their links in the same way. The pull-down is a 1u/1u hv NMOS, which passes at most 16 to 30 uA over the corners (gate at vdd, drain at 3.6 V, operating points).

Thin-oxide overshoot at the column's NOR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The largest thin-oxide stress is not from vqps. It is the NOR that drives the bl pull-down in column 7, whose output kicks 49 mV above vdd at the rising edge of colp through the input PMOS's gate-drain capacitance. That is 1.369 V at fast_hot against 1.45 V. Every node that sees vqps stays on hv devices, and rd stays below 0.91 V at fast_hot while bl is at vqps.

Blow model counting a million times too slowly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first blow model charged its 1 uF time counter with 1 uA, which counts 1 V a second, so a 10 mA link never blew. The counter is now 1 pF, which counts 1 V a microsecond, and a 10 mA test link blew 1.01 us after its current started. Near the end of the count the counter keeps running on its own up to a clamp, because a link whose current falls while its resistance rises would otherwise stop halfway.

Bench values lost with the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The program deck reads its pulse times from the operating point and then runs the transient. `destroy all` removed those vectors, and an `if` on an expression that cannot be evaluated is simply false in ngspice, so the deck ran on with no pulse window. The times now cross the `destroy` as string variables, and every measured vector is first set to a value that fails its own test.

wlp_ramp_mv judged as a misprinted unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

wlp stays within 2 mV of vss in both supply ramps at sf_cold, and sign-off took a figure that far under the 100 mV row as one printed without its prefix. The row_driver bench now lists it in `as_printed`.

Leakage into bl that depends on the pattern
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This one was fixed later with longer channels in Mp and Mr ("etfuse64: the bl leakage" below). The figures below are for the first cut. An intact cell on an unselected row draws 4.18 nA from a bl at 0.16 V at fast_hot (bl_leak bench, run with vqps at 3.6 V and with `--at vqps=0`). A blown cell cuts itself off, so seven intact cells against seven blown ones move bl's leakage by 29 nA, nearly three times the 10 nA budget, and half a column's copy in the calibration path would still leave 15 nA. A source line for the unselected rows near bl's level during reads is the likely fix, and it has to be sized with the program return. The constant part, for the calibration path's copies, is in the table.

.. list-table:: Leakage into a bl held at 0.16 V, fast_hot (positive into bl)
   :header-rows: 1

   * - source
     - vqps 3.6 V
     - vqps 0 V
   * - Pc alone, gate at vmax
     - 22.7 nA
     - 0.65 nA
   * - the selected column (Pc, the off pull-down, the T-switch's gate current through Mi)
     - 31.1 nA
     - 9.0 nA
   * - the same column into ncom
     - 5.7 nA
     - 5.7 nA
   * - one intact cell of an unselected row
     - -4.18 nA
     - -4.18 nA

etfuse64: the bl leakage
------------------------

While one cell is read, the other seven cells of its column hang on bl through their links. An intact one holds its f node at bl's level (about 0.16 V at the threshold), and its off Mp and Mr leak into vss. A cell whose link is open cuts itself off, so the share of the read current lost to the column depends on the pattern. The budget for that share is 10 nA at fast_hot, which is 0.08 mV across Rcal (the `pattern_leakage` row, judged by the leakage bench).

We kept the cell's topology and lengthened the channels of Mp and Mr, which cuts their off current by more than their on resistance grows. The calibration and reference legs copy the new sizes.

.. list-table:: Cell devices
   :header-rows: 1

   * - device
     - before
     - now
   * - Mp (gate wlp)
     - 80u/0.45u
     - 80u/0.65u
   * - Mr (gate wlr)
     - 40u/0.45u
     - 56u/0.65u
   * - Cr copy in each calibration leg (three and a half cells' Mr)
     - 140u/0.45u
     - 196u/0.65u

Mp, Cp and the Mr copies in refcal64 change their length the same way. No port list changes.

Why a 10 Mohm open hides the problem
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The leakage bench blows every other fuse to 10 Mohm. At fast_hot an intact cell of the old sizes leaks 4.17 nA, and that current barely depends on Mp's and Mr's drain voltage once it is above about 0.1 V. A 10 Mohm link therefore only drops about 40 mV, its f node sits at 0.117 V and the cell still draws 4.0 nA. The bench printed a shift of 0.0088 mV for the old cell, and the row was met before any change.

A link that opens completely behaves differently. Run outside sign-off, the same deck with the other fuses at 1 Tohm gave a shift of 0.217 mV (0.208 mV at 1 Gohm) for the old cell, which is the 29 nA that the plan expects. The attempts below are judged on both figures, and the 1 Tohm one is the figure that counts for a part whose fuses open fully.

Off current and on resistance against length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We measured single sg13_hv_nmos devices of 10u: off current at ff, 125 C with 0.16 V on the drain, and on current at ss, 125 C with 3.0 V on the gate and 0.3 V on the drain. Off current falls steeply from 0.45u to 0.6u and is flat beyond, while on resistance grows with length, so the ratio is best near 0.65u, where it is 2.4 times better than at 0.45u.

.. list-table:: sg13_hv_nmos 10u, single devices
   :header-rows: 1

   * - L
     - off current, ff 125 C
     - on current relative to 0.45u, ss 125 C
   * - 0.45u
     - 0.348 nA
     - 1.00
   * - 0.55u
     - 0.133 nA
     - 0.80
   * - 0.65u
     - 0.096 nA
     - 0.67
   * - 0.8u
     - 0.096 nA
     - 0.54

Mr's drop at 20 uA with its gate at 1.08 V is 3.15 mV for 40u/0.45u at ss, -40 C, 4.31 mV for 48u/0.65u and 3.71 mV for 56u/0.65u.

Attempt 1: Mp 80u/0.65u, Mr 48u/0.65u
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mp keeps its width and takes the longer channel. The program current at slow_hot falls from the 12 mA of the first cut to 11.6 mA, which still leaves the pulse above 10 mA for 4.93 us. Mr went to 48u/0.65u, for a third of the old off current.

.. list-table:: Attempt 1
   :header-rows: 1

   * - figure
     - corner
     - value
     - limit
   * - shift_mv, bench (10 Mohm opens)
     - fast_hot
     - 0.00041
     - 0.08
   * - shift_mv, 1 Tohm opens
     - fast_hot
     - 0.064
     - 0.08
   * - t_above_10ma_us, disturb_ua, stress_v
     - slow_hot
     - 4.93, 8.34, 1.130
     - 4, 100, 1.45
   * - t_above_10ma_us, disturb_ua, stress_v
     - fast_hot
     - 4.99, 15.6, 1.369
     - 4, 100, 1.45
   * - largest error_pct, input_max_mv
     - typ
     - 0.21, 173.9
     - 5, 200
   * - input_max_mv
     - slow_hot
     - 198.2
     - 200

Every figure was met, but Mr's drop grew by 1.2 mV at 20 uA, and at the low threshold (40 uA) slow_hot's input headroom went from 195.6 mV to 198.2 mV. That left under 2 mV to the 200 mV row, so we widened Mr instead of keeping it. Note that the sign-off took the bench's shift, under a microvolt, as a misprinted unit, so the leakage bench lists `shift_mv` in `as_printed`.

Attempt 2: Mp 80u/0.65u, Mr 56u/0.65u (adopted)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mr is widened to 56u, so its drop is 3.7 mV at slow_cold and its off current is 0.55 times that of 40u/0.45u. An intact cell now leaks 1.30 nA at fast_hot (bl_leak bench), against 1.23 nA with Mr at 48u and 4.18 nA with the old cell.

.. list-table:: Attempt 2
   :header-rows: 1

   * - figure
     - corner
     - value
     - limit
   * - shift_mv, bench (10 Mohm opens)
     - fast_hot
     - 0.00021
     - 0.08
   * - shift_mv, 1 Tohm opens
     - fast_hot
     - 0.067
     - 0.08
   * - t_above_10ma_us, disturb_ua, stress_v
     - slow_hot
     - 4.93, 8.78, 1.130
     - 4, 100, 1.45
   * - t_above_10ma_us, disturb_ua, stress_v
     - fast_hot
     - 4.99, 16.4, 1.369
     - 4, 100, 1.45
   * - largest error_pct, input_max_mv
     - typ
     - 0.21, 173.0
     - 5, 200
   * - input_max_mv
     - slow_hot
     - 196.4
     - 200

With fully open links the shift is 0.067 mV, so the margin to the row is small. A source line for the unselected rows, held near bl's level during reads, would remove most of what is left, but it needs a buffered copy of bl_ref, a footer for each row that passes the 10 mA pulse, and copies of that footer in the legs. It was not tried.

The array, verify and row_driver benches were not rerun for this change, and neither were the margin bench's other corners.

etfuse64: the controller
------------------------

The controller (``rtl/etfuse64_ctrl.sv``) keeps etfuse's two-cycle step: csel, wlr and code change on a falling edge, eq opens and the strobe comes in the step's second cycle, and q is taken on the falling edge that ends the step. Everything but the reset synchroniser and pd_a runs on the falling edge. It has no power-down header and no retention latches, since its outputs simply hold once valid is high.

Clock gating
~~~~~~~~~~~~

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
~~~~~~~~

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
~~~~

``bash flow/run.sh etfuse64_ctrl`` runs the stock flow with ``flow/config.mk``, which takes the design's name from ``flow/run.sh``, and ``flow/etfuse64_ctrl.sdc`` in ``build/flow_etfuse64_ctrl``, beside etfuse_ctrl's ``build/flow``. The constraints are etfuse_ctrl's, with wlr, wlp, col_prog and imode among the analog outputs and prog_done, prog_ok, prog_en, prog_go, addr and margin among the bench pins.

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
~~~~~~~~~~~~

**Wide output vector in vlnggen.** The first build of the etfuse64 library stopped in g++ with "macro VL_DATA passed 5 arguments, but takes just 4". Verilator declares the 114-bit dout as ``VL_OUTW(&dout,113,0,4)``, and vlnggen turns that into a ``VL_DATA`` call with a word count that the shim's macros do not take. The shim also reads each port bit as ``value & (1 << i)``, which is wrong for any bit above 31. ``rtl/build_cosim.sh`` now patches its copy of the shim so that every port bit goes through helpers that also take Verilator's wide type, and it fails when a line it patches is not found. The etfuse library is built the same way, and its smoke deck still passes (code 12, data 0xEE, valid at 5.10 us).

**Two controller instances in one deck.** A small deck with one etfuse64 controller in read mode and one in program mode crashed ngspice at load time with a segmentation fault, after "Duplicate value 1 in cm_irreversible()". The same deck with two etfuse controllers crashed in the same way. We did not find the cause. Note that the shim keeps its previous output values in one static array, which two instances of one library would share even if they loaded. Each deck must therefore hold one controller. The two modes were then checked in two separate decks, and both ran (valid at 17.90 us with the expected bits, a 5.00 us wlp pulse and prog_done at 11.80 us).

**Icarus on struct members.** Icarus 13 stopped with an assertion in ``elab_expr.cc`` on ``expected[strobe_edge[k]].cmp_en``, a member select on an array of packed structs indexed by another array. The testbench copies the element into a local variable first.

**Testbench gaps found by mutants.** We ran the testbench against about twenty edited copies of the controller. A synchroniser of one flop passed, because the bench accepted col_prog two or three edges after prog_go. It now requires the third edge, with prog_go raised 30 ns after a falling edge. An edge kept while busy and acted on in the wait also passed at first, because prog_go was always low again when the wait came back. Now prog_go falls and rises again during the second pulse and stays high into the wait, and a queued pulse then fails the sequence.

**Fault check on a copy.** The first check of ``tests/faults/etfuse64_pulse_short.patch`` on a copy under ``build/`` gave no failure. ``git apply`` run inside a folder of the worktree skips every path outside that folder without a word, so the copy was never patched. With ``patch -p1`` the logic bench gives 28 failures, and ``signoff run signoff/etfuse64.toml --only faults`` catches the fault by spec:logic_bench.

**Instance named cell.** The first version of the clock gate named its kit instance ``cell``, and read_slang stopped with "expected a declaration name", because ``cell`` is a SystemVerilog keyword. The instance is now ``latch``.

**Kit cell unknown to the reset test.** The reset test of etfuse64 (now ``tb/reset_test.sh etfuse64_ctrl``) synthesised the RTL with read_slang alone, which gave "unknown module 'sg13g2_lgcp_1'". The script now reads the kit's Liberty as blackboxes first and defines SYNTHESIS, as the flow does, so its netlist holds the same 14 gates as the flow's.

**Gated clocks at the full rate in the power report.** In a small netlist of one lgcp gate and four flops, OpenSTA gave the gated flops the same clock power as the free-running ones under ``set_power_activity -global``, whatever activity was set on the gate's enable or output. With a global activity set it skips the propagation that scales a gate's output by its enable. The power section of ``flow/sta.tcl`` therefore sets the activity pin by pin, as described above.

**Fault patch context.** With the sequencer in next-state form the pulse line reads ``wlp_next = '0``, so ``git apply --check`` rejected ``tests/faults/etfuse64_pulse_short.patch``. It was rewritten against the new RTL with the same change (wlp ends at count 49). It applies, and the logic testbench on a patched copy gives 28 failures.

**Several processes on one vector in Verilator.** The first data rows wrote slices of ``data`` from eight always_ff blocks, and Verilator warned MULTIDRIVEN on it. Each row now holds its own eight bits, and ``data`` is assigned from them.

etfuse64: the benches
---------------------

Operating point before the reset values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array bench first sized its marginal links from an operating point with both supplies up, reading the normal leg's current. It found 52 pA in the leg: at the operating point d_cosim's outputs are still 0, not the reset values that the wrapper holds while rst_n is low, so no leg was selected. The bench now reads the leg's current at the end of a short transient to just before reset release, where the reset values hold leg 8 selected (20.25 uA at typ), and then sets the links with alterparam and runs the whole sequence.

Values lost at each operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margin bench's first version kept its loop counters and trip points in vectors, and every ``op`` opened a new plot in which they no longer existed, so ``alterparam`` got an empty value and was skipped. Each value is now copied into a string variable right after its operating point, as the etfuse decks do across ``destroy``.

Timestep too small in the array decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array and verify decks stopped with "timestep too small" in about one run in three: with trapezoidal integration at 16.05 us at typ, with gear and KLU at rising clock edges (1.25, 1.45 and 3.15 us at typ) and inside the 1 us supply ramp from 0 V (0.365 us at sf_cold, 0.47 us at slow_cold, 0.655 us at slow_hot). ngspice recorded no cause. The same deck passed or stopped with small changes that should not matter, such as a stop time of 3 us instead of 4 us or a marginal link's value changed by a few ohms, and a rerun of the failing sf_cold ramp that saved every node passed, so we could not find the node. Without the blow model's behavioural sources the ramp stopped as well, so they are not the cause. rshunt at 1e10 instead of 1e12 carried the verify deck past its 3.15 us edge, and the sparse solver in place of KLU carried the sf_cold ramp through. The array and verify decks now also start with their supplies up from the operating point and hold reset for 1.5 us, since the supply ramps are the program bench's (2 us ramps, which ran at every corner with the sparse solver). power_up counts from reset release and adds those 1.5 us.

Simulation cost
~~~~~~~~~~~~~~~

The first array run took 12 minutes of CPU for 16 us at reltol 2e-4 and 5 ns, about twice etfuse's cost per simulated microsecond, which would have put etfuse64's benches near 80 units against 60. Device evaluation is 86 % of it (638 of 743 s of the verify bench), so a larger step limit bought nothing (743 s at 5 ns, 751 s at 10 ns). The kit's rsil links and the blow model's sources take 4 % and 9 % of the first 3 us. reltol 5e-4 took 97 s for those 3 us against 148 s at 2e-4, and the benches now run at 5e-4. The array bench's figures are bits, prog_ok and times, whose smallest margin is 6 mV. We did not compare a whole array run at the two settings.

Read path offsets the legs do not copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The path match bench gives fuse 63's series drops at the threshold 0.17 mV above the normal leg's copies on average at slow_cold (20 seeds, 0.07 to 0.30 mV), with 0.065 mV sigma. The sigma is the devices' mismatch, within the plan's 0.1 mV for Mi and 0.07 mV for Mr. The mean is the bl and return wires of the far cell (4.3 ohm of bl and 3.9 ohm of return in the array's floor plan), which the plan's offset budget does not list and which calibration does not remove. It moves with the cell's position in the array.

Simulation cost, sixth cut
--------------------------

The CI run of etfuse64's first cut took 94.7 minutes and 34,291 s of CPU, 187.6 units of 182.8 s, against 70 minutes and 153 units, and the array row alone was one 31 to 35 minute run of one core at each corner. The entries below are what we tried to bring that down without changing a row, a corner, a sample count, a pattern or a fuse value, and what each check of a changed setting showed (every corner, at least three seeds, every decision unchanged and the margins at the strobe within 20 uV). The CPU figures of single runs were taken while the machine was shared, so they are only a guide, and the README gives the final CI run's.

Trapezoidal integration at slow_cold, with one gear rerun
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read and trip decks switched to gear at slow_cold in the fourth cut ("Runs lost at clock edges, fourth cut"), and gear takes 37 % more Newton iterations there than trapezoidal integration (mc runs below). The decks now run trapezoidal integration at every corner. A run that stops with "timestep too small" is run once more in the same folder with the deck parameter ``gear=1``, which the control blocks of ``benches/readpath.spi`` and ``benches/trippath.spi`` turn into ``option method=gear`` before the transient. The project's runner (``etfuse.spice.run``) does this, so the trip, patterns, margin, trim_transient, power-down and model benches all get it. The stopped run's deck and logs are kept beside the rerun as ``stopped.sp``, ``stopped.log`` and ``stopped.err``, the bench prints a line starting with "gear rerun" on its standard output and counts the reruns in ``gear_reruns``, and a run that stops under gear as well fails its bench. A deck without the parameter, or one already on gear, is not rerun.

signoff voids a deck bench on any ngspice error, so a deck bench cannot be rerun this way. The read, fuses, mc, resistances and supply_step benches are therefore command benches now (``python3 -m etfuse.deck DECK``) on the same runner. They print every figure that they printed as deck benches, plus ``gear``, ``cpu_s``, ``runs`` and ``gear_reruns``. The mc bench takes its margin from ``SIGNOFF_MARGIN``, because the header's ``.param margin`` comes before the deck's own line, and the deck's value would win over it. The decks keep their reltol, KLU and rshunt settings.

Only slow_cold changes method, so we checked the change there. The gear figures come from a worktree of the previous commit, where the decks still switched to gear at slow_cold, run with ``signoff sim``. Its extracted netlists were identical to this change's. The trapezoidal figures come from this change. All of them were simulated on the extracted core, bias and front end. CPU is ngspice's own analysis time (``rusage``) while the machine was shared with up to nine other runs, so the iteration counts are the better measure of cost.

.. list-table:: Trapezoidal against gear at slow_cold, one run or sample each
   :header-rows: 1

   * - run
     - data, code (both methods)
     - largest change of a margin at the strobe
     - iterations, trapezoidal / gear
     - CPU, trapezoidal / gear
   * - mc 6 mV, seeds 1, 2, 3
     - 0x4D, codes 16, 15, 16
     - 10.9, 9.2, 10.3 uV
     - 18,710 / 25,707, 18,652 / 25,787, 18,484 / 25,440
     - 43 / 60, 48 / 56, 47 / 65 s
   * - mc 3 mV, seeds 1, 2, 3
     - 0x4D, codes 16, 15, 16
     - 5.1, 7.6, 4.1 uV
     - 18,454 / 25,507, 18,767 / 25,717, 18,874 / 25,312
     - 46 / 64, 53 / 62, 51 / 65 s
   * - trip, seeds 1, 2, 3
     - codes 16, 15, 16
     - 6.7, 8.7, 7.0 uV
     - 18,671 / 25,686, 32,553 / 43,901, 18,331 / 25,201
     - 39 / 53, 68 / 87, 45 / 52 s (the bench's cpu_s)
   * - read
     - 0x2B, 16
     - 9.7 uV
     - 26,798 / 33,907
     - 51 / 71 s
   * - fuses
     - 0x96, 16
     - 6.2 uV on the +-6 mV fuses
     - 24,570 / 30,806
     - 45 / 68 s
   * - resistances
     - 0xA9, 16
     - 1.5 uV on the 9.0 kohm fuses
     - 24,495 / 31,081
     - 48 / 60 s
   * - supply_step
     - 0x4D, 16
     - 7.6 uV
     - 24,143 / 30,099
     - 48 / 61 s

No run stopped. Every data word, code, cal_err, misread and bit was the same under both methods at fixed margins, and trapezoidal integration took 0.73 of gear's iterations and 0.77 of its CPU over the six mc pairs. The fixed fuses far from the threshold moved more in absolute terms, because their margins are large. The resistances bench's 7.0 kohm fuses (-34.8 mV) moved by up to 20.3 uV, its 3.0 kohm fuse by 31 uV, and the intact and open fuses of both benches by up to 29 and 116 uV (0.02 % of +669 mV). Their bits did not change.

The trip bench's search places its reads where the decisions change, so a few microvolts can turn one. In seed 2 the last read of the search with code 16 held fell at -0.7799 mV under trapezoidal integration and read 1, and at -0.7886 mV under gear and read 0. Both outcomes fit one trip point between those two margins, but the bracket's middle, which is the printed untrimmed offset, moved from -0.6881 to -0.8336 mV. That is within the search's bracket of about 0.16 mV. The trimmed offsets, which the offset_trimmed row judges, moved by 1.2 uV at most.

To see that the switch takes effect, we ran the 6 mV deck of seed 1 from this change with ``gear=1``. It gave exactly the gear run of the previous commit, with 25,707 iterations and the same margins to the printed digit, against 18,710 iterations under trapezoidal integration. The command bench therefore draws the same mismatch as the deck bench did. The two stops that brought in gear at slow_cold (mc seed 9 at 6 mV and seed 15 at 3 mV, fourth cut) did not come back. Both decks ran through under trapezoidal integration on this netlist, one run each through the runner. Real stops came in the trtol trials below, where the runner's gear rerun carried each of the eight stopped runs through. The power-down bench's read-path deck also ran through at slow_cold under trapezoidal integration (0x71, no data errors, one run). We did not run typ or fast_hot, whose method did not change, nor seeds above 3, nor the patterns, margin and trim_transient benches at slow_cold.

The final CI run (commit 7899bca) met stops that the three seeds above had not. Seven of the 40 mc runs at slow_cold (seeds 4, 5 and 14 at both margins, seed 11 at 3 mV) and four of the 20 trip samples there (seeds 4, 5, 14 and 15) stopped under trapezoidal integration, and each ran through on its gear rerun. Every slow_cold row was met. A stopped run costs its trapezoidal part as well as the gear run, so the lever saved less than the 27 % of iterations above: the mc bench took 51.6 units and the trip bench 30.3 in that run.

The latch bench at reltol 2e-4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The latch bench runs gear, since trapezoidal integration once stopped a typ seed at a strobe, and reltol 2e-4 in place of 1e-4 took 8,316 to 8,592 Newton iterations against 10,066 to 10,629 over seeds 1 to 3 at typ, slow_cold and fast_hot (nine runs of each). The strobe gain moved by 0.04 % at most and the decision time by 0.02 to 0.09 ns (2.963 against 2.998 ns at typ, seed 1). The latch's offset is a search in steps of 0.47 mV at the latch, and in eight of the nine seeds it ended on the same step. In typ seed 2 it ended one step lower (-4.92 against -4.45 mV), so latch_share_mv moved from -0.176 to -0.194 mV. That seed's trip lies within 18.5 uV at the input of a step's boundary, less than the margins move, so we adopted 2e-4.

A larger trtol for the read family
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Our estimate of the whole CI with the levers above, from the last CI run's table, still came out over its budget, so we tried a larger trtol for the XSPICE devices in the read-family decks only, with the gear rerun at the configuration's 7 (``set xtrtol`` in the control block before the transient, which ngspice takes, "Override trtol to 50 for xspice 'A' devices"). A nominal mc run at typ took 28.8 s at 50 and 39.3 s at 25 against 50.7 s at 7, with the margins at the strobe within 13.1 and 8.2 uV. Over seeds 1 to 3 of the mc deck at both margins and the three corners, against trapezoidal integration at 7:

- At 50, 3 of 18 mc runs and the trip bench's typ seed 3 stopped with "timestep too small" and were rerun with gear (typ seed 3 at both margins, fast_hot seed 1 at 3 mV), and fast_hot seed 2 calibrated to code 16 where 7 gives 15, at both margins, which moved its margins by 0.16 mV. The trip bench's fast_hot seed 2 did the same.
- At 25, 2 of 18 mc runs stopped (typ seed 3 at both margins), as did the trip bench's typ seed 3 and the fuses bench at slow_cold. Every mc decision was unchanged, with the margins within 12.4 uV, but the trip bench's calibration of fast_hot seed 2 ended at code 16 where 7 gives 15. Read, fuses, resistances and supply_step kept every bit at all three corners (the ±6 mV margins within 8.2 uV).

Both settings changed a calibration, so neither was adopted, and the read family keeps 7. Seed 2 at fast_hot calibrates with its last trial so close to the comparator's threshold that a change of a few microvolts turns it.

etfuse64 decks: KLU and the sizing stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

KLU took factor and solve from 28.0 s to 12.0 s for the first 3.6 us of the verify deck, so we tried it in the array and verify decks at all five corners, with the vqps of the current corners (3.3 V at fast_hot and sf_cold). The verify deck ran through at typ, slow_cold, sf_cold and slow_hot, and stopped at fast_hot with "timestep too small" at 2.552 us, 0.7 ns after the first calibration strobe of program mode. With the sparse solver it ran through at all five corners. The array deck stopped at fast_hot at 12.85 us and at sf_cold at 16.0 us, and we ended its other three runs at about 15 us. With the sparse solver it stopped at exactly the same two times, so those stops are not KLU's (next section). Since KLU stopped the verify deck where the sparse solver does not, and no array run with it reached the end, both decks keep the sparse solver.

The array deck sizes its marginal links from the normal leg's current in a separate 1.45 us run before the main one, about 5 % of its CPU. To size them at a stop inside the main run instead, the link's blown resistance has to change after the transient has started, and a behavioural source cannot be altered. We gave the blow model a voltage source that ``alter`` can set, first holding the blown resistance in kohm and then a scale of exactly 1 on it. Each version stopped the fast_hot verify deck at the same 2.552 us with the sparse solver, where the unchanged model runs through, and with vqps at 3.6 V the first version ran through again. The stop follows the step sequence rather than any node we could name, as before. The blow model is unchanged and the separate sizing run stays.

The array deck at vqps 3.3 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vqps at 3.3 V at fast_hot and sf_cold, as the corners now have it, the array deck stopped with "timestep too small" at fast_hot at 12.852 us, 2.2 ns after the settle strobe of the read that follows the second reset, and at sf_cold at 16.000 us, on the falling edge that opens Seq for the first read of row 1. Every stop came with a step of 6.25e-21 s and no recorded cause. The same deck with vqps at 3.6 V had run at both corners in the last CI run. The stops did not move with the solver (KLU or sparse), reltol (4e-4, 5e-4 and 6e-4 for the main run), the method (trapezoidal for the main run), gmin at 1e-10, or rshunt at 1e11, each tried at both corners, and when we moved the second reset by 0.1 or 0.2 us, the fast_hot stop moved with it to the same strobe. rshunt at 1e9 and abstol at 1e-11 carried both corners past their stops. We took abstol 1e-11, which leaves the circuit as it is, where a lower rshunt puts another nanoampere a volt on every node. With it the deck ran at all five corners, and every figure of the three corners that ran before with the default abstol stayed as it was (typ, slow_cold and slow_hot: the same data, code, prog_ok, power_up and read current to the printed digits, but 100.995 against 100.993 uA at slow_cold). In the final CI run (commit 7899bca) it read every bit right at the five corners, with fuse 62 at 1, code 16, prog_ok 1 and power_up at 17.90 us. The verify deck needs neither and keeps its settings.

The array's timeline and the weak fuse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Program mode's power-up calibration ends at 3.4 us, and the controller takes a prog_go edge that rises after 3.2 us (an Icarus run of the controller with the deck's clock and reset). prog_go rose at 3.6 us, so the controller waited 0.4 us in IDLE. It now rises at 3.35 us, 0.2 us before the pulse starts, prog_done rises at 11.1 us, the second reset comes 0.4 us later at 11.5 us, and valid rises at 28.2 us, 0.3 us before the run ends at 28.5 us. power_up is counted from the second reset's release, so it reads as before (17.90 us).

The verify deck repeated the array run's program phase and then a reset and a read, 14.6 us in all, only to read its weak fuse normally. That read is now part of the array run. Fuse 62, which was a 50 kohm link, is preset to 10 kohm, and verify_normal_read reads its bit (``array.weak_bit``). It is read after fuse 61, a +6 mV link, and before fuse 63, the programmed one, so no marginal fuse loses its neighbour of the other sign. The verify deck ends at 11.2 us, 0.1 us after the rise of prog_done that follows its pulse, and checks that prog_done was still low at 9 us, after the pulse, so that a prog_done left high by an earlier event cannot pass for the verify's. The whole weak pulse could have joined the array run as a second pulse, but that adds about 7.7 us to the longest run of CI, while the verify deck runs beside it on another core.

CPU of each run, and the configurations side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check`` starts ``signoff run`` on the five configurations at once, each with its own log, and waits for all of them. Each of them starts as many runs as the machine has cores, so up to 40 simulations share 8 cores at the start, and the run folders' file times then measure waiting as much as work. ``doc/cpu_sampler.py`` therefore reads the user and system time of every ngspice process from ``/proc`` every half second while the configurations run, with the process's working folder, and ``doc/cpu_table.py`` adds up the processes under each run folder. ngspice's own "Total analysis time" is wall time (184.8 s against 57.8 s of user time for a run that shared its core with a busy loop), so it cannot stand in. ``.ci/run`` prints its own CPU (bash's ``times``, every finished child) and wall time at its end.

Smaller slips of the sixth cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**A shorter mc and trip run.** We ended both decks at 3.85 us instead of 3.95 us to save their idle tail, on the belief that valid rises at 3.80 us. Every run then failed with "measure t_valid out of interval": since the settle strobe and the later valid were added, valid rises at 3.90 us, so the 3.95 us end stays.

**An alter of a subcircuit source by number.** The first sizing-stop deck wrote ``alter v.xdut.xarray.xcell$&k.xfuse...``, and ngspice read ``$&k.xfuse`` as one variable and found no device. The index must be written ``{$&k}``, as the program bench does. That deck was not adopted (above).

**mc under signoff sim without samples.** The mc command bench takes its margin from ``SIGNOFF_MARGIN``, which signoff sets from the rows' ``at`` only when samples run, so ``signoff sim signoff/etfuse.toml mc --corner typ --samples 0`` fails with "SIGNOFF_MARGIN is not set". ``make mc`` and the sign-off run give samples and are not affected; a nominal mc run needs ``--samples 2`` or more.

Plan figures that the sixth cut shows wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The plan expects KLU to save about 1,400 s a CI in the array and verify decks. KLU stopped the verify deck at fast_hot, so neither deck uses it.
- The plan expects trapezoidal integration at slow_cold to save about 1,800 s a CI. In the final CI run 11 of its 60 slow_cold mc and trip runs stopped and were rerun with gear, which takes back part of the saving.
- The plan gives etfuse64's benches 75 units. They took 85.0 units in the final CI run (array 54.9, verify 17.4), and the whole CI took 189.0 units (22,135 s at 117.1 s a unit) and 48.4 minutes, against 153 units and the 44.8 minutes that 70 minutes scale to on this machine.


Integration: wires, abstracts and pin conditions, seventh cut
-------------------------------------------------------------

The extraction is capacitance only, so until this cut no run saw the resistance of the wires, and the abstracts let a router tap the inputs anywhere along their length. The settle benches ran with ideal pins. This cut adds our own wire check, redraws the front end's read paths to it, moves every pin of the three drawn blocks to one stub at the block's edge, and runs both settle benches at the pin conditions that the datasheet now states.

The wire check
~~~~~~~~~~~~~~

``etfuse/wires.py`` reads a block's GDS with its own small reader (plain ``python3`` has no klayout), flattens it, joins the metal and via shapes into nets, and meshes each metal shape into cells whose size grows from 0.05 um at the shape's edges. Each cell pair of a layer is a resistor of its squares times the sheet, and each via cut one resistor of 20 ohm, the plan's "up to 20 ohm". A terminal is a pin's shape or the Metal1 over the contacts of one device strip, found by net from the shapes and by instance from the names that Magic writes into the GDS. The check solves each segment of each path directly with numpy and prints the residual. At 125 C and the metal's maximum (Metal1 0.195 ohm/sq, Metal2 to Metal5 0.148) it reproduced the third cut's figures of the plan review to within a few ohms at the typical sheet (5.58 ohm a slot pitch against 5.6, the ncom track to the Rcal slot 48.8 ohm, and thresholds 99 to 138 ohm high with 9 ohm a cut against the review's 94 to 133 ohm from Magic's extresist), and it put the third cut's fuse thresholds 194 to 259 ohm high at the hot maximum, where 146 of the Rcal path's 319 ohm were single via cuts. The test builds small GDS cases with known answers (a straight track of 20 squares, an L, via arrays of 1 and 16 cuts, an open, a rotated instance) and runs the check on the drawn blocks.

The bias half of the check injects 10 uA at each unit's source strips with the vdd pin as ground, and turns the difference of the fuse units' and the reference units' mean drop into a ratio error with gm/Id from operating points of the schematic bias. On the fifth cut's bias it gave -844 ppm at slow_cold's gm/Id (6.40 /V), 10 % beyond the -770 ppm of the plan review, which came from a one-off extresist estimate. Most of it is one Via2 at each vdd strip: with the cuts at zero ohm the drop difference fell from 132 to 75 uV.

Pins at the block's edge
~~~~~~~~~~~~~~~~~~~~~~~~

Magic's ``lef write -hide`` makes each pin the corner-stitched tile under its label, which on a uniform wire is the whole wire, and it obstructs each layer only over that layer's own geometry. The core's pins therefore leave on Metal5, which the core did not use: a via stack from each net's label point and a run to the nearest free edge, the pin being a 0.5 um tab written with ``lef write -pinonly``, and ``layout/abstract.py`` then replaces Magic's obstructions by the whole block less a 0.3 um halo round each pin on Metal1 to Metal5. The first cut of the core's pins shorted inp to diode (their runs 0.13 um apart in height) and codeb1 to diode, whose Metal4 riser passes over that gate; the diode's run now leaves 1 um below out's, and codeb1's stack steps 1 um aside on Metal3. The vdd and vss stacks first had a single via beside the array of six, closer than Via4's 0.22 um spacing. The inputs' runs to the left edge, 43 um of Metal5 over the core's own wiring, took front_settle at slow_cold from 89.5 to about 89.96 ns (about 8 fF on ncom at 0.055 ns a femtofarad), which the front end's later changes had to win back. The front end writes ``-hide`` with obstruction squares in two corners of each used layer, which stretch each layer's obstruction to the outline, and pin stubs wider than their wires on one side, so the tile under the label is the stub.

The front end's read paths
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the fifth cut ncom, nref and Rcal's run were 0.26 um Metal3 tracks with one Via2 at each stub, the ncom pin sat at the row's left end and Rcal at its right, 132 um away, and Rcal's return ran back about 190 um to the vss pin on the left, half of it through the row ring's Metal1. The wire check put the Rcal path at 319 ohm against 60 to 126 ohm for the fuses at the hot maximum, so every fuse read 194 to 259 ohm low of Rcal (about 4 to 5 mV at 20 uA). The redraw puts slot 8 in the middle of the row with the ncom pin above it, so the fuses' unmatched ncom lengths are at most four slot pitches either way, on a 1 um track. The fuse wires, Rcal's run and Rcal's return are all 1.5 um Metal2 of about the same length, the return runs down beside the resistor array to the vss pin like a fuse wire, and every joint on a read path has ten cuts or more (the resistor heads 22). The worst shift is now -3.9 ohm at fuse 7, at the outer end of the ncom track.

The redraw first lost settling: front_settle at slow_cold was 101.9 ns at the new pin conditions on the old drawing, and 94.6 ns on the new one with 72u second halves. The second half's channel and junctions load the read node while it is on, so 18u second halves gave 90.1 ns (12u, 24u and 36u gave 97.6, 96.7 and 97.6 ns with the rest of the drawing at that stage, so 18u to 24u is the optimum), and gating the clamps by vss instead of by the other input gave 89.8 ns, since an open fuse then leaves ncom at 0.71 V instead of 0.87 V. Drawing the first halves without the generator's Metal2 over their strips, which coupled ncom to the grounded midpoints beside it, and spacing the ncom and nref tracks 2.1 um apart (6.2 fF of coupling at 0.6 um had cost 1.0 ns) gave 89.5 ns. Along the way a 0.03 um Metal2 sliver failed DRC, stripping the copies' Metal2 as well left their vss strips open in LVS, and fuse stubs narrower than their wires made each LEF pin the whole 48 um wire, which stubs 0.25 um wider than the wire on one side fixed.

The larger resistor strips for the calibration input (see The trimmed offset's tail) then took slow_cold to 90.20 ns with 3.75u x 57.6u strips, 90.06 ns with 3.5u x 53.76u and 90.97 ns with 5u x 76.8u, because each strip adds its kit capacitance at rtop, rcal and the midpoints and the way back from an open fuse has an 11 ns time constant, mostly the core's input pair. 5u strips also took the wire check to -5.8 ohm. 3.25u x 49.92u strips, with the copies drawn without Metal2 as well (nref's wiring from 37.3 to 24.7 fF, 0.34 ns), give 89.94 ns, inside the 90 ns aim by 0.06 ns.

The bias at the pin conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ibias from 9 to 11 uA, 1 pF on the ibias pin and 40 fF of wire on each input, the fifth cut's bias took 758, 693 and 849 ns at 9 uA (typ, slow_cold, fast_hot), against the 800 ns row, because pbias slews from vdd on the pin's current alone. The bias now precharges pbias for about 70 ns after pd falls. A replica diode XMqr, about five units strong, joins pbias through the switch XMqs, and the long NMOS XMqk sinks about 55 uA from it, so pbias lands within about 25 mV of its final value at every corner and pin current, and the diode settles the rest. The pulse comes from a 10 um PMOS (XMqd) charging a MOS capacitor (XMqc) into an inverter. The sink returns into pd, which is at vdd in power-down, so that every precharge device then has all its terminals at vdd and draws neither leakage nor gate current. bias_settle is now 560, 467 and 583 ns, each the worst of 9, 10 and 11 uA (extracted layout), and the block's power-down current at fast_hot fell from 40.2 to 35.5 nA, partly because the two pin switches went from 4u to 2u (they drop 11 mV at slow_cold).

The attempts on the way:

- A replica of one wide finger gave too little current in the kit's model (64u/1u gave less than 48u/1u). In fingers of 2.5 to 5 um, with a 1u/1u sink, the landing level at fast_hot sat 53 mV below slow_cold's, since the sink's current ratio between those corners was 1.48 (2.66 for 0.3u/0.13u). The long sink (2.2u/4u as drawn) tracked the replica within about 1.1 between fast_hot and slow_cold in the design trials, a figure not measured again on the final size.
- The sink returned to vss through two off devices leaked 1.3 nA at fast_hot (22 nA through one), so it now returns into pd.
- A delay NMOS with its gate at vdd drew about 6 nA/um² of gate current at fast_hot and took the power-down current to 71 nA. The delay device is a PMOS with its gate at vss.
- An enable driven through a resistor from pd was dragged from 1.32 to 0.43 V at the pd edge by the sink's gate, so there was no precharge (841 ns).
- The sink split into a long device and a switch raised the landing level by 30 to 50 mV at slow_cold.
- A delay from a 45 um device's own gate gave a pulse that hung on how the simulator split the channel charge at the pdb edge: 77 ns on the schematic, 208 ns extracted, and 709 ns of settling at fast_hot. A 10 um device with a separate capacitor replaced it.

The units stay 8u/4u. With 16u/8u units the bias took 1.59 us at fast_hot with this precharge (1.44 us with the replica and sink scaled up), and with 11.3u/5.65u, twice the area, 720 to 838 ns depending on the sink (schematic), over the 720 ns aim. The precharge draws 55 to 65 uA from the pd driver for about 70 ns, which bumps pd by 0.07 V.

The units' sources now take vdd from a Metal3 plate over the array with five cuts on each source strip, fed at the array's centre by a Metal4 strap. The wire check gives a fuse-over-reference drop of 11.6 uV at the hot maximum, -74 ppm at slow_cold's gm/Id, against -844 ppm before.

The trimmed offset's tail
~~~~~~~~~~~~~~~~~~~~~~~~~

The model's 99.9 % point of the trimmed offset was 2.45 mV at slow_cold on the fifth cut (``python3 -m etfuse.model --corner ss --seeds 2000``), against 2 mV, with a calibration input of 0.66 mV sigma from its 20 mismatch draws: 0.45 mV of bias branch mismatch and 0.35 mV of Rref against Rcal. We tried both shares.

- 16u/8u bias units, which would halve the mirror share, took 1.59 us to settle at fast_hot even with the precharge (1.44 us with the replica and sink scaled up), and 11.3u/5.65u units 720 to 838 ns (schematic), so the units stay 8u/4u.
- Larger resistor strips of the same 8.0 kohm: 3.25u x 49.92u is the largest that keeps front_settle within its 90 ns aim. Two strip pairs of 1000 draws at slow_cold, 20 uA, differ by 0.281, 0.212, 0.196, 0.182 and 0.134 mV sigma for 2.5, 3.25, 3.5, 3.75 and 5u strips, as one over the strips' scale.

Twenty draws leave about 16 % on each sigma, and any edit of an extracted netlist renumbers its devices, so the draws land on other devices and the model's figures move with no change of the design: adding the precharge's seven devices moved the core's offset sigma at slow_cold from 0.467 to 0.304 mV. The model's runs therefore take ``--draws`` (the bench's ``draws`` parameter), and the figures below use 100 draws at each corner, with the extracted blocks of this cut.

.. list-table:: The model with 100 mismatch draws, 2000 parts a corner (``python3 -m etfuse.model --corner C --seeds 2000 --draws 100``, extracted blocks of commit a87beb6)
   :header-rows: 1

   * - Figure
     - slow_cold
     - typ
     - fast_hot
   * - trim step (mV)
     - 1.152
     - 1.327
     - 1.569
   * - mirror share, sigma (mV)
     - 0.462
     - 0.376
     - 0.304
   * - resistor share, sigma (mV)
     - 0.200
     - 0.182
     - 0.187
   * - calibration input, sigma (mV)
     - 0.509
     - 0.439
     - 0.388
   * - trimmed offset, sigma (mV)
     - 0.625
     - 0.573
     - 0.531
   * - trimmed offset, 99.9 % point (mV)
     - 2.025
     - 1.784
     - 1.691
   * - trimmed offset, worst of 2000 (mV)
     - 2.117
     - 2.138
     - 1.894

With 20 draws the same netlists gave 2.064, 1.861 and 1.673 mV. The 99.9 % point is now under 2 mV at typ and fast_hot and 0.025 mV over it at slow_cold, where the step is smallest and the mirror share largest. The fifth cut's 2.45 mV at slow_cold came down by the resistor strips and by the draws, not by the mirror, whose share is the same 0.46 mV. The aim stays open in ``signoff/pending`` (trimmed_offset_999). What would close it is branch match, that is larger bias units with a precharge that still settles them, for example one sized for their gate load.

Plan figures that the seventh cut shows wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The plan's front end has 72u/0.13u second halves and Rref and Rcal of 2.5 x 77 um. They are now 18u/0.13u and two strips of 3.25 x 49.92 um each, for the settling and the resistor share above, and the clamps are gated by vss.
- The plan's bias has 16u/8u units. They stay 8u/4u, since 16u/8u took 1.59 us to settle even with the precharge, so the plan's branch match of 0.1 % sigma is about 0.2 %.
- The plan review put the fifth cut's bias source wiring at -770 ppm. Our wire check gave -844 ppm at slow_cold's gm/Id on that drawing. The redrawn bias gives -74 ppm.
- The plan review found the fuse thresholds 94 to 205 ohm high on the fifth cut's front end. Our wire check gave 194 to 259 ohm at 125 C and the metal's maximum with 20 ohm a cut, and 99 to 138 ohm at the typical sheet with 9 ohm a cut.
- bias_settle at its pin conditions runs three currents and takes about three times its former CPU (40 to 46 s a corner).

The verify deck with the precharged bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit a87beb6 passed every configuration but etfuse64, whose verify deck stopped at typ with "timestep too small" at 5.15 us, during the weak pulse, with a step of 6.25e-21 s and no recorded cause. The deck had run at every corner before the bias gained its precharge, and nothing else in its netlist changed. abstol 1e-11, which carried the array deck past its stops, carried typ, slow_cold, fast_hot and slow_hot through but stopped sf_cold at 9.85 us, and rshunt 1e9 stopped sf_cold at 4.05 us. reltol 4e-4 in place of 5e-4 ran through at typ and sf_cold with the default abstol and with abstol 1e-11 (``signoff sim`` of each variant on the extracted bias and core). With abstol 1e-11 it then stopped fast_hot at 2.35 us, while with the default abstol it ran through at all five corners, prog_ok 0 at each as before, so the deck now runs reltol 4e-4. Its CPU rises by the iterations that the tighter tolerance takes.

etfuse64: the program path, eighth cut
---------------------------------------

The program path now holds the plan's current window with a current-limited Pc, runs every 3.3 V device at its rated length with vqps at 3.0 to 3.3 V, and holds itself off from vqps alone at any ramp rate. A column's Pc (1000u/1u) is the output of an hv PMOS mirror whose 10u/1u diode takes 130 uA while the column is programmed: a quarter bias unit (2u/4u on pbias, 2.5 uA) switched by colp feeds a thin-oxide NMOS mirror of 52:1, and an hv NMOS with colp on its gate passes that current into the diode and keeps the thin-oxide sink below vdd - VT. While the column is not programmed a 2u/0.5u hv PMOS pulls Pc's gate up to vqps itself, and with vdd at 0 V there is no reference current at all. vmax feeds only wells. Every level shifter runs on vqps with its wells on vmax, so a slow vqps ramp through vdd no longer leaves the shifters on a well that sits 0.5 to 0.65 V below the supply. The cell is Mp 160u/0.6u and Mr 56u/0.65u, Mi is 480u/0.6u and the well switch 20u/0.5u.

The entries below are the failures met on the way, with their cause and the fix. Figures are from single schematic runs (``signoff sim``) at the named corner, unless they say otherwise.

Level shifter overshoot past the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vqps at 3.3 V, every off device whose gate and drain sit on opposite rails sees exactly the 3.3 V rating, so any kick past a rail breaks it. The first shifter on vqps (kit buffer edges straight on the hv NMOS gates) took its latch nodes 0.4 V past vss and vq at each edge, and the row driver's latch PMOS saw 3.79 V at typ. Three changes were tried in turn. Pull-down gates that turn on fast and off slowly (3.57 V) still kicked the high node up through the NMOS gate-drain capacitance. Both gates switched together through long inverters (3.72 V) let the released node float while the other side swung. Current-starved inverters with their limiters on the rail side shared their channel charge with the gate node, which fell 0.7 V in 0.5 ns. The shifter now has its pull-downs under hv cascodes with their gates on vdd, so the 3.3 V swing stays off the pull-down gates, and each pull-down gate rises through a 0.3u/0.3u PMOS and falls over about 20 ns through a 0.15u/10u limiter next to the gate, with a 4u/1u gate capacitor. The latch nodes now stay within 3 to 7 mV of the rails (shifter alone, typ, sf_cold and fast_hot).

A 0.15u/40u limiter was tried first for the slow fall. The kit's low-voltage NMOS at that length gave a gate node that sat at 0.39 V with its switch on and no current, so the limiters stay at 10 um.

bl below vss as vdd ramps down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vdd ramping down and vqps present, Mi's gate pulled a floating bl about 70 mV below vss, and an off Pc with its gate at vqps saw 3.37 V from its drain. Each column now has a second 1u/1u bl pull-down driven from its shifter's vdd detector, which holds bl while vdd is missing. What is left is set by edge kicks of tens of mV on bl at the end of a read and on Pc's gate as another column's pulse starts, so the largest stress at the 3.3 V corners is 3.35 V, on Pc of column 7 (see "The 3.3 V rating with vqps at 3.3 V" below).

The pulse's edge above 20 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

As Mp turns on, bl falls from vqps by about 2.3 V in tens of ns, and Pc's gate-drain capacitance pulls its gate down with it, so the current overshoots its mirror value at the edge. With a reference of 150 uA the near fuse at 50 ohm reached 20.4 mA at ff, 1.32 V, -40 C. The reference is now 130 uA, and the edge peaks at 19.4 mA there.

A short copy of the bias unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reference copy was 2u/1u, a bias unit's W/L at a sixteenth of its gate area. It gave about 18 % less than a unit at slow_hot, so Pc's gate sat 0.1 V lower and the far fuse got 10.66 mA. The copy is now 2u/4u at the unit's length, a quarter unit.

Pattern leakage from the larger Mp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Mp at 160u leaks 1.7 nA at fast_hot from an intact cell's f at bl's level, nearly all through its channel (2 pA through its junction), and the pattern_leakage bench moved the threshold by 0.118 mV against 0.08 mV. Mp's source now sits on a program return of its own, which two 300u footers hold at vss while a column is programmed and a weak PMOS holds at vdd otherwise. An off Mp then has its f as its source and a gate 0.16 V below it, and the shift is 0.026 mV (leakage bench, fast_hot). Mr's sources have their own read return of 4 um lines and trunks, whose mean the legs copy.

The footers' edges
~~~~~~~~~~~~~~~~~~

The return's first footers switched in a few ns, and moving every Mp source by vdd at once kicked the wlp lines 0.24 V below vss, with 3.53 V across the row driver's output PMOS. The footers now turn on over about 100 ns and the pull-up is weak. At the end of a pulse the footers released the return while wlp was still falling, since wlp's fall is slow on purpose, and the tail of the pulse current charged the return and ran back through the row's other fuses at 96 to 107 uA at fast_hot. The footers now turn off over several hundred ns.

Operating points at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first operating points with vqps at 3.0 or 3.3 V failed at slow_cold and sf_cold after gmin and source stepping, in the program deck and in the operating-point decks (path_match, margin with vqps present), with or without node sets for the latches, rshunt down to 1e8 or more source steps. Each shifter's cascode source (m1, m2) floated on subthreshold currents alone while its pull-down was off. A 0.3u/0.13u PMOS now pulls each cascode source to vdd while its pull-down's gate is low, which draws no static current, and a path_match sample that failed at slow_cold then converged by gmin stepping. The program deck also brings vqps up from 0 V in a 2 us ramp with vdd present before its pulses, and its DC sweep is one sweep of a bench variable that takes vqps up and then vdd down, since from 0 V its operating points converged before the pull-ups were in. rshunt is 1e10 in the operating-point decks, as in the array decks.

The pull-ups did not carry every case. In the CI run of commit c48d81d, 5 of the 20 path_match seeds at slow_cold and the margin deck's case with vqps present at sf_cold still failed at node vmax, after gmin and source stepping and the transient fallback, and in seed 1 two of the three operating points converged only through the fallback; the seeds at slow_cold that converged took 280 to 440 s of wall time each in that run. The operating-point decks (path_match, margin) now reach each point with vqps present as the last step of a DC sweep of vqps from 0 V in 30 steps with vdd present, so that each step starts from the one before, and check that the sweep ended at the level. With it, seed 4 at slow_cold, which had failed, gave 0.0167 mV, and seeds 1 and 2 gave the offsets of the direct operating points within 0.03 uV (signoff sim, path_match at slow_cold with 4 samples, about 40 s a seed); the margin deck at sf_cold gave every margin error at most 0.009 % and both inputs at most 171.2 mV. The array and verify decks ramp vqps from 0 V over their first microsecond with vdd present, for the same reason: with vqps at its level in the operating point, the array deck's initial operating point failed at typ after every fallback.

The path_match deck also sets reltol 1e-6 for its node voltages. With the default of 1e-3, ops that needed source stepping left up to about 0.2 mV on ncom, and 15 of 20 seeds at slow_cold gave 0.27 mV sigma of the offset, against 0.06 mV from the devices' own mismatch (Sa 0.054 mV, Mr 0.023 mV, Mi 0.007 mV at slow_cold, from each drop's slope against its gate voltage and the kit's mismatch coefficients).

Mi's drop at slow_cold
~~~~~~~~~~~~~~~~~~~~~~

At the rated 0.6 um, Mi at 240u dropped 2.8 mV at 20 uA at slow_cold (1.8 mV at 0.45 um), near weak inversion with its gate at 1.08 V. Mi and its copies are now 480u/0.6u, 1.4 mV, which also halves its share of the read path's drop that the margin modes scale.

The 3.3 V rating with vqps at 3.3 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

hv_stress stays unmet at typ, fast_hot and sf_cold, the corners with vqps at 3.3 V, at about 3.35 V, and is met at slow_cold and slow_hot (about 3.05 to 3.2 V with vqps at 3.0 V). At 3.3 V every off Pc of a column that is not programmed has its gate at vqps and its drain at vss, and every off Mp of the programmed row has its gate at vqps and its f at vss, each at exactly the rating, so any kick of a few tens of mV on bl, f, wlp or Pc's gate at an edge shows in the row. The attempts are the shifter changes above (3.79, 3.57, 3.72 and 3.44 V at typ), the cascoded shifter (3.37 V) and the second bl pull-down (3.35 V). Holding unselected bl above vss would pass current through the programmed row's other cells, and an off Pc gate below vqps raises its leakage by three decades (the plan review's 18 nA to 3.3 uA), so the remaining margin has to come from vqps itself, for example a supply window that stops about 50 mV below the rating.

Plan figures that the eighth cut shows wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The plan's cell has Mp of about 80u/0.45u and Mr of about 40u/0.45u, and its column Pc of about 200u and Mi of about 120u/0.45u. They are now Mp 160u/0.6u, Mr 56u/0.65u, Pc 1000u/1u as a mirror output and Mi 480u/0.6u.
- The plan's example mirror runs at 150 uA. At 150 uA the pulse's edge reaches 20.4 mA at ff, 1.32 V, -40 C, so the reference is 130 uA.
- The plan's single-device check gave 11.45 mA at slow_hot with 200 ohm. With the floor plan's wires, 50 vias at each change of layer and 67 contacts at each end of the link, hot, the far fuse gets 10.7 mA there, and program_current holds with 4.94 us of the 5 us pulse at 10 mA or more.
- The plan suggests a source line near bl's level for the unselected rows. Mp's program return is held at vdd instead, which needs no reference level and turns an off Mp's gate 0.16 V below its source.
- The plan says that with vqps at 3.3 V every gate swings within the rating. Rail to rail is exactly the rating, and edge kicks of tens of mV take an off Pc over it (hv_stress, above).

The array and verify decks at the first program pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit c48d81d the array deck stopped with "timestep too small" at typ (at its initial timepoint) and at sf_cold (3.7235 us, 23 ns after col_prog of column 7 rose), and the verify deck at sf_cold (3.825 us, as wlp rose), with no recorded cause. The same decks had run through at typ and slow_hot on the cut before the footers' slow edges, the cascode-source pull-ups, Mi at 480u and the 130 uA reference, with prog_ok 1, no wrong bit and valid at 17.90 us. Runs of the stopped decks made while the CI run went on: the verify deck at sf_cold with reltol 3e-4 stopped again; the array deck at typ to 4.3 us with reltol 3e-4 and abstol 1e-11, and with the footers' gate driven by a 2u/0.13u PMOS, each stopped at the initial timepoint of the sizing run, and with reltol 4e-4 and the default abstol it passed the sizing run, but was not run to the end. These stops are taken up below.

The stops at sf_cold came from the shifters' latch. With its PMOS at 0.5u/0.5u, the cascoded pull-down, whose gates sit at vdd (1.08 V there), could not overcome the PMOS with its gate at vss and 3.3 V across it: when a row's wlp turned on, its outb fell only to 2.6 V and stalled, and the latch flipped only when the other side's pull-down let go, 25 ns after the input, in one regeneration driven by a barely-on PMOS (a save-all rerun of the verify deck at sf_cold to 3.83 us, in which the stall showed and the run went through; the faulted program deck stopped the same way at 13.52 us, 23 ns after column 0's col_prog fell). The shifter alone showed the same stall at slow_cold (2.08 V) and slow_hot (1.56 V). The latch PMOS are now 0.5u/1u: the falling side is below 0.7 V 8 ns after the input at sf_cold and below 0.12 V at the other corners and at ff, -40 C, the output edges take 9 to 22 ns, and the latch nodes go at most 7 mV below vss (2 mV at 0.5u) and, as before, at most 18 mV above vq (shifter alone with its row driver and 200 fF on wlp, a scratch deck). With them, the verify deck ran through at all five corners with prog_ok 0 and the pulse above 8 mA for 1.01 us, the program deck at all five corners and at fast_hot, -40 C, and the faulted program deck at sf_cold (peak 40.9 mA); hv_stress is unchanged to within 2 mV (3.340 V at typ, 3.352 V at fast_hot, 3.372 V at sf_cold; signoff sim). The array deck at typ gave prog_ok 1, no wrong bit, the weak fuse's bit 1 and valid at 17.90 us. The array deck ran through at typ, slow_cold, fast_hot and slow_hot, but stopped at sf_cold at 16.7511 us, in the read, as a rising clock edge reached the strobe's kit clock gate (sg13g2_lgcp_1), with no recorded cause; a save-all rerun from 16.55 us went through that edge with steps no shorter than 2 ps. The same stop at the same time came with minbreak 1p and with a 2 ns print step. reltol 4e-4 carried sf_cold through and stopped typ at 5.05 us. A largest step of 4 ns in place of 5 ns in the main run carried every corner through (signoff sim at each corner: prog_ok 1 with the pulse above 8 mA for 1.006 to 1.008 us, no wrong bit, the weak fuse's bit 1, valid at 17.90 us). These stops move with any change of the deck's settings, so the array deck stays fragile at its clock edges, and each change to the array or its settings needs the deck run at all five corners before it lands.

The CI run of commit 30d8a0c then failed on time alone. The array runs at sf_cold, slow_cold and slow_hot passed (prog_ok 1, no wrong bit, valid at 17.90 us), but those at typ and fast_hot had not finished after the bench's 60-minute time-out: with etfuse's and etfuse64's configurations each keeping eight simulations going on the 8 cores, an array run got a little over half a core for its 1,982 s of CPU (about 66 s a simulated microsecond at the 4 ns largest step, against 43 s in the CI run of commit f914021). The array bench's time-out is now 120 minutes, which has not been through a CI run here; ``signoff run signoff/etfuse64.toml`` alone on commit 1387412, in the clean clone of that CI run, gave SIGNOFF OPEN in 42 minutes, with 26 of 27 rows met (hv_stress open), the array at all five corners and the three faults caught. Running etfuse's configuration at a lower priority was considered and left out: while etfuse64 keeps the 8 cores busy for its first 40 minutes, etfuse's longer runs (up to 133 s of CPU a trip sample) would get about a tenth of a core and could pass their own time-outs.

One set of logic scripts
~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench script, the reset test and the flow configuration now take the controller's name (``tb/logic_bench.sh etfuse64_ctrl``, ``tb/reset_test.sh etfuse64_ctrl``, ``flow/config.mk`` through ``flow/run.sh``), and the testbenches share their clock, comparator model, check counter and pin declarations through include files in ``tb/``. etfuse64's controller gates wlp and col_prog with the prog_en pin, raises prog_done with prog_ok 0 when program mode's calibration ends (19 cycles after reset release, 9 with trim_ovr), takes a prog_go only if it rose after prog_done did, and gives prog_ok only without cal_err. Its logic bench forces power-up states with one wlp and one col_prog bit high under prog_en low and high, and gave 0 failures of 909 checks. The flow gives the controller 985 cells, 4.127 ns of setup slack, 0.099 ns of hold slack and 64.6 uA while reading.

etfuse64: within the rating, and safe for a tester, ninth cut
-------------------------------------------------------------

The ninth cut keeps vqps at 3.0 to 3.2 V, 100 mV under the 3.3 V devices' rating, and holds the program current's window over ibias's range and the reference chain's mismatch. The controller enforces the four-phase program handshake and synchronises prog_en. The entries below are the failures met on the way, with their cause and fix. Figures are from single schematic runs (``signoff sim``) at the named corner, unless they say otherwise.

The pulse's edge above the steady current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With fuse 0's pulse at ibias 11 uA, the edge still peaked 7 to 25 % above the steady current: 19.13 against 15.22 mA at ff, 1.32 V, -40 C with the eighth cut's sizes and 10 uA. col_prog leads wlp by a cycle, so Pc charged bl to vqps with no load, and when Mp turned on bl fell onto Pc. Pc's gate-drain capacitance then pulled its gate down and raised its source-gate voltage by 36 mV at the peak.

A slower wlp did not cure it. With the row driver's output PMOS at 0.5u/3u, wlp took 0.98 us to reach vqps at sf_cold (the row's limit is 1 us), and the edge was still 7 % high at ff, -40 C and 8.5 % at sf_cold. Mp's current overtakes Pc's within a narrow band of its gate voltage, so bl fell 2 V in about 20 ns whatever wlp's slope.

The fix turns the column's reference on a few hundred ns after colp, through a slow fall of colpn (a 0.15u/10u pull-down into an 8u/6u gate capacitor), and off at once. Mp then conducts before Pc does, so bl rises from vss to its operating level and the peak equals the steady current within 5 uA at every corner. The output PMOS went back to 1u/1u (wlp within 50 mV of vqps in 0.18 us at sf_cold).

The first version of the delay was two 0.15u/10u devices in series. The node between them was left floating whenever both were off, and the simulator took it to 8.4 V, which the thin-oxide figure then reported as 9.2 V. One long device has no such node.

The window's low end, and 13 or 14 units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 13 units of reference (130 uA) the window bench gave fuse 63 10.21 mA three sigma below its mean at slow_hot and 9 uA (0.084 mA sigma), only 0.2 mA over the 10 mA it needs, and fuse 0 17.95 mA three sigma above its mean at ff, -40 C and 11 uA. With 14 units the ends were 10.41 and 19.4 mA (0.59 mA sigma at the high end). The reference is now 13.5 units (135 uA, a 54:1 mirror), which gave 10.31 and 18.7 mA (0.072 and 0.57 mA sigma).

Measuring the window
~~~~~~~~~~~~~~~~~~~~

The window is a bench of its own, since the program bench has no mismatch and takes about 200 s a run. On the whole array, DC sweeps of vqps with the column selected failed to converge once mismatch was drawn (gmin and source stepping at most points at slow_hot, over 6 minutes a seed), and a sweep that selects the column within it flips a level shifter's latch. A 3.5 us transient of the whole array took 53 s a seed. The bench now holds each fuse with its own column, row driver and bench bias and its program path's wires lumped from the array's model, which ``spice/array64.py`` writes beside the array (``wires_far``, ``wires_near``, metal with its temperature coefficient and cuts apart). Its 2 us transient takes 4.4 s a seed.

A blowing link in the program bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stress in a pulse whose link blows was first taken in the program bench, with fuse 0's blow on. At 11 uA the transient stopped at the blow ("timestep too small", node vqps) at sf_cold (9.553 us) and at ff, 1.32 V, -40 C (9.537 us). The program bench keeps both blows off, and the verify deck, whose fuse 0 blows to 10 kohm, now prints the 3.3 V stress of column 0, its cells and row 0's driver over its run.

The read's edges
~~~~~~~~~~~~~~~~

With the eighth cut's sub-ns wlr edges a read pushes 0.24 to 0.26 mA through the row's links for under a nanosecond. Mr's channel charge, about 0.15 pC, is drawn through the link from the large capacitance of bl. A first try gave the wlr driver a weak output stage of 1u/1u and 0.5u/1u. Its edges took tens of ns, and with the read counted the largest current through a fuse was 92 uA at ff, -40 C and 77 uA at fast_hot, at the read's falling edges, and 80 uA at slow_hot through fuse 56 as row 7's read starts 0.5 us after column 0's pulse. But the array deck then stopped with "timestep too small" in its reads, 1 ns after a rising clock edge, at typ (24.151 us) and sf_cold (17.551 us), and at sf_cold with a 3 ns step (7.851 us) and with reltol 4e-4 and a 3 ns step (4.751 us).

The second try keeps the eighth cut's buffer and puts an rppd resistor of 0.5u x 18u between it and the line, so the row's eight Mr gates charge through it. At the far cell wlr takes 23 ns (10 to 90 %) to rise and 15.5 ns to fall at typ, and 21 and 14.6 ns at slow_cold. bl7 then goes only 0.6 mV below vss in a read, where it went 46 mV below.

We slowed csel too, first with a rhigh resistor of 0.5u x 26u into the T-switch's gates (23 to 32 ns), then with a PMOS that turns the switch on at once and the resistor for its turn-off alone, with the bl pull-down keyed on the slow gate. Each way the array deck read every fuse 6 mV above the threshold as 0 at slow_hot (16 bits). The column just read turns off over tens of ns while the next one turns on, so ifus goes into the intact fuse just read for that time, and the next column's bl has that much less of its 150 ns to settle. At slow_hot the fast edges already leave bl about 2 mV short of its final value at the strobe (bl1 at 184.4 mV at the strobe and 185.6 mV 40 ns later, tail time constant about 45 ns, array deck of commit 1e5d911 with its bl saved). The T-switch's edges therefore stay fast. Their channel charge goes mostly through the fuse just read, and with wlr slow the read's largest current through a fuse is 90 uA at ff, -40 C (fuse 63 at the end of its own read, program bench). program_disturb now counts the read.

While the resistor was in the column, its instance name repeated that of the reference's switch (XRs), and ngspice took both without a warning.

The array and verify decks at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the slow wlr edges and the 8u/1u pull-down, the array deck stopped with "timestep too small" at sf_cold (9.90087 us, 0.87 ns into a falling clock edge after a strobe of the verify) and at slow_cold (11.451 us), and the verify deck at slow_cold (2.851 us), each with a step of 6.25e-21 s or less and no recorded cause. A 4u/1u pull-down stopped the array deck at sf_cold (16.251 us) and slow_cold (2.451 us). The same sf_cold stop at 9.90087 us came with three other variants of the column, so it follows the latch's state at that strobe more than any one element. A capacitor on every node (``cshunt`` 1e-18) stopped the slow_cold run without a message. With the XSPICE devices at ngspice's own truncation tolerance (``set xtrtol=1``) the array deck ran through at sf_cold, slow_cold and slow_hot and the verify deck at sf_cold, slow_cold and slow_hot, and a charge tolerance of 1e-16 was not run to the end. The two decks now set it in their control blocks when vdd is under 1.1 V (``.csparam supply``). The array runs at sf_cold and slow_cold gave the same decisions as in the CI run of commit 1e5d911 (every bit right, fuse 62 at 1, code 16, prog_ok 1, power_up 17.90 us) and took about 1.6 times the CPU of a run at the configuration's 7.

To cut that cost we ran the decks of the CI run of commit a836146 again with a truncation tolerance of 3 at the 1.08 V corners. The verify deck ran through at sf_cold, slow_cold and slow_hot in 430 to 476 s, with prog_ok 0 and its hv stress as before. The array deck stopped at slow_cold in its main run, 645 s in, without a message from ngspice (the bench's own "the transient stopped before its end"), and its sf_cold and slow_hot runs had not finished when this was written. The decks kept 1 for that CI run.

The 1.08 V corners' tolerances, second pass
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The truncation tolerance of 1 took the three 1.08 V array runs to 2,957 to 3,188 s and the verify runs to 764 to 849 s in the CI run of commit a836146. On the decks of that run, at each 1.08 V corner alone (runs by hand, with other runs beside them):

- verify at a tolerance of 3 ran through at sf_cold, slow_cold and slow_hot with 11,428 to 12,068 time points against 15,738 to 16,567 at 1, prog_ok 0 at each, the time above 8 mA within 0.3 ns and the hv stress and bl within 0.04 mV of the run at 1. The verify deck now runs at 3 when vdd is under 1.1 V.
- the array at slow_hot had run through at the configuration's 7 in the trial of the 8u/1u pull-down (25,066 time points against 47,129 at 1 in CI), with every bit right, code 16, prog_ok 1 and power_up 17.90 us.
- the array at 2 ran through at sf_cold (40,330 time points against 49,949 at 1) and slow_cold (39,989 against 49,996), with the same decisions as at 1 (every bit right, fuse 62 at 1, code 16, prog_ok 1, power_up 17.90 us), the time above 8 mA within 0.05 ns and the read current within 0.013 uA; at 3 it ran through at sf_cold (35,062) and stopped at slow_cold.

The array deck now runs at 2 at the two cold 1.08 V corners, keyed on vdd under 1.1 V and on the deck's temperature (``$temp``, which a control block reads before any analysis), and at 7 at slow_hot, typ and fast_hot. With the committed decks, ``signoff sim`` of the array bench met every row at the five corners and the verify bench at the three 1.08 V corners (figures in the README from the CI run).

We also ran the array deck at reltol 1e-3, ngspice's default, in place of 5e-4. Over a main run cut to 6 us at typ it took 149 s against 182 s. Whole runs at typ and fast_hot gave the same decisions with a fifth fewer time points, but at slow_hot the calibration ended at code 15 instead of 16 and fuse 15, a fuse 6 mV above the threshold, read 0. The deck keeps 5e-4 (see The P fuses at the slow corners).

The P fuses at the slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At reltol 1e-3 the array deck's calibration at slow_hot ended at code 15 instead of 16, and fuse 15, a fuse 6 mV above the threshold, read 0 (see above); it did the same with ``MALLOC_PERTURB_`` set (next section). So we reran this cut's deck at slow_hot and slow_cold with ncom, nref and the strobe saved and took ncom - nref 5 ns before each strobe against its value at the calibration's last trial. At slow_hot (every bit right, code 16) every P fuse stood at +2.97 to +3.01 mV and every M fuse at -4.89 to -4.95 mV, where settled values of +6 and -6 mV were sized. At slow_cold (code 16) the P fuses stood at +3.34 to +3.37 mV and the M fuses at -4.59 to -4.65 mV. That run read fuse 21, a P fuse, as 0 without ``MALLOC_PERTURB_`` and every bit right with it, with the same 39,989 time points as the deck without the saved vectors, so that misread was d_cosim's, not the margin's.

At slow_hot a P fuse read right after an intact one rose from -8.3 mV at 60 ns before its strobe to -1.8, +1.5 and +3.0 mV at 40, 20 and 5 ns before it, 1.45 mV in the last 15 ns, a tail of about 30 ns. ncom starts from the intact fuse's 11 mV, and the P fuse's own bl from vss, where its cell holds it while its column is not selected, and bl charges through the link's 9.3 kohm into about 3 pF of bl, Mi and Pc. An M fuse, read right after a blown one, comes down from ncom's 778 mV and stands about 0.8 mV above its settled value at the strobe. About 2.4 mV of the P fuses' 6 mV goes to settling at slow_hot (from the tail's rate, the settled value is about +5.4 mV), and a one-code move of the calibration, as at reltol 1e-3, takes a P fuse over the threshold. The deck has no mismatch, so a part's trimmed offset and the calibration's residue come on top. The specification's 6 mV margin at every corner is not held at the slow corners (``signoff/pending``, etfuse64_read_settling).

Two ways out for the next cut, neither built: a calibration whose trials start the leg from vss as a read starts its column, so that the same settling loss enters the calibrated threshold (two steps a trial, about 1 us more to valid), or a precharge of the selected bl near the threshold at each select. Both change the plan's read sequence or the column and need the plan review first.

Runs that follow the deck's text
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck of the CI run of commit a836146 at slow_cold, run again unchanged, gave that run's 49,996 time points and every bit right. The same deck with ``rusage all``, a failing ``let`` and a short ``write`` added after its main run gave 49,974 time points and fuse 27 at 0, twice, and with the ``write`` line made longer it gave 49,996 and every bit right again. Nothing before the main run's end differs between these decks. A valgrind memcheck of the first 1.25 us of that deck at slow_cold found 224 errors in two contexts, both conditional jumps in d_cosim's output stage (``digital.cm``) on values from the model's event storage, which d_cosim allocates at its start and, in its source as we read it in the ngspice repository, compares with each new output before it writes that output there. An output whose first change equals what that memory held would then not be passed on. We did not find which output or event makes the two decks part, and no other code was flagged over those 1.25 us.

The clean-clone CI run of commit 2828b23, whose etfuse benches had not changed, then failed etfuse's offset_trimmed row: at slow_cold, sample 5 of the trip bench read its fuses 4 to 7 at about 497 mV in all three of its runs, as open fuses read, whatever margin each was asked for, so the bisection ran off to -1240 mV and the runner refused the request. Its first run's deck, run again by hand in its own folder, read those fuses at 0.69 to 1.29 mV as asked, and run again under CI's environment (``env -i`` with CI's variables) it read them at 497 mV again: the run follows the process's memory, not the circuit. With ``MALLOC_PERTURB_=85``, glibc fills fresh memory with 0xaa and freed memory with 0x55, and neither pattern is a value that d_cosim's outputs take. Under CI's environment with it set, the deck read the four fuses at exactly the margins of the run by hand. With it, the array deck at slow_cold with ncom, nref and the strobe saved also gave the 39,989 time points of the same deck without them and every bit right, where without it the saved vectors had moved it to 39,952 points and fuse 21 at 0, and the slow_cold deck of commit a836146 with the three commands added gave the unchanged deck's 49,996 points and every bit right. The Makefile and ``.ci/run`` now export it for every tool that they start, and the project's deck runner sets it for its own ngspice runs (``etfuse/spice.py``, with a test).

A column's bl after its pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the read counted, the program bench gave 145 uA at slow_hot through fuse 56 as row 7's read started 0.5 us after column 0's pulse. bl0 stands near vqps when col_prog falls, and the 1u/1u pull-down had it only down to 0.68 V 0.5 us later, so Mr of fuse 56 pulled the rest through its link. The pull-down is now 8u/1u, and the legs' off copies follow it. As bl comes down, the cells' f nodes follow it through their links at well under a microamp. The largest disturb at slow_hot is then 33 uA.

A prog_en low in the program bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A low on prog_en ends a pulse at the pins at once, with wlp and col_prog falling together through the controller's output gates, before the synchroniser ends it in order. The program bench's second pulse (fuse 0 at 11 uA, the largest current) now ends that way, and the first ends in the controller's order, with wlp a cycle before col_prog. Every row of the bench holds with it at the five corners.

The verify deck's solver
~~~~~~~~~~~~~~~~~~~~~~~~

KLU runs the verify deck through at the five corners with the sparse solver's figures and 27 % less CPU (2,057 s against 2,816 s over the five corners, on the eighth cut's column). With the slower wlr edges tried in this cut (see above), the deck stopped with "timestep too small" at sf_cold at 5.2511 us, 1 ns after a rising clock edge, with KLU and with the sparse solver alike, and at 1.95 us with KLU and abstol 1e-11. The sparse solver with abstol 1e-11 ran it through at the five corners then. Once the eighth cut's wlr edges were back, that setting stopped it at slow_cold at 9.4511 us in the CI run of commit 531ef79, while KLU, the sparse solver without abstol 1e-11 and reltol 3e-4 with abstol 1e-11 all ran through (the last tried at slow_cold and sf_cold only), with the same figures. The deck runs with KLU.

Sweeps one step short at 3.2 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vqps at 3.2 V, path_match at fast_hot failed with "the sweep of vqps ended away from its level". The step was vq_stop / 30, passed through ``$&``, which keeps six digits (0.106667), so thirty steps overshot 3.2 V and the sweep stopped one step short. path_match and margin64 now sweep in plain 0.1 V steps. margin64's first sweep gave only what its vq=0 operating point gives, so the bench copies are read there (3 to 11 s a run), and path_match's second sweep, which repeated its first, is gone (38 to 25 s a seed at slow_cold), with every figure unchanged to 0.1 nV on three seeds at slow_cold and fast_hot.

The limiters' sources
~~~~~~~~~~~~~~~~~~~~~

1u/1u MOS capacitors on the level shifters' dni and dnj took the worst thin-oxide stress at fast_hot from 1.441 to 1.415 V (xnlj of a row driver).

Plan figures that the ninth cut shows wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The plan's column reference is 13 ibias. Over 20 seeds the three-sigma low end at slow_hot and 9 uA then lies 0.2 mA above 10 mA, so the reference is 13.5 ibias.
- The plan counts 63.7 uA of controller current while reading. The handshake's and prog_en's flops take it to 65.9 uA in the flow's power report (79.1 uW at 1.2 V and 10 MHz).
- The plan quotes the array run as 2,000 s of one core on the schematic. Its runs took 1,386 s each in the review's CI run, and the machine's speed sets which.
- The plan asks for csel edges of tens of ns beside wlr's. A slow turn-off of the T-switch overlaps the next column's turn-on and costs the read its settling at slow_hot, where bl is already about 2 mV short at the strobe (see The read's edges), so csel's edges stay fast and the read's largest current through a fuse is 90 uA at ff, 1.32 V, -40 C.
- The plan's CPU budget of 0.9 of commit 00757d0's run and 50 minutes, scaled by the unit, does not hold once the array and verify decks run at trtol 1 at the 1.08 V corners. The CI run of commit a836146 took 763.7 units (30,427 s with a unit of 39.84 s) and 71.3 minutes, against 633.6 units and 66.1 minutes (``signoff/pending``, ci_cpu). With the tolerances of the second pass the CI run of commit 9e2ef3f took 690.3 units (19,148 s with a unit of 27.74 s) and 42.6 minutes, against 633.6 units and 46.0 minutes, and that of commit 92e4827, with the same figures, 668.8 units (21,071 s, unit 31.51 s) and 46.5 minutes against 52.2: the time holds, the CPU is still 6 to 9 % over.

etfuse64: the read's settling, tenth cut
----------------------------------------

A normal read now starts with ncom tied to nref for the first half-cycle of its step, Mi and its copies are half as wide, and two clamps keep a blown read's ncom low. The figures below come from the readtrip bench (``signoff sim signoff/etfuse64.toml readtrip``), which holds etfuse's extracted core and bias, the reference and legs, the column under test with its eight cells and the column read before it with its own eight, on the schematic. Its sources give the controller's edges, the strobe and the equaliser's drive come through the top's kit cells, and the code comes from a search on leg 8 as the controller makes it. The bench bisects the link at which the column flips after an intact and after a 50 kohm neighbour, and against reads of the same column kept selected from the read before without the equaliser, and gives each shift in mV at the read's current.

The read after an intact neighbour
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the ninth cut's read path the trip moved by 4.79 mV after an intact neighbour and by 0.21 mV after a 50 kohm one at slow_hot. At the trip, ncom - nref was -5.6 mV as Seq opened and +1.5 mV at the strobe, against -0.4 mV settled. After an intact fuse ncom's side sits near 10 mV and the new column's bl at vss, and the path's 3.3 to 3.6 pF charges through the 9.3 kohm link with about 32 ns to go at Seq's opening. After a blown fuse ncom's side comes down from 0.8 V, and its charge nearly fills the new bl.

Mi at 240u alone took the shifts to 1.49 and 0.42 mV. Tying ncom to nref for the first 50 ns of the step, with Mi at 480u, took the first to 0.63 mV but the second to 2.66 mV, and more capacitance on nref (0.6 and 0.9 pF) changed neither. A 12 kohm neighbour, whose read holds ncom near 0.25 V, gave -0.33 mV. So the blown neighbour's 0.8 V was the cause, and PMOS clamps from ncom and nref to vss with their gates at vss and their wells on their sources now hold it near 0.5 V. 2u/0.5u clamps gave 1.38 mV after the 50 kohm neighbour with Mi at 240u, 4u/0.3u gave 0.52 mV. With all three changes the shifts are 0.19 to 0.55 mV at the five corners (README), under the plan's 1 mV and over its 0.5 mV goal at the two ss corners (``signoff/pending``, read_settling_goal).

The equaliser's drive is a kit flop that takes cmp_en on the clock's rising edge and a NOR with the clock. A clock gate on the falling edge would take cmp_en on the edge at which cmp_en itself changes.

What the clamps leave
~~~~~~~~~~~~~~~~~~~~~

With the clamps, pbias still rises about 17 mV while a blown fuse is read and falls 16 mV below its value as the next read starts, and recovers over a few hundred ns. It follows the preamp's output, which swings once Seq opens on a large input, through the trim DAC's long units. 20 pF on pbias in the bench made the shift after a 50 kohm neighbour worse (1.91 against 1.27 mV with Mi at 480u), as pbias then recovers more slowly. The DAC's share grows with the distance of the code from 16: with 8 mV of input offset put in front of the core at slow_hot, the search ended at code 10 or 21 and the shift after a 50 kohm neighbour was 0.91 or 0.30 mV, against 0.55 mV at code 16 (runs by hand of the bench's deck). The ends of the code range, open and marginal neighbours, and the clamps' loading of ncom at fast_hot are not yet run (``signoff/pending``, etfuse64_read_settling_cases).

Mi at 240u drops 2.8 mV at 20 uA at slow_cold, which its copies in the legs and the reference drop too. path_mismatch went from 0.053 to 0.078 mV sigma at slow_cold (20 seeds, budget 0.12 mV) and input_headroom from 195.0 to 197.3 mV at slow_hot (budget 200 mV).

The array deck's second run
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each deck that runs a controller through d_cosim now checks every controller output 100 ns before reset release against its reset value (``benches/reset_check.ngs`` with the controller's node list). The check failed the array deck's main run: the normal leg, code 16, round, eq and trim4 stood at 0 V there, and they already did so before the check. The main run follows a ``reset`` of the circuit after the sizing run, and d_cosim then kept the sizing run's last outputs, the reset values, as its record, so each output whose first value equalled that record was never passed on and stayed at its bridge's initial level until it first changed. In that run the program mode's calibration ran with those five lines low. The sizing run now releases reset at 1 ps with no clock edge, so that every controller output is low at its end, and the marginal links are sized from the reference's current, which needs no leg selected. A glibc setting that empties its thread cache (``GLIBC_TUNABLES=glibc.malloc.tcache_count=0``) did not change the failure.

The tenth cut in CI
~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 49b6f19 passed on a machine about 2.2 times slower than that of the run of commit 92e4827 (mc unit 67.82 s against 31.51 s). It took 96.4 minutes and 659.6 units of CPU. The array runs took 35 to 65 units each, as before (2,397 s at slow_hot to 4,397 s at slow_cold), so the equaliser, its drive and the clamps cost the array deck nothing measurable (the first 6 us of the slow_hot deck took 353 s against 372 s without them, two runs side by side). The two cold array runs took 88 minutes of wall time each, 12 minutes inside the bench's 100-minute time-out, so a still slower machine would stop them there.

program_disturb rose from 67.6 to 84.0 uA at fast_hot and from 59.0 to 73.8 uA at typ, still under its 100 uA. Its largest figure is now fuse 63's current 0.5 ns after the end of its read in the program bench, whose column carries the narrower Mi. We did not trace the rise further.

Plan figures that the tenth cut shows wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The plan budgets etfuse64's benches at 75 units over all corners and the whole CI at under 70 minutes on 8 cores. In the CI run of commit 49b6f19 etfuse64's benches took 369.7 units (the array alone 243.7) and CI 96.4 minutes, and in the run of commit 92e4827 396.5 units and 46.5 minutes. The review of the ninth cut's budget of 704 units of CPU and 95 units of wall time holds (659.6 and 85.3 units).

``signoff sim`` empties its bench's folder under ``build/signoff/`` at each start, so two runs of one bench at two corners, started side by side, left only one corner's run. Runs at several corners go through one ``signoff sim`` without ``--corner``, which runs the corners side by side itself.

etfuse64: margin reads, eleventh cut
------------------------------------

A read in a margin mode now takes six cycles a step in place of two: the controller holds cmp_en low for four more falling edges, so Seq opens 500 ns after the column select. The calibration trials keep two cycles, since the leg stays selected through them, and the normal read is unchanged. A 64-bit margin read takes 45.2 us, and the verify after a pulse 0.8 us more than before.

Two cycles were too few
~~~~~~~~~~~~~~~~~~~~~~~

Until this cut no bench read in a margin mode in transient: the margin bench took its trip points from operating points, and the verify's single read saw a 50 kohm fuse. The margin bench now also reads the column as the controller does. Run by hand at typ with two-cycle steps (a copy of its deck with the steps shortened and wider brackets, 3.75 % resolution), it put the high threshold 3.1 % high after either neighbour, and the low threshold 3.1 % high after a 50 kohm neighbour and 0.6 % low after an intact one. After an intact neighbour, ncom - nref at the high threshold stood at +2.35 mV as Seq opened, against -2.74 mV in a settled read. The plan review of the input equaliser estimated 3.6 to 4.1 mV at slow_hot. With six-cycle steps the same bench gives a shift of -0.0625 % after either neighbour in both modes at typ, half its 0.125 % resolution.

The bench
~~~~~~~~~

The transient holds the readtrip bench's read path, which now sits in ``benches/read64.spi`` for both decks, and not the whole array: a copy of the readtrip deck with the 64-cell array added beside it, held still, took 545 s of CPU against 189 s without it, the two run side by side. So the margin bench's operating points now come from the same reduced path. Its column under test returns through the read wire of fuse 4, the most of the 64 (12.08 ohm at 125 C), which ``spice/array64.py`` now writes as ``readwire_most``. At typ the operating points put the thresholds at -0.002 % (high) and -0.013 % (low) of their targets, against +0.011 % and +0.010 % on the whole array with fuse 63 in the CI run of commit 49b6f19. The transient runs at a largest step of 10 ns, twice the readtrip bench's: at typ it gave the same trip points, and input margins within 1 uV, for 272 s of CPU, against 410 s of wall time for the run at 5 ns beside it.

Two faults of the readtrip deck turned up on the way. The read row's cell of each column returned straight to vss, so the fuse's path lacked the read wire that its leg copies (about 10.5 ohm, 0.1 % of Rcal). Its shifts are differences of two trips in the same path, so the wire changed them only through the read current. Both cells now return through their column's wire. The deck's check that a bisection had not ended at its bracket's end could never fire, since the midpoint of the last interval is never at an end. Both decks now fail a bisection whose reads all went one way.

The verify
~~~~~~~~~~

The verify read after a pulse takes the same six-cycle steps. In the array bench fuse 63 now blows to 1.07 times 2 Rcal, sized at the corner from the bench copy, and no longer to 50 kohm, so that the verify reads a link near the high threshold. The normal read that follows still reads it as 1.

The eleventh cut in CI
~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 23613ef passed. Every margin row is met at every corner, the largest figure being 0.50 % (high threshold, slow_cold), which is the trim's residue of the transient read, and every shift after a neighbour is half a resolution step (0.0625 % of the target). program_verify holds at every corner with the programmed link at 1.07 times 2 Rcal, and power_up stays at 17.90 us. The run took 682.6 units of CPU, within the 704 units of the review of the ninth cut. The margin bench went from 8.8 to 28.4 units and the verify bench from 55.3 to 68.2, which is more than its 0.8 us longer run explains, and we have not traced it further. The run took 108.6 minutes (88.5 units) of CI's 120 on a machine whose mc unit was 73.64 s, and the two cold array runs took 93.3 and 93.8 minutes against the bench's 100-minute time-out. On a machine about 7 % slower those runs would stop at the time-out, so the array deck's length is now what bounds CI.
