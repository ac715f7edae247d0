# Slicer stand-ins in deser.sp a clock edge early

In the first deser.sp run (schematic, tt) the stand-in slicer decisions reached the muxes about 25 ps before the cke edge instead of 25 ps after it. The muxes passed them as soon as their latches opened, so de moved 18 ps after cke rather than about 35 ps.

The decision sources were timed from time zero, while the clock sources start their first edge at 50 ps. Every source now carries a delay of 50 ps plus slicer_delay (112.5 ps plus slicer_delay on the odd phase), so slicer_delay is counted from the ckp source edge.
