# Integration method of the lane run

The ss lane run took 1447 CPU-s while the same corner with doubled wires took 523 s and tt 552 s (sign-off run, schematic). Its transient crept forward in steps of about 20 fs from time zero. The circuit was not at fault: the wire=1 deck with the tone parameters of the wire=2 deck (amplitude 2.153 mV for 2.150 mV, phase 90.031° for 90.029°, die start 664.005 mV for 664.034 mV) reached 60 ps in 49 time points, while its own parameters had not reached 60 ps after five minutes. Dropping the initial condition on the die voltage, or changing to gear integration, each cleared it. We read it as trapezoidal ringing started by the release of the die voltage's initial condition, which the local error control then chases with ever smaller steps.

The lane deck now integrates with gear. The full ss run took 671 CPU-s and tt 698 s (552 s before). Errors (0), eye height, margin, the fitted h0 and h1 and the die ripple agree with the trapezoidal runs within 0.4 % at both corners (the lane deck and stimulus of that run, with its 1 GΩ node shunt, schematic). The initial condition stays, since it starts the package at its sinusoidal steady state.
