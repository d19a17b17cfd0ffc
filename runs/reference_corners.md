# Reference at the three corners

The core is a weak-inversion beta multiplier. Its PTAT pair is an lv PMOS diode against eight parallel units, and the source degeneration is a string of four long, narrow lv PMOS devices in triode with their gates at vss, so the core holds no resistor. The NMOS side of the core and every current output are sg13_hv devices, which leak nothing at zero gate voltage.

vref is the gate-source difference of an sg13_hv PMOS and an sg13_lv PMOS that share a source node and run at current densities a few hundred to 1 apart. The threshold difference of the two PMOS types tracks closely between ss and ff in the models, and the density ratio adds the PTAT term that cancels its temperature coefficient near 0.5 V. A PMOS follower closes a loop around the lv device and drives vref.

Start-up and ready_b work as follows:

- A long lv PMOS charges the NMOS gate line while the node `alive` is low. `alive` is pulled up by a mirror of the core once the core conducts and is held low by a leakage keeper before that. Once the core runs, its gate sits near vdd and it is off, and what it still leaks is part of the own current in the table.
- A small leak sink on the NMOS gate line outweighs the PMOS leakage of the pair, so the dead state is stable. With the start-up device removed, the core stays dead at all three corners and the deck prints an error in place of its figures.
- ready_b comes from a replica of the vref stack that needs more headroom than the stack itself. Its node is compared against half the replica current, a 216 fF capacitor delays it, and a current-starved inverter with two plain inverters gives the logic level.

## Results

All figures below come from benches/char/reference.sp, run on the netlist that xschem writes from xschem/reference.sch. The supply ramps from 0 V to 1.0 V in 10 us, is held until 60 us, and then steps to 0.9 V and 1.1 V. Each output drives a diode-connected 1u/10u lv PMOS at vdd.

| Figure | tt, 37 C | ss_cold, 0 C | ff_hot, 70 C |
|---|---|---|---|
| vref at 1.0 V (V) | 0.5000 | 0.4997 | 0.5003 |
| vref at 0.9 V (V) | 0.4979 | 0.4973 | 0.4987 |
| vref at 1.1 V (V) | 0.5018 | 0.5018 | 0.5010 |
| largest deviation from 0.500 V (%) | 0.41 | 0.54 | 0.27 |
| own vdd current at 1.0 V (nA) | 44.7 | 39.6 | 45.0 |
| ibias_ota and ibias_cmp, each (nA) | 29.8 | 26.7 | 23.8 |
| vref at 95 % of final (us) | 10.1 | 11.0 | 8.7 |
| ready_b falls (us) | 15.6 | 16.9 | 19.2 |
| bias current when ready_b falls (% of final) | 124 | 124 | 116 |

Over the three corners and the supply range, vref stays between 0.4973 V and 0.5018 V, which is within 0.6 % of nominal. The own current excludes the two ibias currents, which are counted in the load cells.

During start-up, vref overshoots to 0.54 to 0.55 V between 10 us and 12 us at every corner and is back within 2 % by about 17 us. The bias current also overshoots after the start-up pulse, so it is above its final value when ready_b falls. Because of the delay on ready_b, the hold is released only once vref is within about 3 % of its final value.
