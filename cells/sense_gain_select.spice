* sense_gain_select

.subckt sense_gain_select sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo inp inn
+ tap_high_hv tap_low_hv comp_low_hv comp_high_hv vss

* TAP SWITCHES
* The core's inputs are gates, so the taps carry no DC current. 250 ohm at most in series with
* the core's 2 pF keeps their pole near 300 MHz. Make-before-break shorts one Rf unit through
* two of them for one clock.
xtap_hp inp tap_high_hv sump vss sg13_hv_nmos w=16u l=0.45u ng=4
xtap_lp inp tap_low_hv sump_lo vss sg13_hv_nmos w=16u l=0.45u ng=4
xtap_hn inn tap_high_hv sumn vss sg13_hv_nmos w=16u l=0.45u ng=4
xtap_ln inn tap_low_hv sumn_lo vss sg13_hv_nmos w=16u l=0.45u ng=4

* CF SWITCHES
* In series with a Cf of 0.3 to 0.7 pF, a few kohm still puts the zero above 50 MHz
xcf_hp cfp comp_high_hv sump vss sg13_hv_nmos w=2u l=0.45u ng=1
xcf_lp cfp_lo comp_low_hv sump_lo vss sg13_hv_nmos w=2u l=0.45u ng=1
xcf_hn cfn comp_high_hv sumn vss sg13_hv_nmos w=2u l=0.45u ng=1
xcf_ln cfn_lo comp_low_hv sumn_lo vss sg13_hv_nmos w=2u l=0.45u ng=1

* PLATE GROUNDS
* The Cf of the gain not in force keeps a DC path, because floating plates stop the
* operating point
xgnd_hp cfp comp_low_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xgnd_lp cfp_lo comp_high_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xgnd_hn cfn comp_low_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xgnd_ln cfn_lo comp_high_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* WIRE LOADS
xwinp inp vss cparasitic c=10f      ; 100 um of Metal2 to the core inputs
xwinn inn vss cparasitic c=10f

.ends sense_gain_select
