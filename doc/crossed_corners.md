# Crossed corners

bench/crossed.py generated this file from the run in /tmp/crossed at commit 0518332.

The locked corners pair slow devices with the hot end, the low supply and high passives, fast devices with the cold end, the high supply and low passives, and typical devices with nominal passives. We run each block's shortest bench once at four crossings that they leave out. CI does not run these benches.

Every figure comes from the transistor schematics with wire loads of 1 (schematic). The limits are the specification's rows and the block budgets of the plan, held here at every crossing. The clock buffer, mux, divider and deserialiser cells hold no resistor or capacitor, so the two tt crossings differ there only through the slicers that load them.

| corner | devices | temperature (°C) | supply (V) | passives |
|---|---|---|---|---|
| ss_cold | SS | 0 | 0.665 | ×1.15 |
| ff_hot_low | FF | 100 | 0.665 | ×0.85 |
| tt_passives_high | TT | 25 | 0.7 | ×1.15 |
| tt_passives_low | TT | 25 | 0.7 | ×0.85 |

## Results

These figures missed their limits:

- calibration short, off, a side at ss_cold is 6.09 fF (limit below 3)
- calibration short, off, a side at ff_hot_low is 6.27 fF (limit below 3)
- calibration short, off, a side at tt_passives_high is 6.16 fF (limit below 3)
- calibration short, off, a side at tt_passives_low is 6.16 fF (limit below 3)

The calibration short misses its off-capacitance limit at the locked corners as well, and it stands on the pending list. The source and drain junctions of its two 64-fin devices set it, since the cell without junction areas gives 1.4 fF a side against 6.2 fF with them (tt, schematic).

dac_lsb.sp runs at each corner's CTLE output common mode from ctle_ac.sp, without its settling part. front_end_op.sp prints no termination resistance, so the termination's 100 Ω ± 15 % is not checked.

| block | figure | unit | limit | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|
| ctle_ac | CTLE boost at 8 GHz over DC | dB | at least 6 | 8.66, met | 6.96, met | 10.4, met | 6.63, met |
| ctle_ac | CTLE DC gain | dB |  | -5.50 | -6.35 | -6.51 | -5.87 |
| ctle_ac | CTLE output common mode | mV |  | 548 | 538 | 568 | 574 |
| ctle_ac | CTLE supply current | µA |  | 1303 | 1796 | 1497 | 1896 |
| dac_lsb | threshold DAC step at the slicer input | mV | 2 ± 10 % | 1.89, met | 1.96, met | 2.04, met | 2.01, met |
| dac_lsb | threshold DAC INL over ±100 codes | LSB | at most 2 | 0.0338, met | 0.113, met | 0.119, met | 0.0557, met |
| dac_lsb | threshold DAC monotonic (1 is yes) |  | 1 | 1, met | 1, met | 1, met | 1, met |
| dac_lsb | slicer threshold at code 128 | mV |  | -0.00977 | -0.0505 | 0.129 | -0.0958 |
| slicer_aperture | sampling instant after the ckp pin | ps |  | 17.3 | 13.2 | 14.0 | 14.3 |
| slicer_tcq | slicer clock to q at 1 mV | ps | at most 30 | 27.4, met | 23.1, met | 24.2, met | 23.6, met |
| slicer_tcq | slicer clock to q at 10 mV | ps |  | 25.9 | 19.7 | 22.0 | 20.9 |
| ckbuf | clock phase skew, cko against cke | ps | within ±2 | 0.0296, met | 0.0275, met | 0.0278, met | 0.0278, met |
| ckbuf | clock duty cycle | % | 50 ± 2 | 50.2, met | 50.1, met | 50.2, met | 50.2, met |
| ckbuf | slowest 20 to 80 % slicer clock edge | ps |  | 7.19 | 6.75 | 6.66 | 6.67 |
| ckbuf | clock buffer delay from the ckp pin | ps |  | 13.7 | 11.9 | 12.2 | 12.2 |
| mux_delay | mux and retiming latch, decision to d | ps | at most 20 | 15.2, met | 12.0, met | 12.6, met | 12.6, met |
| mux_delay | mux and retiming latch, select after the clock edge to d | ps |  | 27.2 | 22.2 | 23.0 | 23.0 |
| mux_delay | latest select after the clock edge that the latch still holds | ps |  | 44.8 | 47.4 | 47.2 | 47.2 |
| mux_delay | retiming latch setup | ps |  | -0.349 | 1.33 | 1.65 | 1.65 |
| div_reset | divider starts that moved the word boundary | of 4 | 0 | 0, met | 0, met | 0, met | 0, met |
| deser | deserialiser decisions read wrong |  | 0 | 0, met | 0, met | 0, met | 0, met |
| deser | deserialiser decisions compared |  | at least 192 | 192, met | 192, met | 192, met | 192, met |
| front_end_op | termination centre tap from vcm | mV | 450 ± 30 | 428, met | 428, met | 451, met | 451, met |
| front_end_op | CTLE output common mode in the front end | mV |  | 548 | 538 | 568 | 574 |
| front_end_op | front end supply current | µA |  | 1328 | 1830 | 1523 | 1931 |
| front_end_op | calibration short, on | Ω | below 200 | 139, met | 88.2, met | 99.0, met | 99.0, met |
| front_end_op | calibration short, off, a side | fF | below 3 | 6.09, missed | 6.27, missed | 6.16, missed | 6.16, missed |

Singular-matrix warnings in the logs: 12 at ss_cold, 12 at ff_hot_low, 0 at tt_passives_high, 0 at tt_passives_low.
The 36 runs took 56 minutes added run by run, at most 3 at a time.
