# div_rst released next to a cke edge

The first deser.sp released div_rst with its midpoint at 310 ps, 13 ps before the cke edge at 323 ps. The first flop of the reset synchroniser still caught the release on that edge at tt, but at another corner it could take the next edge and move the word boundary by two bits, which the bench would count as errors in every lane.

The release now has its midpoint at 260 ps, halfway between the cke edges at 198 ps and 323 ps. div_reset.sp releases at 760 ps for the same reason.
