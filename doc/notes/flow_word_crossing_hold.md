# Hold repair on the word crossing

With propagated clocks, the word clock reaches its registers about 340 ps after ck1g reaches the deserialiser at the
slow corner, since its path runs through the divider, the inverter behind it and its own tree. The timer checked hold
from held_d and held_e into data_word and err_word against the ck1g edge that coincides with the word clock edge, and
the flow's hold repair inserted 1661 buffers on those 48 paths before it stopped at RSZ-0060 (maximum buffer count) in
the CTS step.

held_d and held_e load only on the ck1g edge where word_clk falls, one ck1g period before data_word takes them, and
they then hold for another ck1g period. The SDC now moves the hold check of that crossing by one ck1g period
(set_multicycle_path -hold 1 -start from ck1g to word_clk). Setup is unchanged and still checked over one ck1g period.
