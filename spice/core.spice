* etfuse sense core: preamp, trim DAC, latch and the equalising switch
* Drawn by layout/core.tcl, whose extraction stands in for wire loads, so none are estimated here.
.subckt core inp inn out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb clkb eq q qb vdd vss
Xpre inp inn out diode vtail vdd vss preamp
Xdac code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb out diode pbias vdd vss dac
Xlatch out diode clkb q qb vdd vss latch

* Seq, closed while eq is high
* It must carry the whole tail current (about 40 uA) when a read drives the pair to one side:
* at 1u it carried only 14 to 30 uA at slow_cold, out stayed 0.4 V above diode, and the DAC
* nodes charged from out took over 100 ns to come back. At 4u (four 1u fingers) it is about
* 0.4 kohm there.
XSeq out eq diode vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
.ends core

* preamp: PMOS pair with NMOS mirror load
.subckt preamp inp inn out diode vtail vdd vss
XM5 tail vtail vdd  vdd sg13_lv_pmos w=80u l=2u ng=8 as=13.6p ad=13.6p ps=86.8u pd=86.8u
* 40 uA, wide so it stays 0.18 V above VDsat at slow_cold

XM1 diode inp tail vdd sg13_lv_pmos w=64u l=2u ng=8 as=10.9p ad=10.9p ps=70.8u pd=70.8u
* moderate inversion (gm/Id near 16 at slow_cold) for gm at low current; L of 2u keeps gds1 a third of gds3, and
* 128 um2 keeps the gate load on ncom small enough to settle 12 mV fuse steps in 95 ns
* n-well on vdd, so the gate-to-well capacitance does not couple ncom into nref through the tail
XM2 out   inn tail vdd sg13_lv_pmos w=64u l=2u ng=8 as=10.9p ad=10.9p ps=70.8u pd=70.8u
* other half of the pair, its own instance so the two mismatch

XM3 diode diode vss vss sg13_lv_nmos w=50u l=10u ng=4 as=8.5p ad=8.5p ps=54u pd=54u
* the load's Early voltage sets the gain; long L, and W chosen so that VGS3 leaves the pair
* 155 mV above VDsat at fast_hot (VSD 355 mV, VDsat 200 mV; preamp deck, extracted layout)
* four fingers, so that the layout can draw the two halves ABBA
XM4 out   diode vss vss sg13_lv_nmos w=50u l=10u ng=4 as=8.5p ad=8.5p ps=54u pd=54u
* mirror half of the load
.ends preamp

* trim DAC: binary units steered between out and diode
.subckt dac code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 round roundb out diode pbias vdd vss

* unit sources, 0.5u/16u on the mirror gate at 187 to 205 nA; bit k is one device of 2^k unit fingers
* step s = 2 Iu / gm1: 1.20 mV at slow_cold (trim bench) and 1.64 mV at fast_hot (model bench),
* unit currents from the model bench at each corner, all on the extracted layout
XMu0 n0 pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMu1 n1 pbias vdd vdd sg13_lv_pmos w=1u l=16u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMu2 n2 pbias vdd vdd sg13_lv_pmos w=2u l=16u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u
XMu3 n3 pbias vdd vdd sg13_lv_pmos w=4u l=16u ng=8 as=1.36p ad=1.36p ps=13.4u pd=13.4u
XMu4 n4 pbias vdd vdd sg13_lv_pmos w=8u l=16u ng=16 as=2.72p ad=2.72p ps=26.9u pd=26.9u
* fixed unit on diode makes code 16 the zero point
XMuf diode pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* rounding unit: diode during calibration, dump otherwise
XMur nr pbias vdd vdd sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering switches: NMOS, because out and diode sit near 0.2 to 0.45 V
* minimum size keeps the charge kicked into out small
XMo0 n0 code0  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb0 n0 codeb0 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo1 n1 code1  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1 n1 codeb1 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo2 n2 code2  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2 n2 codeb2 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3 n3 code3  out   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3 n3 codeb3 diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4 n4 code4  out   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MSB carries 3.0 to 3.3 uA (16 units, model bench over the corners), so twice as wide
XMb4 n4 codeb4 diode vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMro nr round  diode vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrd nr roundb vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends dac

