# A circuit slip that fails the model's error-rate row

The circuit fault for the model is to be a slip in one cell that turns ber_pre_fec at ss into a failure. We tried the slips below on the single-bit pulse at ss with the slicers held (bench/pulse.sp, schematic), each fed to the model with thresholds at ±h1, 1 mV rms noise and 0.02 UI rms jitter. None of them raised the estimated rate above 1e-9, so no fault entry was made and the item stands in signoff/pending.

| slip | h0 (mV) | h1 (mV) | noise-free eye (mVppd) | log10 of the estimated rate |
|---|---|---|---|---|
| none | 147 | 16.5 | 259 | below -300 |
| Cdegen 15 fF for 150 fF | 90 | 38 | 82 | -74 |
| Cdegen 1.5 pF for 150 fF | 207 | 83 | 240 | -42 |
| Rdegen 8 kΩ for 800 Ω | 141 | -4.5 | 196 | -189 |
| Rdegen 80 Ω for 800 Ω | 186 | 86 | 146 | -47 |
| CTLE loads 18 Ω for 180 Ω | 18 | 3.3 | 28 | -38 |
| common-mode amplifier inputs swapped | 24 | 16 | 29 | -40 |
| vcm divider resistors swapped | 111 | 40 | 119 | -90 |
| input pair rvt for slvt | 136 | 41 | 167 | -147 |

With 1 mV rms of noise, a rate of 1e-9 needs the eye's margin below about 6 mV, and no single slip in the CTLE, the bias or the common-mode cells closes the eye that far: the common-mode loop and the tap-1 unroll absorb most of the damage. Slips in the slicer or the DAC are measured by the blocks bench itself (the DAC transfer, the sampling instant, the clock delay) and the codes are chosen from those measurements, so they move the codes rather than the model's eye. A slip that only stops a bench, such as a DAC whose transfer is not monotonic, is no catch.
