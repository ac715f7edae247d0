# Tap-2 selection and settling

## First version

The first tap2 cell selected the retimed decisions with two AOI22 gates, de with cko and do with cke, each with
1-fin data inputs so that de and do carried one minimum gate each. Static transmission gates behind the AOIs took
the sign, and 2-fin inverters drove 6-fin pair devices. In tap2.sp at tt (schematic, estimated wires) the term moved
25 to 33 ps after the slicer clock edge and settled within 1 mV of its level 47 to 52 ps after it, against 45 ps at
ss with doubled wires.

With 3-fin AOIs fed from a minimum inverter on each decision (that inverter has about 30 ps before the selection
reads it, so it leaves the clock path), the term moved 8 ps after the edge, but it still settled in 45.5 ps on one
edge and 26.9 ps on the other. The waveforms of the pair gates showed why. An AOI22 pulls its output up through two
pmos in series, one of them on the clock that is falling, so one output rose 10 to 40 ps slower than the other fell.
Both pair devices were then half off for a few ps, the tail fell from 0.23 to 0.14 V, and the DAC's stacks took tens
of ps to give their current again. The term crept over its last 2 mV. Weaker AOI pull-ups made it worse (51.5 ps).

## Fix

- The selection is now a pair of transmission gates on each side, opened by cke and cko, fed by 3-fin buffers that
  settle with the data. Rise and fall follow the same clock edge.
- The drivers have 8-fin pmos and 4-fin nmos, so a pair device turns on before the other turns off and the tail
  keeps a path.
- A capacitor on the tail holds it while the pair turns over. 20 fF took the settling at ss with doubled wires from
  46.5 to 39 ps, but through the conducting device it loads the CTLE output: 2.0 fF at code 63 at tt with a 16-fin
  pair and 2.3 fF at ff with 14 fins and 14 fF, against the 2 fF of the plan (tap2_cap.sp). With 14 fins and 7 fF
  the output carries at most 1.94 fF (ff, code 63) and the settling is 42.8 ps.

With that cell, at ss with doubled wires, the full swing at code 63 (101 mV) settles within 1 mV in 42.8 ps and the
term passes half its swing 18.3 ps after the slicer clock edge (tap2.sp through bench/corner.py, schematic).

## Timing against the aperture

tap2_aperture.sp bisects the latest opposing step of 120 mV, with an 8 ps edge, that still turns a decision taken
2 mV above threshold. Its midpoint lies 9.96 ps after the slicer clock edge at tt, 13.3 ps at ss with doubled wires
and 7.8 ps at ff, and the tap's term passes half its swing 4.0, 5.0 and 3.7 ps after those
(tap2_aperture_margin_ps).
