# Comparison signs in ngspice control blocks

A scratch check of the lane comparison for deser.sp wrote `let x = v(a)[50] > 0.3`. x came out as the node voltage itself and a file named 0.3 appeared in the run folder.

In a control block ngspice reads > and < as output redirection, even inside let. Every deck in bench/ uses gt, lt and ne for comparisons in control blocks.
