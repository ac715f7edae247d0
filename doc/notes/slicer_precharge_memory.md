# Slicer memory through incomplete precharge

After the neutralization devices and the threshold-side capacitors had grown to 14 fins each, dm and dp carried about 28 fins of extra gate capacitance, and the 1-fin pmos that precharge them no longer brought them back to vdd within the half cycle at ss. The threshold then followed the last decision: +1.5 mV after a one and -1.9 mV after a zero at ss, against ±0.2 mV at tt (schematic, two-cycle bisection deck, first decision forced with ±50 mV). Without the 3 kΩ input resistors the same cell showed ±3 mV at ss, so the resistors were not the cause.

The dm and dp precharge devices are now 2 fins each. The memory at ss falls to 0.04 mV (the two thresholds are -0.13 and -0.20 mV).

With the pairs at 16 fins and the input common mode raised to 0.817 vdd, 2 fins were again too few at ss (see slicer_pair_size.md), and the dm, dp, om and op precharge devices are now 4 fins each.
