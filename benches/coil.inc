* COIL
* The emf source sits between nodes emf and rfn in each bench. The tuning
* capacitor resonates with the coil together with the core's own input
* capacitance, 17.0 pF at tt and 350 mV for the extracted core with 32.6 pF
* pumps, and 16.9 pF with the present 31.9 pF pumps (benches/char/core.sp).
.param twopi = 6.283185307179586
.param rcoil = {twopi*carrier_hz*coil_l/coil_q}
.param ctune = {1/((twopi*carrier_hz)**2*coil_l) - 17.0p}
rcoil emf coil {rcoil}
lcoil coil rfp {coil_l}
ctune rfp rfn {ctune}
rbleedp rfp 0 10g
rbleedn rfn 0 10g
