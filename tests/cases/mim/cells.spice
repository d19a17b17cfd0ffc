.subckt pump a b
xc1 a b cap_cmim w=10u l=10u m=2
xm1 a b b b sg13_lv_nmos w=1u l=0.13u
.ends pump
.subckt sense a b
xc1 a b cap_cmim w=20u l=5u
xr1 a b b rhigh w=0.5u l=10u
.ends sense
