# qm path slower than qp in the mux bench

The mux prototype deck gave 18.6 ps from qm to d at ss against 15.1 ps from qp (schematic). The stand-in for the other phase's mux had its qm pin on the same net, so qm carried two mux inputs and reached the selected branch with a slower edge.

In a lane each slicer output drives one mux. The load mux in mux_delay.sp now takes only d on its select pin, and its data pins are tied off.
