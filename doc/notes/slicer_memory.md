# Slicer memory of its last decision

## Finding

bench/slicer_memory.sp bisects the differential input that flips one slicer's decision right after a decision of 1
and right after a decision of 0 (four decisions at +10 mV before the first probe, one at -10 mV before the second),
through the lane's clock buffer, at code 128, with one mux input's load on q and on qb. Half the difference of the
two inputs is the memory; it is positive when the slicer leans towards the opposite of its last decision.

In scratch runs of the deck (schematic, estimated wires) the memory is 1.20 mV at tt, 4.71 mV at ss and 0.13 mV at
ff: after a 1 the input must reach +4.81 mV at ss for another 1, and after a 0 it must fall to -4.62 mV for another
0. With +-50 mV in place of +-10 mV before the probes the two inputs moved by less than 0.02 mV, so the memory follows
the decision and not the input that made it. A scan of the probe after a 1 at ss in 1 mV steps from -6 to +6 mV
gave 0 up to +4 mV and 1 from +5 mV, and after a 0 gave 0 up to -5 mV and 1 from -4 mV, so the decision is
monotonic in the input and the bisection is sound. With doubled wires the memory is 0.59 mV at ss and 1.42 mV at tt
(blocks and lane benches run on the committed deck), so it depends on timing as well as on the corner.

## State

The plan holds the memory to a quarter of an LSB (0.5 mV). The cause has not been traced: the review names the kick
left on the slicer's private gate nodes behind the 3 kOhm resistors one clock period later, and the integration
nodes not reset with their 4 fF, and the size of the memory at ss, the hot corner, against ff points at a slow node.
The lane's margins are measured on the CTLE output and do not include it, and the model does not carry it yet. It
stands in signoff/pending as slicer_memory.
