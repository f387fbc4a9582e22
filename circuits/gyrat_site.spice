.subckt gyrat_site sense ret vss trise=0
* SENSING DEVICE
* eight 20 um fingers keep M3 deep in weak inversion at 1 to 3 uA, where VGS falls fastest
* with temperature, and the 640 um2 gate holds the site offset and its drift small
xm3 sense sense ret vss sg13_hv_nmos w=160u l=4u ng=8 trise={trise}

* DUMMIES
* one finger each side, off and tied to the return, so both end fingers see the same neighbours
xdum_l ret ret ret vss sg13_hv_nmos w=20u l=4u trise={trise}
xdum_r ret ret ret vss sg13_hv_nmos w=20u l=4u trise={trise}
.ends
