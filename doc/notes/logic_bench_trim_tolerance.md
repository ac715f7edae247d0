# Logic bench: trim check at a bisection edge

The first run of the training case at tt failed one trim check. trim_em read 14 codes where the line model's offset
asks for 15.02 (logic bench, tt line model with 1 mV rms of noise, cursors from the schematic sign-off run).

Bisection keeps the highest code whose 64-vote majority says the threshold lies below the input. Without noise it
ends between 0 and 1 LSB below the ideal trim. When the ideal trim lies just above a whole code, 0.02 LSB here, the
majority at that code is a coin toss, and the trim can end 1.02 LSB away. The logic did what it should. A later run
on the same model read 15.

We now allow 1 LSB plus three sigma of the input at which a 64-vote majority still turns either way. That adds 0.23
LSB at tt, 0.25 at ss and 0.22 at ff with 1 mV rms. A trim with the wrong sign or twice its size still misses by
more than 2 LSB at every corner, since the smallest trim that the offsets ask for is 2.3 codes.
