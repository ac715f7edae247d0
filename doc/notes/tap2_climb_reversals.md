# Tap 2 counted its reversals during the levels' climb

The first tap 2 stepped at the end of every pair of level steps from the start of adaptation. On the tt line model with
h2 set to 60 mV, which needs 70 codes, the logic bench's case tap2_clip_above expected clip. Training ended done
instead, 2404 words after the far end started sending, with code_tap2 at 30 (Icarus, logic only).

While a level climbs from SIGNAL_MIN towards the signal, its error decisions are all 1. Tap 2's votes then follow d[n-2]
alone, so tap 2 dithers about zero and reverses. In a traced run on the same line at the default DAC_WAIT, tap 2 had
reversed 7 times by word 1456 of the run, when L++ was at 33 codes on its way to about 70, and the window opened while
tap 2 was still climbing towards the signal's h2. That run happened to reach 63 and clip, but a single reversal on the
climb then ends adaptation with part of the climb in the window, as in the bench case.

Tap 2 now steps only once both levels have reversed. Before that it holds its code and its direction, and its reversals
are not counted. With the change both clip cases (h2 of +60 and -60 mV) raise clip with code_tap2 at 63 and -63, 3842
and 3801 words after the far end started sending, and never raise done. The cases on the 24 dB pulse, the pulse without
h2 and the three corner models end within one code of the zero-forcing optimum.
