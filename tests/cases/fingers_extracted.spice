* pair in the form of Magic's extraction, written by hand for tests/test_fingers.py
.subckt pair inp inn outp outn tail vdd vss
X0 tail inp outp vdd sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=8u l=2u pre_layout=0
X1 outp inp tail vdd sg13_lv_pmos ad=3p pd=7u as=4p ps=8u w=8u l=2u pre_layout=0
X2 tail inp outp vdd sg13_lv_pmos ad=5p pd=9u as=6p ps=10u w=8u l=2u pre_layout=0
X3 tail inn outn vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=8u l=2u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=9p pd=90u as=9p ps=90u w=0.5u l=16u pre_layout=0
X5 outn vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=16u pre_layout=0
X6 outn vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=16u pre_layout=0
Cw0 outp vss 1.5e-15
Cw1 outn vss 1.2e-15
.ends
