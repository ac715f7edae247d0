# First version of div_reset.sp

The first div_reset.sp (schematic, tt) read d0 three times after each release and printed the divider outputs at 300 ps as a check of the starting state. Both checks were weak.

- The three d0 bits were 1 1 1, and a slip of the word boundary by a whole word reads the same three bits from this stream, so such a slip would have passed.
- By 300 ps the dividers had already toggled from their starting states, so the printed values did not show the .ic states.

The bench now reads all eight lanes at the three edges, which pins the boundary to one position of the stream, and prints ck2g and ck1g at 20 ps and again just before div_rst rises.
