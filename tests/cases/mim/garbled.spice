.subckt pump a b
xc1 a b cap_cmim w=10q l=10u m=2
.ends pump
.subckt sense a b
xc1 a b cap_cmim w=20u l=5u
.ends sense
