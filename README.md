# Beiloft

Beiloft is a rectifier and 1.0 V shunt-regulated supply for an inductively powered implant die on IHP SG13G2. A 10 MHz carrier arrives through a receive coil with a Q of 20, tuned to resonance, and the block turns it into a regulated rail for a 5 uA load. Its main figure is the smallest carrier amplitude (differential peak at the rectifier input) at which the shunt begins to conduct with the 5 uA load. A static pin selects a low range, which uses the whole ladder for weak coupling, or a high range, which bypasses two levels of each ladder for strong coupling.

The rail is made inside the block, and every circuit in it runs from that rail. Devices are sg13_lv and sg13_hv MOS, cap_cmim and rhigh only.

```
 coil --+-- rfp --+----------------------------+
        |         |  LCPp: three levels        |-- vout ---+--> output_cap (100 pF)
       Ct        CCR                           |           +--> divider --> fb, sense
        |         |  LCPn: three levels        |-- vss     +--> reference --> vref, ibias, ready_b
        +-- rfn --+----------------------------+           +--> ota (fb - vref) --> shunt gate
                   range_hi -> inverter -> bypass switches  +--> comparator (sense - vref) --> pgood
```

| Port | Direction | Description |
|---|---|---|
| rfp, rfn | analog input | coil terminals, floating |
| range_hi | static input | tied to vss for the low range, to vout for the high range |
| vout | power output | regulated 1.0 V rail |
| pgood | digital output | at vout while the rail is good, at vss otherwise |
| vss | ground | substrate |

## Design

A cross-coupled full-wave rectifier (CCR) sits between two ladders. LCPp is stacked above it and LCPn below it, and each has three levels. A level is a cross-coupled cell: two 15 pF cap_cmim pump capacitors from rfp and rfn, an NMOS pair that clamps the pumped nodes to the level below, and a PMOS pair that peak-detects them into the level above. Every switch has its gate on the antiphase node of its own level, so it turns on with the full amplitude of overdrive and off at zero. The LCPp NMOS sit in isolated p-wells tied to their level's lower rail, because on the substrate their back bias would starve them. In the high range, one PMOS switch shorts the two outer LCPp levels and one long-channel NMOS shorts the two outer LCPn levels, driven from range_hi through an inverter on vout.

The reference is a weak-inversion beta multiplier with a MOS-only core and its own start-up. vref (0.500 V) is the gate-source difference of an sg13_hv and an sg13_lv PMOS, which tracks between the process corners. It also sinks the bias currents of the OTA and the comparator and drives ready_b, which stays high until the bias is near its final value. While ready_b is high, a weak pull-down holds the shunt gate low and the comparator holds pgood low.

A five-transistor OTA with a PMOS input pair compares fb (half the rail) with vref and drives the gate of a 400/0.45 um sg13_hv NMOS shunt. A 1 pF capacitor from vout to the shunt gate makes the shunt answer fast load steps. A clamp sensor, built on the same hv-against-lv threshold difference, pushes the shunt gate up above about 1.25 V while the regulator is asleep. A hysteretic comparator watches sense (0.54 of the rail) against vref and drives pgood.

Leaf cells are xschem schematics in xschem/. The rectifier core's schematic is written by xschem/gen_rectifier_core.py from its level table, and `make check-generated` checks that the committed schematic matches. The top level, cir/beiloft.spice, wires the leaves by hand.

## Results

RESULTS

## Tools and commands

The project needs xschem, ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`, the project's sign-off command (`signoff help`). `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

On a fresh machine of this kind, from a clone:

| Command | What it does |
|---|---|
| `make onset` | builds the netlists and runs the onset bench at typical (`CORNER=ss_cold` for another corner); it prints amp_mv and pce_pct |
| `make test` | everything that CI (`bash .ci/run`) runs: the generated-schematic check, the netlists, the unit tests, the pending list and `signoff run` on every configuration in signoff/ |

`make startup` runs the start-up bench alone. The Python measurement scripts in meas/ need numpy, which `make` installs into build/venv.

RUNTIMES
