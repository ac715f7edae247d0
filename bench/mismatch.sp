slicers with their threshold DACs under seeded threshold mismatch, one decision a run
* bench/mismatch.py writes samples.spice, with a copy of the slicer and its DAC for every slicer of every sample and
* each device with its own delvtrand, and drives the runs through a pipe. Each run holds one rising clock edge and
* gives every slicer one decision.
.include header.spice
.include cells.spice

.param vcm={0.817*vdd}
.param tedge=15p
.param tck=125p

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* 8 GHz pair from time zero, 15 ps edges, ckp low at the operating point so that every slicer starts in precharge.
* samples.spice takes each clock buffer's pins from these sources through its own 50 ohm.
vckp ckp_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_source 0 pulse({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})

* FILLER SLICER LEVELS
* A clock buffer that has fewer than three slicers of the samples gets fillers with a clear 10 mV input.
vfill_p fill_p 0 {vcm+5m}
vfill_n fill_n 0 {vcm-5m}
vfill_th fill_th 0 {vcm}

.include samples.spice

.options klu
.end
