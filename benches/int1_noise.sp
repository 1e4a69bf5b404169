int1 input-referred noise, estimated from .noise in each phase
.include $ROOT/spice/int1.spice

* supply, references and bias current
vdd vdd 0 {vdd}
vrefp vrefp 0 {vdd*2/3}
vcm vcm 0 {vdd/2}
vrefn vrefn 0 {vdd/3}
vcmi vcmi 0 0.25
ibias vdd ibias 20u

* input at its common mode through the source resistance
vinp vinp_s 0 dc 0.6 ac 1
vinn vinn_s 0 0.6
rinp vinp_s vinp 100
rinn vinn_s vinn 100

* phases as DC levels through kit inverters; phi2 is held first
vph1 ph1_in 0 {vdd}
vph2 ph2_in 0 0
xi1 phi1 ph1_in vdd 0 sg13g2_inv_4
xi1b phi1b phi1 vdd 0 sg13g2_inv_4
xi1d phi1d ph1_in vdd 0 sg13g2_inv_4
xi1db phi1db phi1d vdd 0 sg13g2_inv_4
xi2 phi2 ph2_in vdd 0 sg13g2_inv_4
xi2b phi2b phi2 vdd 0 sg13g2_inv_4
xi2d phi2d ph2_in vdd 0 sg13g2_inv_4
xi2db phi2db phi2d vdd 0 sg13g2_inv_4

* integrator at mid code (K1 = 0, K2 = 0)
xdut vinp vinn vdd vdd vdd vdd 0 0 0 0 vdd vdd 0 0 vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 int1

* load: wire to int2 and a copy of int2's Cs2 branch
xwp vop 0 cparasitic c=10f
xwn von 0 cparasitic c=10f
xs2bsp vop s2bp phi1d phi1db vdd 0 bootsw
xs2bsn von s2bn phi1d phi1db vdd 0 bootsw
xs2p0 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p1 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p2 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p3 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p4 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p5 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p6 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2p7 s2tp s2bp cap_cmim w=4.03u l=4.03u m=1
xs2n0 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n1 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n2 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n3 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n4 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n5 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n6 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2n7 s2tn s2bn cap_cmim w=4.03u l=4.03u m=1
xs2tp s2tp phi1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2tn s2tn phi1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2shn s2bp phi2d s2bn 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2shp s2bp phi2db s2bn vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loops closed through the break sources
vtp vfp vop dc 0 ac 0
vtn vfn von dc 0 ac 0
vtc cmt cmc dc 0 ac 0

* Bench-only DC paths, noiseless and open above a few kHz. The virtual grounds return to the far plates of Ci1
* through a level shift that sets v1 (0 or the swing extreme), and cmc to the output common mode
* through the level that the refresh capacitors carry.
vdcp dcp vfp dc {0.25 - vdd/2}
vdcn dcn vfn dc {0.25 - vdd/2}
rdcp dcp xdut.vg_p 100meg noisy=0
rdcn dcn xdut.vg_n 100meg noisy=0
elvp shp cmc vcm ibias 1
elvn shn cmc vcm ibias 1
rlvp vop shp 10meg noisy=0
rlvn von shn 10meg noisy=0

* Bench-only DC paths for nodes held only by capacitors: floating plates, the compensation
* capacitor and the bootstrap capacitors, which hold about vdd while their switch is on.
rdbp xdut.bot_p vcm 1G noisy=0
rdbn xdut.bot_n vcm 1G noisy=0
rdccp xdut.ccp vcm 1G noisy=0
rdccn xdut.ccn vcm 1G noisy=0
rdsp s2tp vcmi 1G noisy=0
rdsn s2tn vcmi 1G noisy=0
rdsbp s2bp vcm 1G noisy=0
rdsbn s2bn vcm 1G noisy=0
vbt1 bt1 xdut.xbsp.bot dc {vdd}
lbt1 bt1 xdut.xbsp.top 1G
vbt2 bt2 xdut.xbsn.bot dc {vdd}
lbt2 bt2 xdut.xbsn.top 1G
vbt3 bt3 xs2bsp.bot dc {vdd}
lbt3 bt3 xs2bsp.top 1G
vbt4 bt4 xs2bsn.bot dc {vdd}
lbt4 bt4 xs2bsn.top 1G

* charge sampled on the top plates in phi1 (Cs, DAC1, DAC2a), referred to v1 through Ci1
bqp qp 0 v = (600f*(v(xdut.top_p) - v(xdut.bot_p)) + 75f*(v(xdut.top_p) - v(xdut.xu0.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu1.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu2.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu3.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu4.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu5.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu6.plate_p)) + 75f*(v(xdut.top_p) - v(xdut.xu7.plate_p)) + 37.5f*(v(xdut.top_p) - v(xdut.xh0.plate_p)) + 37.5f*(v(xdut.top_p) - v(xdut.xh1.plate_p)) + 37.5f*(v(xdut.top_p) - v(xdut.xh2.plate_p)) + 37.5f*(v(xdut.top_p) - v(xdut.xh3.plate_p)))/600f
bqn qn 0 v = (600f*(v(xdut.top_n) - v(xdut.bot_n)) + 75f*(v(xdut.top_n) - v(xdut.xu0.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu1.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu2.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu3.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu4.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu5.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu6.plate_n)) + 75f*(v(xdut.top_n) - v(xdut.xu7.plate_n)) + 37.5f*(v(xdut.top_n) - v(xdut.xh0.plate_n)) + 37.5f*(v(xdut.top_n) - v(xdut.xh1.plate_n)) + 37.5f*(v(xdut.top_n) - v(xdut.xh2.plate_n)) + 37.5f*(v(xdut.top_n) - v(xdut.xh3.plate_n)))/600f

.options method=gear reltol=1e-4
.nodeset v(vop)={vdd/2} v(von)={vdd/2} v(xdut.vg_p)=0.25 v(xdut.vg_n)=0.25 v(cmc)=0.45 v(cmt)=0.45

.control
op
let supply = v(vdd)
set sup = "$&supply"

* phi2: output noise of the closed integrator, frozen when phi2 opens
noise v(vop, von) vinp dec 20 1k 100g
setplot noise2
let sigma2 = onoise_total*1e6
set s2 = "$&sigma2"

* phi1: noise charge sampled on the top plates
alter vph1 dc = 0
alter vph2 dc = $sup
noise v(qp, qn) vinp dec 20 1k 100g
setplot noise4
let sigma1 = onoise_total*1e6
set s1 = "$&sigma1"

* The sampled noise is white up to fs/2, so 1/8 of it falls in the 2.5 MHz band (OSR 8).
* ngspice has no periodic noise analysis: each phase is a static network, so this is an estimate.
let inband = sqrt(($s1^2 + $s2^2)/8)
echo "noise_phi1_uv = $s1"
echo "noise_phi2_uv = $s2"
echo "noise_uv = $&inband"
.endc
.end
