.subckt sense_cmfb outp outn vcmref cmc ibcmfb power_on_hv power_off_hv vdd vss

* COMMON-MODE SENSE
XRP outp sense vss rhigh w=0.5u l=61.2u b=9         ; 2 Mohm, keeps the outputs lightly loaded
XRN outn sense vss rhigh w=0.5u l=61.2u b=9
* The bypass goes straight to the pair's gate with no divider to vss. A divider made the
* sense path a lag network with a doublet near 0.3 MHz, below the loop's 1.2 MHz crossover,
* so the common mode overshot by 0.4 V after a late iref and took 1 us to settle.
XCP outp sense cap_cmim w=10u l=10u                 ; 0.15 pF
XCN outn sense cap_cmim w=10u l=10u
XWS sense vss cparasitic c=10f

* TAIL AND OFFSET CURRENTS
XMB ibcmfb ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 ; 10 uA unit, low VDSAT for the tail at 3.0 V
XMT1 tail ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMT2 tail ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XMS cmc ibcmfb vdd vdd sg13_hv_pmos w=20u l=2u ng=2

* ERROR AMPLIFIER
* XMK takes the sense-side current back out of cmc and XMS adds 10 uA, so
* cmc carries 10 uA + I(XM2) - I(XM1). That doubles the transconductance of
* the pair for no extra tail current. cmc spans 0 to 30 uA.
XM1 dump sense tail tail sg13_hv_pmos w=200u l=1u ng=10 ; weak inversion for gm, own well on the tail
XM2 cmc vcmref tail tail sg13_hv_pmos w=200u l=1u ng=10
XMD dump dump vss vss sg13_hv_nmos w=8u l=2u
XMK cmc dump vss vss sg13_hv_nmos w=8u l=2u

* POWER-DOWN
* With ibcmfb gone the tail and XMS stop, and cmc is held low so that the core's pull is off.
xoff_tail ibcmfb power_on_hv vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xoff_cmc cmc power_off_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends sense_cmfb
