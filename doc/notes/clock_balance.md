# Clock skew, duty and slow edges at the slicers

The first lane drove cke and cko from identical 8-fin inverters. cke carried three slicers, two muxes, the first divider and the reset synchroniser, about 145 gate fins, and cko two slicers, one mux and ckdly, about 91. In clock_delay.sp at ss with wire = 1 (schematic) cko led cke by 3.2 ps, the cke rising edge took 20.5 ps from 20 to 80 %, and the duty cycle was 51.2 %. The slicer benches clocked with 9 ps edges from 50 ohm, so they did not see the edge of the lane.

We balanced the loads and resized the buffer.
- A dummy error slicer with its own DAC and a forced dummy mux sit on cko, so each phase carries three slicers and two muxes. The dummy slicer samples the CTLE output like the others.
- The first divider and the reset synchroniser take ckd, a third output with its own 1-fin and 2-fin chain from ckp. A 1-fin dummy inverter on ckn gives both clock pins the same load. ckd stays within 2.5 ps of cke at ss, so the deserialiser's retiming keeps its margins.
- The last stage drives the slicers' clock pins at a fanout of about 3.

The first sizing, 10 and 8 fins in the first stage and 24 and 18 in the last, gave 51.3 % duty at ss (ckbuf.sp with the sizes as parameters, schematic), because ckeb rose slower than it fell. A first stage with twice as many pmos as nmos fins makes the rise and fall delays agree.

The buffer was first sized at 16 and 8, 28 and 18 fins for slicers of 50 clock fins. The redesigned slicer has 64 clock fins and 3.2 fF of clock pin charge at ss, and that buffer gave 11.0 ps edges in clock_delay.sp at ss (schematic). The drawn buffer has 22 and 11 fins in the first stage and 40 and 26 in the last. ckbuf.sp at ss (schematic) gives 0.03 ps of skew, 8.4 ps edges and 49.9 % duty, and 9.3 ps edges with 0.66 fF more on every slicer clock pin, which is 20 % more slicer.
