* sense_gain_load

.subckt sense_gain_load outp outn vss

* OUTPUT CMIM
* The low gain's feedback factor near the crossover is about 1.5 times the high gain's, so
* each output takes 14.7 pF on top of the core's 12.6 pF. The plates stay connected in both
* gains. Switching them in with the gain pulled the output common mode from 1.49 to 0.81 V,
* which the CMFB took 1.5 us to restore.
xcp1 outp vss cap_cmim w=70u l=70u
xcp2 outp vss cap_cmim w=70u l=70u
xcn1 outn vss cap_cmim w=70u l=70u
xcn2 outn vss cap_cmim w=70u l=70u

.ends sense_gain_load
