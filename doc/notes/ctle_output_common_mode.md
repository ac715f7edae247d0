# CTLE output common mode over corners

The first sizing of the CTLE mirrored the 20 µA reference through a 2-fin diode into 60-fin tails and used 365 Ω loads. Driven with an ideal input common mode of 0.644 vdd, it gave an output common mode of 502 mV at tt, 453 mV at ss and 561 mV at ff (schematic, CTLE prototype deck at each corner). That span of 108 mV does not fit the 0.45 to 0.55 V that the slicers want.

The cause is that the tail current was almost constant. The load drop I·R then moves with rscale (±15%) and the supply moves by ±35 mV in the same direction, so at ss the low supply and the high resistors both pull the output down, and at ff both push it up.

The fix keeps the tails as mirrors of the reference but runs them close to triode. The diode is a single lvt fin at 20 µA, which gives the tail gates a large overdrive, and the tails (34 fins each) see only 0.18 to 0.23 V across them. Their current then follows the pair's source node, which follows vtt and therefore the supply: 0.51 mA a side at ss, 0.57 mA at tt and 0.61 mA at ff. This cancels part of the spread. With 360 Ω loads, front_end_op.sp (schematic) now gives 456 mV at ss, 496 mV at tt and 548 mV at ff.

The ctle_ac.sp bench takes its input common mode from the vcm and term cells for the same reason. A fixed 0.45 V input would remove the supply tracking and widen the span to about 106 mV.
