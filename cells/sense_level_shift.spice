.subckt sense_level_shift in out out_b force_low force_high vddd vdd vss

* INPUT COMPLEMENT
xinv_p in_b in vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1      ; twice the NMOS, only 6 uA/um at ss, -40 C, 1.08 V
xinv_n in_b in vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* PULL-DOWNS
xpull latch_b in vss vss sg13_hv_nmos w=4u l=0.45u ng=1     ; 94 uA at least, gate at vddd
xpull_b latch in_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* CROSS-COUPLED LOAD
* The loads are long and narrow, so each pull-down sinks at least 3.9 times what its PMOS
* sources with the gate at vss (ss, -40 C, 3.6 V, 1.08 V logic).
xload latch latch_b vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1   ; 37 uA at most, 3.6 V
xload_b latch_b latch vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1

* FORCED STATE
* With vddd absent both pull-downs are off and the latch keeps whatever state it woke in. The
* force inputs come from the vddd detector at vdd levels and override the latch, so each bit
* takes its own safe state in one identical cell. The channel ties the unused input to vss,
* which keeps the two latch nodes equally loaded.
xforce_low latch force_low vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1   ; out to 0, 5.3 loads at mid-rail, sf, -40 C, 3.6 V
xforce_high latch_b force_high vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; out to 1

* OUTPUT INVERTERS
xout_p out latch_b vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1    ; 0.3 pF of switch gates within a few ns
xout_n out latch_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xout_b_p out_b latch vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1  ; same load on each latch node
xout_b_n out_b latch vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIRE LOADS
xwire in_b vss cparasitic c=3f
xwire_latch latch vss cparasitic c=5f
xwire_latch_b latch_b vss cparasitic c=5f

.ends sense_level_shift
