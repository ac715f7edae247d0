# Parameter name in slicer_aperture.sp

The first slicer_aperture.sp named the step polarity sgn. ngspice stopped with "Misplaced operator" on both input sources (tt, schematic), because sgn is one of its built-in functions and cannot be used as a parameter name. The parameter is now called polarity.
