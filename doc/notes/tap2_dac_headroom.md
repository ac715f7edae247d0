# Tap-2 DAC headroom

The tap's tail is a binary DAC of stacked lvt devices on the CTLE's bias, vbn, switched by the code. The pair sits on
the CTLE outputs at about 0.57 V, so the pair's gate-source drop and the DAC share what is left below.

- With 4 devices in series (about 5.3 uA a code) and a 6-fin pair, the range at code 63 was +-34 mV at tt against
  the +-40 mV that every corner needs.
- With 2 in series the step rose to 1.5 mV, but at code 63 the tail fell to 0.15 V with an 8-fin pair and the range
  held only +-39 mV: the stacks left saturation and the top codes added little.
- With 3 in series (about 7 uA a code) and a 16-fin pair the tail stays at 0.24 V at code 63 (operating point, tt).
  The cell keeps 3 in series with a 14-fin pair, because a wider pair loads the CTLE output more (see the note on the
  selection). The range at code 63 is +-59, +-51 and +-59 mV at tt, ss with doubled wires and ff, and the step at
  code 8 is 1.18, 1.18 and 1.00 mV (tap2.sp through bench/corner.py, schematic). The step at code 63 is 6 to 32 %
  below the step at code 8, so the bench prints both and the model takes the step at code 8, nearer the codes that
  training finds.

The 14-fin pair adds 0.76 to 0.84 fF to a CTLE output at code 0 and 1.22 to 1.94 fF at code 63, the most at ff
(tap2_cap.sp, an ac analysis of the cell alone at 8 GHz with the device on that output conducting).

The CTLE's common-mode loop takes up most but not all of the tap's current: the output common mode fell by 30 mV at
code 63 and by 4.6 mV at code 8 at tt with the 16-fin pair (tap2.sp).
