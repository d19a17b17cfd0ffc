stress scan check
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells.spice

* SOURCES
Vhi hi 0 pwl(0 0 1u 1.4 2u 1.4)
Vneg neg 0 -0.6
Vmid mid 0 0.5

XMT hi hi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdut hi neg mid gnd outer

.control
set num_threads=1
tran 50n 2u
write stress.raw v(hi) v(neg) v(mid) v(xdut.xcore.gi)
set wr_singlescale
set wr_vecnames
wrdata stress.txt v(hi) v(neg) v(mid) v(xdut.xcore.gi) i(vhi)
.endc
.end
