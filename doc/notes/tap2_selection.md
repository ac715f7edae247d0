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
- 20 fF on the tail holds it while the pair turns over.

At ss with doubled wires the full swing at code 63 (107 mV) then settles within 1 mV in 39.3 ps, and the term passes
half its swing 18.3 ps after the slicer clock edge (tap2.sp through bench/corner.py, schematic). The tail capacitor
alone took the settling from 46.5 to 39 ps.

## Timing against the aperture

tap2_aperture.sp bisects the latest opposing step of 120 mV, with an 8 ps edge, that still turns a decision taken
2 mV above threshold. Its midpoint lies 9.96 ps after the slicer clock edge at tt and 13.3 ps at ss with doubled
wires, and the tap's term passes half its swing 4.0 and 5.0 ps after those (tap2_aperture_margin_ps).
