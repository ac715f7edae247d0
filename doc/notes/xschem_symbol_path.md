# Symbol references in the leaf schematics

The first netlists of the front-end cells came out with a comment "IS MISSING" for every resistor, capacitor, pin and label, and with a .subckt line that had no ports. The schematics referred to those symbols as devices/res.sym, devices/capa.sym and so on.

XSCHEM_LIBRARY_PATH, as set by the installation and cells/xschemrc, holds the devices folder of the xschem library itself and not its parent, so the prefix made the path unresolvable. The schematics now name the stock symbols without the folder (res.sym, capa.sym, ipin.sym, opin.sym, iopin.sym, lab_pin.sym). The check in `make cells` for a .subckt line with ports catches this fault.
