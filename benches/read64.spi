* etfuse64's read path as a read sees it, for the benches that read one column after another:
* etfuse's bias and core, the reference and legs, the column under test (t) and the one read
* before it (n), each with its eight cells, and the six other columns' switches on ncom.
* The deck gives the supplies (vdd, vqps, vmax), the mode (imode0, imode0b, imode1b, pd_an, pdb),
* the controller's outputs at the top's buffers (sel8_a, sel9_a, sel10_a, selt_a, seln_a, clk_i,
* cmp_en_a, eq_a, rst_n), the bench gate of the input equaliser's drive (pre_en), the parameters
* r_test and r_nbr, and a subcircuit wire_t, the read return of the column under test.

* bias sink, 10 uA mirrored by NMOS from a bench rail, as in the array bench
Vbench vbench 0 {vdd}
Ibref vbench nsink 10u
XMsd nsink nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMsk ibias nsink 0 0 sg13_lv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* bench copies of Rcal (two of its 2.5u x 38.4u strips) and of an intact link, without mismatch
Icopy 0 copy_top 20u
XRcopy1 copy_top copy_mid 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
XRcopy2 copy_mid 0 0 rppd w=2.5u l=38.4u b=0 mm_ok=0
Ilink 0 link_top 1m
Xlink link_top 0 efuse

* selects through the top's kit cells
Xcselb8 cselb8 sel8_a vdd 0 sg13g2_inv_1
Xcsel8 csel8 cselb8 vdd 0 sg13g2_inv_1
Xcselb9 cselb9 sel9_a vdd 0 sg13g2_inv_1
Xcsel9 csel9 cselb9 vdd 0 sg13g2_inv_1
Xcselb10 cselb10 sel10_a vdd 0 sg13g2_inv_1
Xcsel10 csel10 cselb10 vdd 0 sg13g2_inv_1
Xcselbt cselbt selt_a vdd 0 sg13g2_inv_1
Xcselt cselt cselbt vdd 0 sg13g2_inv_1
Xcselbn cselbn seln_a vdd 0 sg13g2_inv_1
Xcseln cseln cselbn vdd 0 sg13g2_inv_1

* the strobe, the core's equaliser and the input equaliser's drive, as the top makes them; the
* equaliser's flop sees cmp_en only through the bench gate pre_en
Xeq eq eq_a vdd 0 sg13g2_buf_1
Xgate strobe clk_i cmp_en_a vdd 0 sg13g2_lgcp_1
Xstrobeb clkb strobe vdd 0 sg13g2_inv_1
Xpeg cmp_pre cmp_en_a pre_en vdd 0 sg13g2_and2_1
Xpres pre_s pre_sn clk_i cmp_pre rst_n vdd 0 sg13g2_dfrbp_1
Xpre pre clk_i pre_sn vdd 0 sg13g2_nor2_1
Cw_pre pre 0 5f
Cw_strobe strobe 0 5f

* trim code and rounding unit: sources that the search sets, each through a 0.1 ns RC
Vk0 k0 0 0
Vk1 k1 0 0
Vk2 k2 0 0
Vk3 k3 0 0
Vk4 k4 0 {vdd}
Vkr kr 0 {vdd}
Rk0 k0 code0_a 1k
Rk1 k1 code1_a 1k
Rk2 k2 code2_a 1k
Rk3 k3 code3_a 1k
Rk4 k4 code4_a 1k
Rkr kr round_a 1k
Ck0 code0_a 0 0.1p
Ck1 code1_a 0 0.1p
Ck2 code2_a 0 0.1p
Ck3 code3_a 0 0.1p
Ck4 code4_a 0 0.1p
Ckr round_a 0 0.1p
Xcode0 code0 code0_a vdd 0 sg13g2_buf_1
Xcodeb0 codeb0 code0_a vdd 0 sg13g2_inv_1
Xcode1 code1 code1_a vdd 0 sg13g2_buf_1
Xcodeb1 codeb1 code1_a vdd 0 sg13g2_inv_1
Xcode2 code2 code2_a vdd 0 sg13g2_buf_1
Xcodeb2 codeb2 code2_a vdd 0 sg13g2_inv_1
Xcode3 code3 code3_a vdd 0 sg13g2_buf_1
Xcodeb3 codeb3 code3_a vdd 0 sg13g2_inv_1
Xcode4 code4 code4_a vdd 0 sg13g2_buf_1
Xcodeb4 codeb4 code4_a vdd 0 sg13g2_inv_1
Xround round round_a vdd 0 sg13g2_buf_1
Xroundb roundb round_a vdd 0 sg13g2_inv_1

* analog path
Xrefcal ncom nref pre csel8 cselb8 csel9 cselb9 csel10 cselb10 vmax vqps vdd 0 refcal64
Xbias ibias nref ncom vtail pbias pd_an pdb imode0 imode0b imode1b vdd 0 bias
Xcore ncom nref out diode vtail pbias code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3
+ codeb4 round roundb clkb eq q qb vdd 0 core
* q into the controller's kit buffer
Xib_q q_i q vdd 0 sg13g2_buf_1

* the two columns, each with its eight cells: the read row's cell has its link's value in
* a resistor in series with an intact cell, the other seven are intact with their rows off;
* their program returns sit at vdd, as the footers hold them in reads, and each column's read
* returns, the read row's among them, run to vss through a read-path wire (wire_t for column t,
* the legs' copy of the mean for column n)
Xcolt blt ncom cselt cselbt 0 pbias vmax vqps vdd 0 column
Rtest blt bltr {r_test}
Xct0 bltr 0 vdd rrt vdd fusecell
Xct1 blt 0 0 rrt vdd fusecell
Xct2 blt 0 0 rrt vdd fusecell
Xct3 blt 0 0 rrt vdd fusecell
Xct4 blt 0 0 rrt vdd fusecell
Xct5 blt 0 0 rrt vdd fusecell
Xct6 blt 0 0 rrt vdd fusecell
Xct7 blt 0 0 rrt vdd fusecell
Xrrt rrt 0 wire_t
Cblt blt 0 41f
Xcoln bln ncom cseln cselbn 0 pbias vmax vqps vdd 0 column
Rnbr bln blnr {r_nbr}
Xcn0 blnr 0 vdd rrn vdd fusecell
Xcn1 bln 0 0 rrn vdd fusecell
Xcn2 bln 0 0 rrn vdd fusecell
Xcn3 bln 0 0 rrn vdd fusecell
Xcn4 bln 0 0 rrn vdd fusecell
Xcn5 bln 0 0 rrn vdd fusecell
Xcn6 bln 0 0 rrn vdd fusecell
Xcn7 bln 0 0 rrn vdd fusecell
Xrrn rrn 0 legwire
Cbln bln 0 41f
* the six other columns' switches on ncom, off, their middles held at vss
XSo1 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSo2 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSo3 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSo4 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSo5 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSo6 ncom 0 0 0 sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
* wire loads of etfuse64's top
Cw_ncom ncom 0 60f
Cw_nref nref 0 60f
Cw_vtail vtail 0 10f
Cw_pbias pbias 0 20f
Cw_clkb clkb 0 5f
Cw_eq eq 0 5f
Cw_q q 0 3f

