.subckt front_end rxp rxn outp outn iref cal_en boost0 boost1 vbn vdd vss

* TERMINATION AND COMMON MODE
xterm rxp rxn vtt vss term
xvcm vtt vdd vss vcm
xcal rxp rxn cal_en vdd vss cal_short

* EQUALISER
xbias iref vbn vdd vss bias
xctle rxp rxn outp outn vbn boost0 boost1 vdd vss ctle

* WIRE LOADS
cwire_vtt vtt vss {0.15f*wire}
cwire_vbn vbn vss {0.15f*wire}

.ends front_end
