# Reference at the three corners

The core is a weak-inversion beta multiplier. Its PTAT pair is an lv PMOS diode against eight parallel units, and the source degeneration is a string of sixteen narrow lv PMOS units (0.15/4.5 um) in triode with their gates at vss, so the core holds no resistor. The NMOS side of the core and every current output are sg13_hv devices, which leak nothing at zero gate voltage.

vref is the gate-source difference of an sg13_hv PMOS and an sg13_lv PMOS that share a source node and run at current densities a few hundred to 1 apart. The threshold difference of the two PMOS types tracks closely between ss and ff in the models, and the density ratio adds the PTAT term that cancels its temperature coefficient near 0.5 V. A PMOS follower closes a loop around the lv device and drives vref.

Start-up and ready_b work as follows:

- A long lv PMOS charges the NMOS gate line while the node `alive` is low. `alive` is pulled up by a mirror of the core once the core conducts and is held low by a leakage keeper before that. Once the core runs, its gate sits near vdd and it is off, and what it still leaks is part of the own current in the table.
- A small leak sink on the NMOS gate line outweighs the PMOS leakage of the pair, so the dead state is stable. With the start-up device removed, the core stays dead at all three corners and the deck prints an error in place of its figures.
- ready_b comes from a replica of the vref stack. The replica charges a 63 fF capacitor from its hv PMOS once the core conducts, and an sg13_hv NMOS inverter input, which trips 0.47 to 0.63 V above vss whatever the rail, drives two plain inverters. A keeper holds the first inverter's output high while the core is dead.

## Results

All figures below come from benches/reference.sp, run by hand on the netlist that xschem writes from xschem/reference.sch, with the string of sixteen units. The supply ramps from 0 V to 1.0 V in 10 us, is held until 60 us, and then steps to 0.9 V and 1.1 V. Each output drives a diode-connected 1u/10u lv PMOS at vdd.

| Figure | tt, 37 C | ss_cold, 0 C | ff_hot, 70 C |
|---|---|---|---|
| vref at 1.0 V (V) | 0.5001 | 0.4999 | 0.5009 |
| vref at 0.9 V (V) | 0.4981 | 0.4975 | 0.4993 |
| vref at 1.1 V (V) | 0.5017 | 0.5019 | 0.5013 |
| largest deviation from 0.500 V (%) | 0.39 | 0.51 | 0.26 |
| own vdd current at 1.0 V (nA) | 81.2 | 72.0 | 75.6 |
| ibias_ota and ibias_cmp, each (nA) | 29.8 | 26.6 | 24.0 |
| vref at 95 % of final (us) | 10.9 | 11.6 | 9.0 |
| ready_b falls (us) | 11.0 | 12.8 | 9.5 |
| bias current when ready_b falls (% of final) | 294 | 233 | 280 |
| vref's peak (V) | 0.537 | 0.536 | 0.546 |
| vref within 2 % from (us) | 18.6 | 19.1 | 19.0 |

Over the three corners and the supply range, vref stays between 0.4975 V and 0.5019 V, which is within 0.51 % of nominal. The four-unit string of 0.15/18 um gave the same figures within 0.1 mV and 0.5 %. The own current excludes the two ibias currents, which are counted in the load cells.

During start-up, vref overshoots to 0.536 to 0.546 V between 10 us and 13 us and is within 2 % only from about 19 us. The bias current also overshoots after the start-up pulse and is 2.3 to 2.9 times its final value when ready_b falls, so ready_b falls close to vref's peak: vref is then 0.6 % low at tt, still rising, and 6 to 7 % high at ss_cold and ff_hot.

## ready_b on a slow rail

The first version of ready_b tripped about 0.35 V below the rail, so on a rail rising at the 0.03 V/us of a whole-block start-up it released only once the rail had stopped on the overvoltage clamp (ready_b fell at 56.7 us with the rail at 1.38 V, tt). The inverter input is now an sg13_hv NMOS with its source on vss and the replica capacitor is 63 fF. The table comes from a bench in which the supply ramps at 0.03 V/us through 1 kohm to 1.0 V and holds there, with the outputs loaded as above (schematic, run outside the repository).

| Figure | tt, 37 C | ss_cold, 0 C | ff_hot, 70 C |
|---|---|---|---|
| vref at 95 % (us) | 27.5 | 31.0 | 22.3 |
| ready_b falls (us) | 29.4 | 33.4 | 26.0 |
| rail when ready_b falls (V) | 0.879 | 0.998 | 0.778 |
| bias current when ready_b falls (% of the final value at 1.0 V) | 88 | 102 | 74 |

At ff_hot the bias current at a 0.78 V rail is only 74 % of its value at 1.0 V, because the core's degeneration depends on the rail. On the fast 10 us supply ramp of the first table, ready_b now falls at 10.8, 12.3 and 9.3 us, during the core's start-up current overshoot. The own current at 1.0 V is now 47.5, 41.0 and 49.1 nA.
