* two blocks on phi1 and phi2d, one driver
.subckt sw a b g vss w=2u
xm a g b vss sg13_lv_nmos w={w} l=0.13u ng=2 m=1
.ends sw
.subckt blocka phi1 phi2d vss
xs1 n1 n2 phi1 vss sw w=3u
xs2 n3 n4 phi2d vss sw
xl phi1 vss cparasitic c=5f
.ends blocka
.subckt blockb phi1 vdd vss
xp n5 phi1 n6 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2
.ends blockb
.subckt driver phi1 phi2d vdd vss
xd phi1 x vss vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
.ends driver
.subckt adc vdd vss
xclkgen phi1 phi2d vdd vss driver
xa phi1 phi2d vss blocka
xb phi1 vdd vss blockb
xw phi2d vss cparasitic c=20f
.ends adc
