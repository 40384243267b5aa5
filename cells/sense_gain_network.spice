* sense_gain_network

.subckt sense_gain_network sensep sensen sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo outp outn vss

* INPUT RESISTORS
* w = 2 um and l = 77.11 um give 10.00 kohm at res_typ with the 35 ohm heads; every unit is this size
xrinp sensep sump vss rppd w=2u l=77.11u b=0
xrinn sensen sumn vss rppd w=2u l=77.11u b=0

* FEEDBACK STRING, SUMP TO OUTN
* sump_lo, the first node, is the low gain's tap (20 kohm in, 90 kohm back)
xrfp1 sump sump_lo vss rppd w=2u l=77.11u b=0
xrfp2 sump_lo rfp2 vss rppd w=2u l=77.11u b=0
xrfp3 rfp2 rfp3 vss rppd w=2u l=77.11u b=0
xrfp4 rfp3 rfp4 vss rppd w=2u l=77.11u b=0
xrfp5 rfp4 rfp5 vss rppd w=2u l=77.11u b=0
xrfp6 rfp5 rfp6 vss rppd w=2u l=77.11u b=0
xrfp7 rfp6 rfp7 vss rppd w=2u l=77.11u b=0
xrfp8 rfp7 rfp8 vss rppd w=2u l=77.11u b=0
xrfp9 rfp8 rfp9 vss rppd w=2u l=77.11u b=0
xrfp10 rfp9 outn vss rppd w=2u l=77.11u b=0

* FEEDBACK STRING, SUMN TO OUTP
xrfn1 sumn sumn_lo vss rppd w=2u l=77.11u b=0
xrfn2 sumn_lo rfn2 vss rppd w=2u l=77.11u b=0
xrfn3 rfn2 rfn3 vss rppd w=2u l=77.11u b=0
xrfn4 rfn3 rfn4 vss rppd w=2u l=77.11u b=0
xrfn5 rfn4 rfn5 vss rppd w=2u l=77.11u b=0
xrfn6 rfn5 rfn6 vss rppd w=2u l=77.11u b=0
xrfn7 rfn6 rfn7 vss rppd w=2u l=77.11u b=0
xrfn8 rfn7 rfn8 vss rppd w=2u l=77.11u b=0
xrfn9 rfn8 rfn9 vss rppd w=2u l=77.11u b=0
xrfn10 rfn9 outp vss rppd w=2u l=77.11u b=0

* DUMMIES
* Both ends go to vss rather than to the string end, so their 18 fF does not load
* a summing node or an output and no current can flow in them.
xdinp1 vss vss vss rppd w=2u l=77.11u b=0
xdinp2 vss vss vss rppd w=2u l=77.11u b=0
xdinn1 vss vss vss rppd w=2u l=77.11u b=0
xdinn2 vss vss vss rppd w=2u l=77.11u b=0
xdfp1 vss vss vss rppd w=2u l=77.11u b=0
xdfp2 vss vss vss rppd w=2u l=77.11u b=0
xdfn1 vss vss vss rppd w=2u l=77.11u b=0
xdfn2 vss vss vss rppd w=2u l=77.11u b=0

* FEEDBACK CAPACITORS
* 15 um x 15 um is about 340 fF. The compensated-divider rule gives about 240 fF for the
* core's 2.0 pF on each summing node and the 181 fF spread along Rf. The extra lead
* gives 4 to 6 degrees more margin with the core's output load in place.
* No single Cf keeps the feedback factor flat past the Rf string's own corner, so loop
* benches must use this cell and never an ideal divider.
* The bottom plate (MINUS) goes to the output, where its substrate capacitance is harmless.
* The tap-end plates come out to the Cf switches, which connect the Cf of the gain in force.
xcfp cfp outn cap_cmim w=15u l=15u
xcfn cfn outp cap_cmim w=15u l=15u

* LOW GAIN FEEDBACK CAPACITORS
* The same rule for 20 kohm and 90 kohm gives about 490 fF. 20 um square (about 610 fF)
* sits at the top of the low gain's margin in loop runs, flat within 0.4 degrees for 19 to 21 um.
xcfp_lo cfp_lo outn cap_cmim w=20u l=20u
xcfn_lo cfn_lo outp cap_cmim w=20u l=20u

* WIRE LOADS
xwsump sump vss cparasitic c=10f    ; 100 um of Metal2 to the tap switches
xwsumn sumn vss cparasitic c=10f    ; 100 um of Metal2 to the tap switches
xwsump_lo sump_lo vss cparasitic c=10f ; 100 um of Metal2 to the tap switches
xwsumn_lo sumn_lo vss cparasitic c=10f
xwoutp outp vss cparasitic c=20f    ; 200 um along the string to the outputs
xwoutn outn vss cparasitic c=20f    ; 200 um along the string to the outputs

.ends sense_gain_network
