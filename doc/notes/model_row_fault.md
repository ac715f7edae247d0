# A circuit slip that fails the model's error-rate row

The circuit fault for the model is to be a slip in one cell that turns ber_pre_fec at ss into a failure. We first tried the slips below on the single-bit pulse at ss with the slicers held (bench/pulse.sp, schematic), each fed to the model with thresholds at ±h1, 1 mV rms noise and 0.02 UI rms jitter. None of them raised the estimated rate above 1e-9.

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

Two more went through the whole blocks bench at ss (signoff sim, schematic): the common-mode sense resistors at 10 Ω for 10 kΩ left h0 at 8.1 mV and an estimate of 10^-10.6, and Cdegen at 150 aF for 150 fF left an estimate of 10^-53.6. With 1 mV rms of noise a rate of 1e-9 needs the eye's margin below about 6 mV, and the common-mode loop and the tap-1 unroll absorb most of the damage of a slip that keeps the circuit balanced.

Reading these runs showed a gap in the model instead. It took the pulse as a difference from the quiet line and so never saw the quiet line's own level at the sampling instants, which the lane carries on every sample until training trims it out. A one-sided slip, such as one CTLE load typed as 18 Ω for 180 Ω, leaves the outputs 141 mV apart at rest at ss while the pulse and the codes look sound; the model passed it and the lane would have failed every bit. The blocks bench now samples the quiet run at the sampling instants (quiet_offset_mv) and the model takes that level as an offset against every sample. With the same slip the estimate at ss is 1 (log10 0), so the row fails on its figure, and that slip is the fault entry ctle_load_ohms. On the sound design the quiet level is 0.1 mV or less.

Once the blocks bench trained the logic on the model, the same slip no longer failed the row on its own: offset calibration trims the 141 mV out, and the first clean-clone run with training stopped the blocks bench at ss with an error, since training ended in clip (trims of 76 codes and L++ of 52 pass code 255), which is no catch. A lane whose training stops without done carries no data, so the blocks bench now prints train_failed and takes both error rates as one half in that case, and the lane bench refuses to run without trained codes. With the slip the row then fails on its figure.
