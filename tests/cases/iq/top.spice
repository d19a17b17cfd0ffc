* two blocks on one rail for the supply-current test
xdut vout 0 top
.subckt top vout vss
xref vout vss bias reference_like
xota vout vss bias amp_like
xshunt vout vss shunt_like
.ends
.subckt reference_like vdd vss bias
xm1 bias bias vdd vdd sg13_lv_pmos w=1u l=1u
xm2 bias bias vss vss sg13_hv_nmos w=1u l=1u
xr1 vdd mid vss rhigh w=0.5u l=10u b=0
xr2 mid vss vss rhigh w=0.5u l=10u b=0
.ends
.subckt amp_like vdd vss bias
xm3 vdd bias tail vdd sg13_lv_pmos w=1u l=1u
xm4 tail tail vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt shunt_like vdd vss
xm5 vdd vdd vss vss sg13_lv_nmos w=10u l=1u
.ends
.end
