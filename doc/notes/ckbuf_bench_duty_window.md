# Negative duty cycle from the ckbuf bench

The first ckbuf.sp printed ckbuf_duty_pct = -50.3 at tt (schematic). The odd phase was measured from the same start time as the even one, where cko falls before it rises, so the high time came out as a negative half period.

The odd-phase measurements now start at 610 ps, after a falling edge of ckn, so each phase is measured from a rising edge to the next falling edge and the following rising edge.
