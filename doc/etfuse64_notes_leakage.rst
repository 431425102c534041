etfuse64 bl leakage notes
=========================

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
------------------------------------

The leakage bench blows every other fuse to 10 Mohm. At fast_hot an intact cell of the old sizes leaks 4.17 nA, and that current barely depends on Mp's and Mr's drain voltage once it is above about 0.1 V. A 10 Mohm link therefore only drops about 40 mV, its f node sits at 0.117 V and the cell still draws 4.0 nA. The bench printed a shift of 0.0088 mV for the old cell, and the row was met before any change.

A link that opens completely behaves differently. Run outside sign-off, the same deck with the other fuses at 1 Tohm gave a shift of 0.217 mV (0.208 mV at 1 Gohm) for the old cell, which is the 29 nA that the plan expects. The attempts below are judged on both figures, and the 1 Tohm one is the figure that counts for a part whose fuses open fully.

Off current and on resistance against length
---------------------------------------------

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
-------------------------------------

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
------------------------------------------------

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
