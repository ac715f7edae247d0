# Inverted output of the retiming flop

The first deser.sp run (schematic, deser.sp at tt) matched every odd lane to the PRBS7 stream and none of the even lanes or error lanes. The retimed even bit der was the exact complement of de.

The first dff took its output from the slave's storage node through two inverters. That node already holds the complement of d, so q came out inverted. Only the even and error paths pass this flop, which is why the odd lanes were right.

The output is now a single inverter on the slave's storage node, which also removes one gate from the clock-to-q delay.
