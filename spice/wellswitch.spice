* n-well supply: the higher of vdd and vqps
.subckt wellswitch vdd vqps vmax
* each side conducts once its supply is a threshold above the other; near equal
* supplies both are off and the well rests a junction drop below the higher one
XPdd vmax vqps vdd  vmax sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
XPqp vmax vdd  vqps vmax sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
.ends wellswitch
