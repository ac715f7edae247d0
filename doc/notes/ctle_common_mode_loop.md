# CTLE common-mode loop

The CTLE's tails were first mirrors of the reference. With the output common mode tied to the DAC's, an OTA now senses the centre tap of two resistors across the outputs, compares it with a resistor-ratio copy of the DAC's common mode, and drives the tail gates.

The first loop used a 2-fin lvt mirror and 34-fin tails. It left the output 31 mV above its target at ss and 15 mV at tt (ctle_ac.sp, schematic, with the 0.634 vdd target of that time). The tails ran in triode with 0.18 V across them, so a higher vtail bought little current, and the OTA's output had to sit far from the voltage of its own mirror diode, which costs input offset in a short-channel OTA of low gain. Stacking the OTA devices for gain changed nothing.

The tails are now 50 fins and the OTA's mirror is a 6-fin slvt pair, whose low Vsg puts the balanced output close to the vtail that the tails need. The output common mode then lies within 2 to 6 mV of the target at every corner (ctle_ac.sp, schematic). A 1 pF capacitor on vtail makes the dominant pole, near 2 MHz.
