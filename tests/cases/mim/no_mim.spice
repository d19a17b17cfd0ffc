.subckt pump a b
xm1 a b b b sg13_lv_nmos w=1u l=0.13u
.ends pump
.subckt sense a b
xr1 a b b rhigh w=0.5u l=10u
.ends sense
