.subckt sense_amp_core sump sumn outp outn cmc ibcore power_on_hv power_off_hv vdd vss

* BIAS
* Every PMOS source is a multiple of one 10u/2u finger at 5 uA, so the ratios hold at every corner.
xbias ibcore ibcore vdd vdd sg13_hv_pmos w=20u l=2u ng=2        ; 10 uA from sense_bias
xsrc_lift_p lift_p ibcore vdd vdd sg13_hv_pmos w=50u l=2u ng=5  ; 25 uA
xsrc_lift_n lift_n ibcore vdd vdd sg13_hv_pmos w=50u l=2u ng=5
xsrc_shift_p shift_p ibcore vdd vdd sg13_hv_pmos w=30u l=2u ng=3 ; 15 uA
xsrc_shift_n shift_n ibcore vdd vdd sg13_hv_pmos w=30u l=2u ng=3
xsrc_fvf_a gate_na ibcore vdd vdd sg13_hv_pmos w=10u l=2u ng=1   ; 5 uA
xsrc_fvf_b gate_nb ibcore vdd vdd sg13_hv_pmos w=10u l=2u ng=1

* LIFT AND SHIFT
* Lift runs 40 uA (its source plus the shift) at the quad PMOS density, shift at the quad NMOS density.
* Lift, shift and quad share L = 1 um, so the loop's threshold terms track and W/L alone sets I_Q.
xlift_p vss sump lift_p lift_p sg13_hv_pmos w=640u l=1u ng=64
xlift_n vss sumn lift_n lift_n sg13_hv_pmos w=640u l=1u ng=64
xshift_p shift_p shift_p lift_p vss sg13_hv_nmos w=120u l=1u ng=12
xshift_n shift_n shift_n lift_n vss sg13_hv_nmos w=120u l=1u ng=12

* CROSS-COUPLED QUAD
* The PMOS wells sit on the common-source nodes. I_Q = 53 uA.
* Half the L of the first cut at the same gate area quarters the current density,
* which raises gm/ID and the loop gain by about 3.4 dB.
xquad_na top_a shift_p cs_a vss sg13_hv_nmos w=400u l=1u ng=40
xquad_pa x_a sumn cs_a cs_a sg13_hv_pmos w=800u l=1u ng=80
xquad_nb top_b shift_n cs_b vss sg13_hv_nmos w=400u l=1u ng=40
xquad_pb x_b sump cs_b cs_b sg13_hv_pmos w=800u l=1u ng=80

* PUSH MIRRORS, K = 6
* The 9.4 kohm drop (0.5 V at I_Q) below each diode biases the output cascode.
xmirp_a gate_pa gate_pa vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xres_pa gate_pa top_a vss rppd w=1u l=36u b=0
xoutp_a drain_pa gate_pa vdd vdd sg13_hv_pmos w=120u l=1u ng=12
xcasp_a outp top_a drain_pa vdd sg13_hv_pmos w=120u l=0.5u ng=12
xmirp_b gate_pb gate_pb vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xres_pb gate_pb top_b vss rppd w=1u l=36u b=0
xoutp_b drain_pb gate_pb vdd vdd sg13_hv_pmos w=120u l=1u ng=12
xcasp_b outn top_b drain_pb vdd sg13_hv_pmos w=120u l=0.5u ng=12

* NMOS CASCODE REFERENCE
* Half of I_Q from both branches. The upper tap biases the output cascodes, the lower one the followers.
xcopy_a casn gate_pa vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xcopy_b casn gate_pb vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xres_casn casn casf vss rppd w=1u l=32u b=0
xres_casf casf casd vss rppd w=1u l=73u b=0
xcasd casd casd vss vss sg13_hv_nmos w=5u l=1u ng=1

* PULL MIRRORS, K = 5.25
* A flipped-follower input holds each quad PMOS drain (x_a, x_b) near 0.4 V, well below a diode VGS.
xfvf_a gate_na casf x_a vss sg13_hv_nmos w=1u l=1u ng=1
xmirn_a x_a gate_na vss vss sg13_hv_nmos w=10u l=1u ng=4
xoutn_a drain_na gate_na vss vss sg13_hv_nmos w=52.5u l=1u ng=21
xcasn_a outn casn drain_na vss sg13_hv_nmos w=140u l=2u ng=14
xfvf_b gate_nb casf x_b vss sg13_hv_nmos w=1u l=1u ng=1
xmirn_b x_b gate_nb vss vss sg13_hv_nmos w=10u l=1u ng=4
xoutn_b drain_nb gate_nb vss vss sg13_hv_nmos w=52.5u l=1u ng=21
xcasn_b outp casn drain_nb vss sg13_hv_nmos w=140u l=2u ng=14

* COMMON-MODE CONTROL
* Fixed push and cmc pull enter below the cascodes, so they cost no output resistance.
xcmc cmc cmc vss vss sg13_hv_nmos w=10u l=2u ng=2
xcmc_p drain_nb cmc vss vss sg13_hv_nmos w=30u l=2u ng=6        ; 3x cmc
xcmc_n drain_na cmc vss vss sg13_hv_nmos w=30u l=2u ng=6
xpush_p drain_pa ibcore vdd vdd sg13_hv_pmos w=80u l=2u ng=8    ; 40 uA
xpush_n drain_pb ibcore vdd vdd sg13_hv_pmos w=80u l=2u ng=8

* POWER-DOWN
* The loop can hold a state of its own with ibcore gone, so the quad NMOS gates and both
* mirror pairs are held off as well. Release leaves by the start-up path, ibcore first.
xoff_gate_pa gate_pa power_on_hv vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xoff_ibcore ibcore power_on_hv vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1   ; every PMOS source off
xoff_gate_pb gate_pb power_on_hv vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xoff_shift_p shift_p power_off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_gate_na gate_na power_off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_gate_nb gate_nb power_off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1
xoff_shift_n shift_n power_off_hv vss vss sg13_hv_nmos w=1u l=0.5u ng=1

* OUTPUT LOAD, THE LOOP'S COMPENSATION
* The loop must hold with the ADC's sampling capacitor disconnected, so the core's own
* 12.6 pF per output sets the crossover. Two plates a side because one cmim stops at
* 5625 um2. Drawn over the core in MIM.
xcoutp1 outp vss cap_cmim w=60u l=70u      ; 6.3 pF
xcoutp2 outp vss cap_cmim w=60u l=70u
xcoutn1 outn vss cap_cmim w=60u l=70u
xcoutn2 outn vss cap_cmim w=60u l=70u

.ends sense_amp_core