* PMOS-input StrongARM comparator with a NOR set-reset latch
.subckt latch inp inn clkb q qb vdd vss

* StrongARM, evaluates while clkb is low
* The latch's own offset reaches the input divided by the preamp's gain at the strobe, 18 V/V
* at fast_hot (latch bench), so its devices are sized for offset. A cross pair's mismatch
* reaches the latch input scaled by the input pair's Id/gm over the cross device's VT, about
* 2 at fast_hot when the tail is a strong switch (0.6u/0.18u cross NMOS gave 25 mV sigma at the
* latch and a -7.1 mV trip on one seed). Narrow and long, so the tail limits the current and the
* pair evaluates near threshold: 1.5u/0.5u gives 0.24 mV sigma at the input at fast_hot and
* decides 2 mV past its trip within 4.6 ns at slow_cold, q rising or falling (latch bench,
* extracted, 20 seeds). 1u/0.5u gave 0.16 mV but 4.9 ns with q falling, 0.5u/0.5u 6 ns.
xtail tail clkb vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 2.4 um2, 2.0 mV sigma for the pair at the latch, against 10 fF more on out
xinputp drainp inp tail vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* matches xinputp
xinputn drainn inn tail vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 0.8 um2, 3.5 mV sigma for the pair, about half of it at the latch input with the limited tail
xcrossp_pmos outp outn drainp vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches xcrossp_pmos
xcrossn_pmos outn outp drainn vdd sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 um2, 5.5 mV sigma for the pair; these set most of the latch's offset at fast_hot
xcrossp_nmos outp outn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches xcrossp_nmos
xcrossn_nmos outn outp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kickback cancellation
* Each dummy is a PMOS capacitor on clkb. Its channel charge leaves the input while the pair's arrives.
* The high-impedance out follows more than diode, so the dummies set the mean of the untrimmed trip
* point: with the current-limited tail, 3u, 1.5u and 0.7u dummies put it at +3.0, +0.5 and -0.9 mV at
* fast_hot (trip bench, schematic). A fifth of the pair's width leaves -0.23 to -0.33 mV on the
* extracted core over the corners
xdummyp clkb inp clkb vdd sg13_lv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* matches xdummyp
xdummyn clkb inn clkb vdd sg13_lv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* reset, clkb high
* The pair drains are cleared as well, so that no charge from the previous decision is left on them.
* minimum switch, clears its node in well under the 150 ns reset
xreset_outp outp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* matches xreset_outp
xreset_outn outn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum switch, clears its node in well under the 150 ns reset
xreset_drainp drainp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* matches xreset_drainp
xreset_drainn drainn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
* outn rises when inp > inn and sets the latch. Each StrongARM output drives one inverter that is high
* at the start of every decision, so the load never depends on the previous result (a NOR input
* here gave a state-dependent offset of more than 1 mV).
* weak pulldown, keeps the threshold above the level where both outputs pause
xsetb_nmos setb outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2.7 times the pulldown for the same reason
xsetb_pmos setb outn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* minimum inverter into one NOR input
xset_nmos set setb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS for equal edges
xset_pmos set setb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* matches xsetb_nmos
xclrb_nmos clrb outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* matches xsetb_pmos
xclrb_pmos clrb outp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* matches xset_nmos
xclr_nmos clr clrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* matches xset_pmos
xclr_pmos clr clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set-reset latch, holds while set and clr are low
* pulldown that flips the latch, minimum length for speed
xstate_pull_drive state clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* feedback pulldown, equal to the other
xstate_pull_hold state stateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* series pullup, twice the NMOS width for balanced edges
xstate_up_drive state_stack clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series pullup, as xstate_up_drive
xstate_up_hold state stateb state_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xstate_pull_drive
xstateb_pull_drive stateb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches xstate_pull_hold
xstateb_pull_hold stateb state vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches xstate_up_drive
xstateb_up_drive stateb_stack set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xstate_up_hold
xstateb_up_hold stateb state stateb_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs
* as strong as sg13g2_inv_1, for a kit buffer input and some wire
xq_nmos q stateb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* as strong as sg13g2_inv_1
xq_pmos q stateb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* matches xq_nmos, so both latch nodes see the same load
xqb_nmos qb state vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* matches xq_pmos
xqb_pmos qb state vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
.ends latch
