# Diverged operating point at ff

At ff the operating point of the CTLE prototype came back with node voltages of 1e19 V and 1e46 V. ngspice reported no error and exited with code 0, and the AC analysis that followed printed a flat response near 0 dB, which looks like a plausible figure at first glance.

The plain Newton pass, started from zero on the BSIM-CMG models, ran away and was accepted as converged. Starting with gmin stepping (`.options noopiter`) or solving with KLU both find the right point, 561 mV at the outputs in that run.

Every front-end bench now sets `.options noopiter`, and both benches print the output common mode, so a diverged point shows up as a figure far outside its range.
