# Control values lost between analyses

The first version of front_end_op.sp read the supply voltage from the first operating point and used it to switch the calibration short on after the second one. It printed cal_short_ohm = 2.0e9 at tt.

In an ngspice control block each analysis opens a new plot, and vectors made with let in an earlier plot are no longer found by `$&name`. The alter that should have raised cal_en failed with "no such variable", both resistance measurements ran with the short off, and the difference of two equal conductances gave the huge value. The same fault lost the current and common mode figures of ctle_ac.sp.

The fix copies each value into a control variable with set before the next analysis. The error line still appears in the log if it ever happens again, and the corner script rejects a log with a line that starts with "Error".
