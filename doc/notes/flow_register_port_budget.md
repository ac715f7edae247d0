# Register port budgets

The first flow SDC gave the register port inputs and the link outputs 800 ps of outside delay each, 40% of the word
clock period. prdata follows paddr through the read mux, so that path was left 400 ps, and it missed setup by 285 ps
at the slow corner after clock tree synthesis, on 32 endpoints that the repair could not fix.

The outside logic now takes a fifth of the period on each side (400 ps), which leaves the read path 1.2 ns.
