* column: program switch, bl pull-down, read isolation and the mux T-switch
.subckt column bl ncom colp_h csel cselb colp vmax vqps vdd vss
* colp_h is low while colp is high, and at vmax otherwise or while vdd is missing
Xshift colp colp_on colp_off vmax vdd vss levelshift

* Pc's gate comes down slowly: its weak pull-down against Pc's gate-drain capacitance
* sets how fast bl rises, and the cells' f nodes, which follow bl through their links,
* then draw only a few microamps through the fuses
XPg colp_h colp_on vmax vmax sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNg colp_h colp_on vss  vss  sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* program switch, well on vmax so its drain junction stays off with vqps at 0 V
* 200u: with Mp, 12 mA through a 145 ohm link at slow_hot and vqps 3.0 V
XPc bl colp_h vqps vmax sg13_hv_pmos w=200u l=0.45u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u

* bl pull-down, on while neither csel nor colp is high
XPn1 nor_mid csel vdd     vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPn2 hold    colp nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNn1 hold    csel vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNn2 hold    colp vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak on purpose: the cells' f nodes follow bl through their links, so a strong
* pull-down would push their charge through the fuses as bl comes down
XNh bl hold vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* read isolation: rd stays a threshold below vdd while bl is at vqps
* 240u: about 1.6 mV at 20 uA, gate 1.08 V, slow_cold; with 120u, ncom sat at 199 mV at
* the low threshold at slow_hot, with 12 mV for the trim to take up
XMi rd vdd bl vss sg13_hv_nmos w=240u l=0.45u ng=24 as=47.6p ad=40.8p ps=289.6u pd=248.2u

* mux T-switch as in the etfuse front end
XSa ncom csel  mid vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.53p ps=19.36u pd=9.68u
XSb mid  csel  rd  vss sg13_lv_nmos w=72u l=0.13u ng=16 as=13.77p ad=12.24p ps=87.12u pd=77.44u
XSg mid  cselb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends column
