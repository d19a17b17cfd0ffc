* output_cap alone: capacitance and charge at the rail, and an lv gate for comparison

* RAIL
vrail vout 0 dc 1.0 ac 1
xcap vout 0 output_cap
vramp ramp 0 pwl(0 0 10u 1.0)
xcapramp ramp 0 output_cap

* LV GATE
* One 200/10 um unit of sg13_lv NMOS gate, wired as output_cap's own units.
vlv lv 0 dc 1.0 ac 1
xmlv 0 lv 0 0 sg13_lv_nmos w=200u l=10u ng=20 m=1

.control
set num_threads=1

* LEAKAGE AT 1.0 V
op
let lv_unit_leak_na = -i(vlv)*1e9
let cap_leak_na = -i(vrail)*1e9
echo "lv_unit_leak_na = $&lv_unit_leak_na"
echo "cap_leak_na = $&cap_leak_na"

* CAPACITANCE AT 1.0 V
* Taken at 20 MHz, the carrier ripple's fundamental.
ac lin 1 20e6 20e6
let cap_pf = imag(-i(vrail))/(2*pi*20e6)*1e12
let lv_unit_pf = imag(-i(vlv))/(2*pi*20e6)*1e12
echo "cap_pf = $&cap_pf"
echo "lv_unit_pf = $&lv_unit_pf"

* CHARGE FROM 0 TO 1.0 V
tran 10n 10u
let charge = integ(-i(vramp))*1e12
meas tran charge_pc find charge at=10u
echo "charge_pc = $&charge_pc"
.endc
.end
