# CTLE boost with the first degeneration

The first degeneration tried was 600 Ω in parallel with 60 fF. It gave only 4.1 dB of boost at 8 GHz at tt, with its peak at 24 GHz (schematic, CTLE prototype deck at tt).

The capacitor was too small. Its zero sat at 4.4 GHz, so the peaking only started where the load pole already cut in. Raising Cs to 300 fF moves the zero to 0.66 GHz and the peak to 11 GHz, and raising Rs to 800 Ω sets the DC gain to -1 dB. ctle_ac.sp (schematic) now gives 10.1 dB of boost at tt and 8.4 dB at ss with doubled wire loads.
