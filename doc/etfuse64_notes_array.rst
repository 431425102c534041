etfuse64 array notes
====================

The array is 64 fuse cells on eight bit lines. A cell is an rsil link (0.5u x 6.1u, 100 ohm at 27 C) from bl to f, with the program device Mp (80u/0.45u) and the read device Mr (40u/0.45u) from f to the row's return line. Each column has its program switch Pc (200u/0.45u) from vqps, a weak bl pull-down, the read isolation device Mi (120u/0.45u, gate on vdd) and the etfuse mux T-switch. The row driver has one level shifter on vmax for wlp and a thin-oxide buffer for wlr. Every level shifter carries its own vdd detector of hv devices on vmax, which pulls the shifter's true output to vss while vdd is missing, so wlp stays low and Pc's gate stays at vmax from vqps alone.

The entries below are the failures met on the first cut, with their cause and the fix. Figures are from single schematic runs (`signoff sim`) at the named corner.

Disturb current at the edges of the program pulse
-------------------------------------------------

The first program run at typ gave 281 uA through the other seven fuses of column 7 and up to 146 uA through the other seven fuses of row 7, against 100 uA. Both were charge currents of about a nanosecond. The level shifter's 10u NMOS pulled Pc's gate down in about 1 ns, so bl rose 3 V almost at once, and each cell's f node (about 70 fF of Mp and Mr drain) followed it through its link. The 20u output stage of the row driver raised wlp in 3 ns, and the gate-drain capacitance of each Mp in the row pushed its f node up against the link to a grounded bl.

Pc's gate is now driven by its own inverter on vmax with a weak pull-down (0.3u/10u), so Pc's gate-drain capacitance holds the gate on a plateau while bl rises, and bl takes tens of ns. The wlp output stage is weak on purpose (1u/1u PMOS, 1u/2u NMOS), which stretches wlp's edges to 30 to 90 ns. The disturb figure is now 13.7 uA at typ and 18.9 uA at sf_cold, the worst of the five corners, and wlp still reaches vqps within 50 mV 63 ns after its input at sf_cold.

A weak bl pull-down
-------------------

The bl pull-down must not be strong either. When vdd returns after a ramp with vqps present, bl has floated up on Pc's off current, and a strong pull-down would discharge the column's f nodes through their links in the same way. The pull-down is a 1u/1u hv NMOS, which passes at most 16 to 30 uA over the corners (gate at vdd, drain at 3.6 V, operating points).

Thin-oxide overshoot at the column's NOR
----------------------------------------

The largest thin-oxide stress is not from vqps. It is the NOR that drives the bl pull-down in column 7, whose output kicks 49 mV above vdd at the rising edge of colp through the input PMOS's gate-drain capacitance. That is 1.369 V at fast_hot against 1.45 V. Every node that sees vqps stays on hv devices, and rd stays below 0.91 V at fast_hot while bl is at vqps.

Blow model counting a million times too slowly
----------------------------------------------

The first blow model charged its 1 uF time counter with 1 uA, which counts 1 V a second, so a 10 mA link never blew. The counter is now 1 pF, which counts 1 V a microsecond, and a 10 mA test link blew 1.01 us after its current started. Near the end of the count the counter keeps running on its own up to a clamp, because a link whose current falls while its resistance rises would otherwise stop halfway.

Bench values lost with the operating point
------------------------------------------

The program deck reads its pulse times from the operating point and then runs the transient. `destroy all` removed those vectors, and an `if` on an expression that cannot be evaluated is simply false in ngspice, so the deck ran on with no pulse window. The times now cross the `destroy` as string variables, and every measured vector is first set to a value that fails its own test.

wlp_ramp_mv judged as a misprinted unit
---------------------------------------

wlp stays within 2 mV of vss in both supply ramps at sf_cold, and sign-off took a figure that far under the 100 mV row as one printed without its prefix. The row_driver bench now lists it in `as_printed`.

Leakage into bl that depends on the pattern
-------------------------------------------

This one was fixed later with longer channels in Mp and Mr (see etfuse64_notes_leakage.rst). The figures below are for the first cut. An intact cell on an unselected row draws 4.18 nA from a bl at 0.16 V at fast_hot (bl_leak bench, run with vqps at 3.6 V and with `--at vqps=0`). A blown cell cuts itself off, so seven intact cells against seven blown ones move bl's leakage by 29 nA, nearly three times the 10 nA budget, and half a column's copy in the calibration path would still leave 15 nA. A source line for the unselected rows near bl's level during reads is the likely fix, and it has to be sized with the program return. The constant part, for the calibration path's copies, is in the table.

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
