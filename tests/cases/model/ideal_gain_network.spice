* sense_gain_network of ideal resistors, the n side a little off the p side so that a swap shows

.subckt sense_gain_network sensep sensen sump sumn sump_lo sumn_lo cfp cfn cfp_lo cfn_lo outp outn vss
rinp sensep sump 10k
rfp1 sump sump_lo 10k
rfp2 sump_lo outn 90k
rinn sensen sumn 10.1k
rfn1 sumn sumn_lo 10k
rfn2 sumn_lo outp 91k
cfp cfp outn 300f
cfn cfn outp 300f
cfp_lo cfp_lo outn 600f
cfn_lo cfn_lo outp 600f
.ends sense_gain_network
