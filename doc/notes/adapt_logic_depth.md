# Logic depth of the adaptation step

The first adapt took the first 16 matching error decisions with a chain of 16 conditional shifts of a thermometer
count, then counted their ones and stepped the level, all in one word. Yosys's longest path after synthesis to
generic gates (ltp) was 70 gates from the previous-bit register to the level registers, against 33 for offset_cal,
too deep for a 2 ns word clock at the slow corner once mapped.

The matches of each word are now registered together with each sample's rank among them, counted by an adder tree.
A sample is taken when its rank is below the count still needed, and its ones are added one word later. The step
closes on the following word. The longest path in adapt is now 41 gates, and 42 in the whole logic (code sums). The
pipeline adds two words to every step, which DAC_WAIT does not have to cover because the discarded words are counted
from the change of the code pins.
