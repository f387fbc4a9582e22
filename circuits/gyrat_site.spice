.subckt gyrat_site sense ret vss trise=0
* SENSING DEVICE
* 5/1 sits near weak inversion at 1 uA, where VGS falls 0.85 mV/K; L of 1 um keeps its threshold mismatch low
xm3 sense sense ret vss sg13_hv_nmos w=5u l=1u trise={trise}

* DUMMIES
* one each side, off and tied to the return, so both edges of M3 see the same neighbours
xdum_l ret ret ret vss sg13_hv_nmos w=5u l=1u trise={trise}
xdum_r ret ret ret vss sg13_hv_nmos w=5u l=1u trise={trise}
.ends
