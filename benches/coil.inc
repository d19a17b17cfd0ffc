* COIL
* The emf source sits between nodes emf and rfn in each bench. The tuning
* capacitor resonates with the coil together with the core's own input
* capacitance, 23.7 pF at tt and 350 mV for the extracted core with its well
* junctions as the kit's devices (make char-core at tt on the tank tuned for
* 17.0 pF; 23.9 pF on this one). The netlist that signoff simulates, with
* those junctions as zero-bias capacitors, gives 22.1 pF (make char-core
* NETLIST=merged at tt).
.param twopi = 6.283185307179586
.param rcoil = {twopi*carrier_hz*coil_l/coil_q}
.param ctune = {1/((twopi*carrier_hz)**2*coil_l) - 23.7p}
rcoil emf coil {rcoil}
lcoil coil rfp {coil_l}
ctune rfp rfn {ctune}
rbleedp rfp 0 10g
rbleedn rfn 0 10g
