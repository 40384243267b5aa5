.subckt sense_cmfb outp outn vcmref cmc ibcmfb vdd vss

* COMMON-MODE SENSE
XRP outp sense vss rhigh w=0.5u l=61.2u b=9         ; 2 Mohm, keeps the outputs lightly loaded
XRN outn sense vss rhigh w=0.5u l=61.2u b=9
* The bypass is kept small and XCS divides it down by about half above
* 1 MHz. This holds the loop's crossover under 9 MHz, so the core's cmc
* mirror pole can sit as low as 30 MHz, while the DC gain keeps its value.
XCP outp sense cap_cmim w=10u l=10u                 ; 0.15 pF
XCN outn sense cap_cmim w=10u l=10u
XCS sense vss cap_cmim w=14u l=14u                  ; 0.29 pF
XWS sense vss cparasitic c=10f

* TAIL AND OFFSET CURRENTS
XMB ibcmfb ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u   ; 10 uA unit, low VDSAT for the tail at 3.0 V
XMT1 tail ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u
XMT2 tail ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u
XMS cmc ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u

* ERROR AMPLIFIER
XM1 dump sense tail tail sg13_hv_pmos w=100u l=1u   ; own well on the tail to save headroom
XM2 cmc vcmref tail tail sg13_hv_pmos w=100u l=1u
XMD dump dump vss vss sg13_hv_nmos w=8u l=2u
XMK cmc dump vss vss sg13_hv_nmos w=8u l=2u

.ends sense_cmfb
