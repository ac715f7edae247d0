# Front-end noise at the slicer input

ctle_ac.sp runs two noise analyses at the operating point of its ac analysis, with the slicers held in precharge.
One takes the noise across outp and outn, the other across one data slicer's input pairs (the data pair's gates
against the threshold pair's gates, read through ideal probes). Both are integrated from 10 MHz to 40 GHz, which
rounds up the 39 GHz noise bandwidth of the slicer's 12.8 ps aperture at tt. Every resistor and device of the
deck is counted, including the transmitter's 50 Ω source resistors, which stand for the thermal noise that a
matched channel presents at the pads.

The kit's BSIM-CMG devices do produce noise in ngspice's noise analysis through OSDI (channel thermal, flicker,
gate current and source and drain resistance terms). Above 10 MHz the flicker part is below 10 µV at the CTLE
output at every corner.

| Corner | CTLE output (mV rms) | Slicer input (mV rms) | Gain at 8 GHz (dB) |
|--------|----------------------|-----------------------|--------------------|
| tt     | 0.708                | 2.73                  | 2.56               |
| ss     | 0.784                | 3.20                  | 2.04               |
| ff     | 0.661                | 2.46                  | 1.76               |

All three rows come from ctle_ac.sp on the schematic netlists, run standalone in ngspice-45 with the corner
headers of the build (wire 1).

## Where the noise comes from

At the CTLE output the CTLE's own input pair and its 180 Ω loads give three quarters of the power. At tt
(same run) the parts are:

| Source                              | CTLE output (mV rms) | Slicer input (mV rms) |
|-------------------------------------|----------------------|-----------------------|
| CTLE input pair                     | 0.437                | 0.409                 |
| CTLE load resistors                 | 0.430                | 0.408                 |
| CTLE tail devices                   | 0.186                | 0.183                 |
| Termination resistors               | 0.186                | 0.174                 |
| Transmitter source resistors        | 0.186                | 0.174                 |
| CTLE degeneration resistor          | 0.117                | 0.115                 |
| Gate resistors of the probed slicer | 0.032                | 2.63                  |
| Gate resistors of the other slicers | 0.072                | 0.066                 |
| Threshold DACs                      | below 0.001          | 0.249                 |
| Slicer devices in precharge         | 0.008                | 0.137                 |

The 3 kΩ resistors in series with the slicer gates add little at the CTLE output, because the CTLE's low output
impedance shunts them there. At the slicer's own gates they give 93 % of the
power, and the threshold pair's two resistors count as much as the data pair's, since the decision compares the
two pairs. The lane model must therefore take its noise from the slicer input figure. At ss that figure
(3.20 mV) is slightly above the 3 mV that the second error-rate estimate assumed.

## Caveats

- Both spectra are nearly flat up to the band edge (3.5 nV/√Hz at the CTLE output, 10.5 nV/√Hz between the data
  pair's gates at tt), so the figures follow the square root of the upper limit. At the CTLE output, tt gives
  0.51 mV up to 20 GHz and 1.38 mV up to 400 GHz.
- In precharge the input devices are off and their gate capacitance is at its smallest, so the pole of the gate
  resistors lies above 40 GHz. During evaluation a larger gate capacitance will roll that noise off earlier, so
  the gate-resistor part is an upper estimate. The noise of the slicer's own devices while it evaluates is not
  in either figure.
- ngspice refuses the noise analysis under KLU. The run then prints an error and no figure.
