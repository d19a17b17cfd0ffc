* beiloft onset: low range, full load, emf ramped in a fast and a slow pass
.include $ROOT/cir/beiloft.spice
.include $ROOT/benches/coil.inc

* EMF WITH A RAMPED ENVELOPE
* The fast pass ramps the emf from 0.6 to 2.4 times amp_low/coil_q. The slow
* pass then covers 0.85 to 1.05 times the emf at which fb first reached vref.
.param emf_unit = {amp_low/coil_q}
.csparam emf_unit = {amp_low/coil_q}
venv env 0 pwl(0 {0.6*emf_unit} 20u {0.6*emf_unit} 100u {2.4*emf_unit})
bemf emf rfn v = v(env)*sin({twopi*carrier_hz}*time)

* DUT AND LOAD
xdut rfp rfn 0 vout pgood 0 beiloft
bload vout 0 i = {iload}*tanh(v(vout)/0.05)

.control
set num_threads=1
option method=gear
save v(vout) v(env) v(xdut.fb) v(xdut.vref)

* FAST PASS
tran 2n 100u
let regulating = v(xdut.fb) - v(xdut.vref)
meas tran fast_t when regulating=0 rise=1 from=20u
meas tran fast_env find v(env) at=fast_t
let env_lo = 0.85*fast_env
let env_hi = 1.05*fast_env
alter @venv[pwl] = [ 0 $&env_lo 30u $&env_lo 200u $&env_hi ]

* SLOW PASS
save v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
tran 2n 200u
set wr_singlescale
set wr_vecnames
wrdata onset.dat v(vout) v(rfp) v(rfn) i(lcoil) @n.xdut.xshunt.xmshunt.nsg13_hv_nmos[ids]
.endc
.end
