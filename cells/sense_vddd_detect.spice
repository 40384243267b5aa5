.subckt sense_vddd_detect vddd force vdd vss

* SENSE
* The pull-up's gate sits on vddd, so it is fully on with the logic supply absent and weak once
* the supply is up. The capacitor lifts the sense node with a fast vdd ramp, which the
* pull-up alone follows about 1 us late.
xpull sense vddd vdd vdd sg13_hv_pmos w=0.3u l=200u ng=1    ; 0.11 uA at most, 1.08 V logic, 3.6 V
xsense sense vddd vss vss sg13_hv_nmos w=4u l=0.45u ng=1    ; threshold 0.33 to 0.63 V
xcouple vdd sense cap_cmim w=8u l=8u                        ; 96 fF, force up by the end of a 1 us ramp

* BUFFER
* Two inverters square the slow sense node up, so force is high while vddd is absent.
xinv_p sense_b sense vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1  ; long, the input ramps slowly through its middle
xinv_n sense_b sense vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xbuf_p force sense_b vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1  ; four forcing gates
xbuf_n force sense_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends sense_vddd_detect
