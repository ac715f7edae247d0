# Tap 2 left at the override's code after its release

code_tap2 holds the tap's own state, and an override wrote it directly, so releasing an override in RUN left the
override's code on the pins while the threshold codes returned to their trained sums. The bench case
tap2_override_release (24 dB line model, seed 20, trained to 13) read 0 after an error-slicer scan with tap 2 at zero
(Icarus, logic only).

Once adaptation has finished, adapt now hands the window's mean to the pins on every word, the mean that done was
raised with, formed from the held window sum of tap 2 as h1 and the level are formed from theirs. The override still
takes priority, so the release restores 13, and the case passes. No register was added. Before the first training,
and after a training that stopped, the pins still keep what an override wrote.
