.subckt gyrat_lines sa sb sc sd vss trise_a=0 trise_b=0 trise_c=0 trise_d=0
* SITES, EACH ON A LUMPED SENSE AND RETURN LINE
* 200 ohm and 200 fF each way: 1 mm of 1 um Metal3 with margin
rsense_a sa fa 200
csense_a fa vss 200f
xsite_a fa ra vss gyrat_site trise={trise_a}
rreturn_a ra vss 200
creturn_a ra vss 200f

rsense_b sb fb 200
csense_b fb vss 200f
xsite_b fb rb vss gyrat_site trise={trise_b}
rreturn_b rb vss 200
creturn_b rb vss 200f

rsense_c sc fc 200
csense_c fc vss 200f
xsite_c fc rc vss gyrat_site trise={trise_c}
rreturn_c rc vss 200
creturn_c rc vss 200f

rsense_d sd fd 200
csense_d fd vss 200f
xsite_d fd rd vss gyrat_site trise={trise_d}
rreturn_d rd vss 200
creturn_d rd vss 200f
.ends
