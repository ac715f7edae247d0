# Singular matrix in the DAC and aperture benches

The sign-off run's logs held singular-matrix warnings in two slicer benches: 3 in dac_lsb.sp at tt and 1 at tt with doubled wires (node xs.inp_gate), and 12 in slicer_aperture.sp at ff with one and two times the wire loads (node xload_em.thn_gate). Every operating point went on to complete by dynamic gmin stepping, so no figure was lost.

## Cause

Neither node lacks a DC path. xs.inp_gate sits 3 kΩ behind inp, which a source drives through 180 Ω, and xload_em.thn_gate sits 3 kΩ behind the source of load_th. The matrix loses its pivot in those rows for another reason:

- Plain Newton does not converge from ngspice's cold guess in either deck. Every operating point of dac_lsb.sp at tt (182 of 182) and of slicer_aperture.sp (24 of 24) fell back to dynamic gmin stepping.
- The BSIM-CMG model has no voltage limiting, so a Newton step from that guess can overshoot far outside the supply. The kit's cards set igcmod = 1, and at such a bias the gate-to-channel tunnelling current of the device on the named gate runs out of range. Its row then holds no usable pivot, and Sparse reports the gate node.

We tied each warning to its run by echoing the code and input before each run (dac_lsb.sp, tt, schematic). The DAC warnings come from three single operating points: code 78 at -101.2 mV and -105.2 mV and code 192 at +129.5 mV. Each repeats in a deck that holds that operating point alone. In the aperture bench at ff every run with the rising step warns, since they all share one operating point. The following changes were made in copies of the decks to show the cause:

| change (copy of the deck) | operating points with gmin stepping | warnings |
|---|---|---|
| dac_lsb.sp at tt, as it was | 182 | 3 |
| igcmod = 0 in every card | 182 | 0 |
| igcmod = 0 on xs's N9 alone, the three failing points | 3 of 3 | 0 |
| guess on the output latch alone (q low) | 182 | 34 |
| guesses on the precharged slicer alone | 182 | 13 |
| guesses on the DAC's bit drivers alone | 182 | 3 |
| guesses on the precharged slicer and the DAC's bit drivers | 0 | 0 |
| slicer_aperture.sp at ff, as it was | 24 | 12 |
| igcmod = 0 on xload_em's N11 alone | 24 | 0 |

Partial guesses move the warnings to other nodes (internal nodes of the output followers, for instance) rather than remove them. The warnings follow the Newton path, and no single device in the cell causes them.

## Fix

Both decks now give starting guesses: every slicer in precharge (om and op high, omb and opb low, the tail at the common mode) and each DAC bit driver at its code. In dac_lsb.sp the guesses follow the code parameters, so they hold after every alterparam and reset. Every operating point of dac_lsb.sp then converges by Newton alone.

The output latch gets no guess. In precharge both of its followers are off and the 1-fin keepers hold q and qb, so the operating point leaves the latch balanced at about 0.33 V, as before. A guess of q low removed the warnings too, but it moved the thresholds of codes 96, 127, 192, 224 and 255 by up to one bisection step (0.07 mV at tt), because a decision near the threshold follows the latch's starting state.

The cell is unchanged.

## Results

The figures below come from the blocks bench at tt and ff (schematic), and from the decks of those runs rerun by hand with doubled wires. Before and after differ only in dac_lsb.sp and slicer_aperture.sp.

| corner | deck | warnings before / after | figures before / after |
|---|---|---|---|
| tt | dac_lsb.sp | 3 / 0 | 2.03018 / 2.03018 mV, INL 0.08015 / 0.08015 LSB |
| tt | slicer_aperture.sp | 0 / 0 | 14.0846 / 14.0846 ps |
| tt, wire 2 | dac_lsb.sp | 1 / 0 | 2.0261 / 2.0261 mV, INL 0.07920 / 0.07920 LSB |
| ff | dac_lsb.sp | 0 / 0 | 2.16206 / 2.16206 mV, INL 0.16409 / 0.16416 LSB |
| ff | slicer_aperture.sp | 12 / 0 | 11.5817 / 11.5817 ps |
| ff, wire 2 | slicer_aperture.sp | 12 / 0 | 11.4456 / 11.4456 ps |

Clock to q is unchanged (23.68 and 21.43 ps at tt, 19.61 and 16.88 ps at ff, at 1 and 10 mV), since slicer_tcq.sp did not change. singular_warnings is 0 in both blocks runs. The DAC transfer takes 14.6 CPU-s at tt instead of 26.7, because it no longer steps gmin.

slicer_aperture.sp still needs gmin stepping at every corner. We added guesses for the clock buffer, the output latches and the muxes' main nodes in a copy at ff, and Newton still did not converge alone. The stepping completes without a warning, but the deck's operating point depends on it.

## At the crossed corners

`make crossed` at 0518332 (the differential dfe_mux) gave 12 singular-matrix warnings in the aperture bench at
ss_cold and at ff_hot_low, all in gmin steps (doc/crossed_corners.md), and none at the two tt crossings; the run
before it, at 1b5271c, gave none anywhere. Holding q, qb, d and db with .ic in place of the starting guesses left the
12 warnings at both crossings (scratch runs of the same decks). The cause at those two crossings has not been traced;
the locked corners' aperture runs give none.

## tap2_aperture.sp

The deck that times the latest opposing step against a decision near threshold printed 13 singular-matrix warnings
at tt and at ss with doubled wires, one in the first Newton pass of each of its operating points, naming a device
node of the load slicer xload_em and xload_err's om; gmin stepping then found the point each time. The same deck
with slicer_aperture.sp's input levels still warned, and slicer_aperture.sp itself did not, so the cause was not
traced further. With `.options noopiter` the operating points start with gmin stepping and no warning is printed at
tt, ss and ff.

## The slicer with equalisers

With the equalisers of the slicer that forgets, slicer_aperture.sp printed 12 singular-matrix warnings at ss and 24
at tt and ff, each at an internal node of a precharge or equaliser device (n1#t, n4#t, n13#di, n14#t), which gmin
stepping then resolved. Starting guesses of vdd on dm and dp cleared them at ss but not at ff, and guesses 20 mV or
50 mV below vdd did no better. The deck now also starts its operating point with gmin stepping (noopiter), as
tap2_aperture.sp does: 0 warnings at tt, ss and ff with both wire loads, and the same aperture to 0.03 ps (copies of
the deck from the sign-off run's folders).
