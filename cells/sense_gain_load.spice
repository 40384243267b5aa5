* sense_gain_load

.subckt sense_gain_load outp outn comp_low_hv comp_high_hv vdd vss

* SWITCHED OUTPUT CMIM
* The low gain's feedback factor near the crossover is about 1.5 times the high gain's, so
* each output takes 14.7 pF more, on top of the core's 12.6 pF. Loop runs with no external
* load gave 55.8 degrees with one 60 x 70 um plate and 61.3 with two 70 x 70 um plates.
* The bottom plate (MINUS) is the switched one, so that its substrate capacitance sits in
* series with the cmim in the high gain.
xcp1 outp platep cap_cmim w=70u l=70u
xcp2 outp platep cap_cmim w=70u l=70u
xcn1 outn platen cap_cmim w=70u l=70u
xcn2 outn platen cap_cmim w=70u l=70u

* LOAD SWITCHES
* below 36 ohm puts the zero of the 14.7 pF above 300 MHz
xswp platep comp_low_hv vss vss sg13_hv_nmos w=80u l=0.45u ng=16
xswn platen comp_low_hv vss vss sg13_hv_nmos w=80u l=0.45u ng=16

* PLATE FOLLOWERS
* In the high gain a transmission gate ties each plate to its own output, so the cmim holds
* no charge and the plate follows the output. A plate held at vss instead is pulled below
* vss by a falling output and its switch's drain junction clamps it, which hung the whole
* 14.7 pF on that output and doubled the high gain's settling. A few kohm is enough, because
* the output sees only the plate's own capacitance through the cmim.
xtgp_n outp comp_high_hv platep vss sg13_hv_nmos w=2u l=0.45u ng=1
xtgp_p outp comp_low_hv platep vdd sg13_hv_pmos w=4u l=0.4u ng=1
xtgn_n outn comp_high_hv platen vss sg13_hv_nmos w=2u l=0.45u ng=1
xtgn_p outn comp_low_hv platen vdd sg13_hv_pmos w=4u l=0.4u ng=1

* WIRE LOADS
xwplatep platep vss cparasitic c=20f
xwplaten platen vss cparasitic c=20f

.ends sense_gain_load
