* First integrator

* Mid-rail reset switch: long channel, because its lower Vth still conducts at vcm at ss, 1.08 V, -40 C
.subckt int1_reset a g b vss w=2u
xm a g b vss sg13_lv_nmos w={w} l=0.5u ng=1 m=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
.ends int1_reset

* Bottom-plate short: long-channel transmission gate, because both plates sit near 0.6 V
* 30 um, because the Cs transfer lagged DAC1 and set the settling at ss_hot with 20 um
.subckt int1_short a b g gb vdd vss
xn a g b vss sg13_lv_nmos w=30u l=0.5u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u
xp a gb b vdd sg13_lv_pmos w=30u l=0.5u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u
.ends int1_short

* DAC unit pair: both plates reset to vcm in phi1d, then moved on phi2d
* t high: p plate to vrefp, n plate to vrefn (the DAC subtracts)
* The steering nodes sit at vrefp or vrefn, never at mid-rail, so short transmission gates conduct at every
* corner. The gates keep the plates off the steering devices until phi2d, because a code edge kicks a
* floating plate and the virtual ground sees it before phi2d.
.subckt int1_dac top_p top_n t tb vrefp vcm vrefn phi1d phi2d phi2db vdd vss cw=7u wp=16u wn=6u wt=12u wr=2u
xcp top_p plate_p cap_cmim w={cw} l={cw} m=1
xcn top_n plate_n cap_cmim w={cw} l={cw} m=1
xrp plate_p phi1d vcm vss int1_reset w={wr}
xrn plate_n phi1d vcm vss int1_reset w={wr}

* steer by the code
* PMOS four fingers, wider than the NMOS, because the path to vrefp sets DAC1 settling at ss
xsp steer_p tb vrefp vdd sg13_lv_pmos w={wp} l=0.13u ng=4 m=1 as={wp*0.265u} ad={wp*0.19u} ps={1.5*wp+2.12u} pd={wp+1.52u}
xsn steer_p tb vrefn vss sg13_lv_nmos w={wn} l=0.13u ng=2 m=1 as={wn*0.34u} ad={wn*0.19u} ps={2*wn+1.36u} pd={wn+0.76u}
xnp steer_n t vrefp vdd sg13_lv_pmos w={wp} l=0.13u ng=4 m=1 as={wp*0.265u} ad={wp*0.19u} ps={1.5*wp+2.12u} pd={wp+1.52u}
xnn steer_n t vrefn vss sg13_lv_nmos w={wn} l=0.13u ng=2 m=1 as={wn*0.34u} ad={wn*0.19u} ps={2*wn+1.36u} pd={wn+0.76u}

* join the plates on phi2d
* Equal widths, because a gate with the wider PMOS pulled both plates down at phi2d.
xgpn plate_p phi2d steer_p vss sg13_lv_nmos w={wt} l=0.13u ng=2 m=1 as={wt*0.34u} ad={wt*0.19u} ps={2*wt+1.36u} pd={wt+0.76u}
xgpp plate_p phi2db steer_p vdd sg13_lv_pmos w={wt} l=0.13u ng=2 m=1 as={wt*0.34u} ad={wt*0.19u} ps={2*wt+1.36u} pd={wt+0.76u}
xgnn plate_n phi2d steer_n vss sg13_lv_nmos w={wt} l=0.13u ng=2 m=1 as={wt*0.34u} ad={wt*0.19u} ps={2*wt+1.36u} pd={wt+0.76u}
xgnp plate_n phi2db steer_n vdd sg13_lv_pmos w={wt} l=0.13u ng=2 m=1 as={wt*0.34u} ad={wt*0.19u} ps={2*wt+1.36u} pd={wt+0.76u}
.ends int1_dac

.subckt int1 vinp vinn t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t2_0 t2_1 t2_2 t2_3
+ vop von vfp vfn cmc cmt vrefp vcm vrefn vcmi ibias
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* amplifier: vg_p feeds the inverting input, so v1 rises with vinp - vinn
xota vg_n vg_p vop von vcm cmc cmt ibias phi1 phi1b phi2 phi2b vdd vss ota1

* Compensation for the lightest load: 96 fF across the outputs whenever phi2d is low. With every
* switch open the loop crossed at 1.4 GHz with 37 deg. It is off in phi2d, so the integration does
* not see it. Long-channel switches for mid-rail; 8u, because 4u left the cap behind too much
* resistance at ff, 1.08 V, 125 C.
xcmp vop phi2db ccp vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcmn von phi2db ccn vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xccomp ccp ccn cap_cmim w=8u l=8u m=1

* Cs, 8 x 75 fF a side
xcsp0 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp1 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp2 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp3 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp4 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp5 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp6 top_p bot_p cap_cmim w=7u l=7u m=1
xcsp7 top_p bot_p cap_cmim w=7u l=7u m=1
xcsn0 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn1 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn2 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn3 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn4 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn5 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn6 top_n bot_n cap_cmim w=7u l=7u m=1
xcsn7 top_n bot_n cap_cmim w=7u l=7u m=1

* Ci1, 8 x 75 fF a side
xcip0 vg_p vfp cap_cmim w=7u l=7u m=1
xcip1 vg_p vfp cap_cmim w=7u l=7u m=1
xcip2 vg_p vfp cap_cmim w=7u l=7u m=1
xcip3 vg_p vfp cap_cmim w=7u l=7u m=1
xcip4 vg_p vfp cap_cmim w=7u l=7u m=1
xcip5 vg_p vfp cap_cmim w=7u l=7u m=1
xcip6 vg_p vfp cap_cmim w=7u l=7u m=1
xcip7 vg_p vfp cap_cmim w=7u l=7u m=1
xcin0 vg_n vfn cap_cmim w=7u l=7u m=1
xcin1 vg_n vfn cap_cmim w=7u l=7u m=1
xcin2 vg_n vfn cap_cmim w=7u l=7u m=1
xcin3 vg_n vfn cap_cmim w=7u l=7u m=1
xcin4 vg_n vfn cap_cmim w=7u l=7u m=1
xcin5 vg_n vfn cap_cmim w=7u l=7u m=1
xcin6 vg_n vfn cap_cmim w=7u l=7u m=1
xcin7 vg_n vfn cap_cmim w=7u l=7u m=1

* switch top plates of Cs and every DAC unit: vcmi in phi1, virtual ground in phi2
xtpc top_p phi1 vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xtnc top_n phi1 vcmi vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xtpv top_p phi2 vg_p vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xtnv top_n phi2 vg_n vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* sample the input until phi1d falls, then short the bottom plates on phi2d
xbsp vinp bot_p phi1d phi1db vdd vss bootsw
xbsn vinn bot_n phi1d phi1db vdd vss bootsw
xsh bot_p bot_n phi2d phi2db vdd vss int1_short

* code complements, one per bit
xtb0 t1b_0 t1_0 vdd vss sg13g2_inv_1
xtb1 t1b_1 t1_1 vdd vss sg13g2_inv_1
xtb2 t1b_2 t1_2 vdd vss sg13g2_inv_1
xtb3 t1b_3 t1_3 vdd vss sg13g2_inv_1
xtb4 t1b_4 t1_4 vdd vss sg13g2_inv_1
xtb5 t1b_5 t1_5 vdd vss sg13g2_inv_1
xtb6 t1b_6 t1_6 vdd vss sg13g2_inv_1
xtb7 t1b_7 t1_7 vdd vss sg13g2_inv_1
xsb0 t2b_0 t2_0 vdd vss sg13g2_inv_1
xsb1 t2b_1 t2_1 vdd vss sg13g2_inv_1
xsb2 t2b_2 t2_2 vdd vss sg13g2_inv_1
xsb3 t2b_3 t2_3 vdd vss sg13g2_inv_1

* DAC1: 8 x 75 fF a side, one unit per flash bit
xu0 top_p top_n t1_0 t1b_0 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu1 top_p top_n t1_1 t1b_1 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu2 top_p top_n t1_2 t1b_2 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu3 top_p top_n t1_3 t1b_3 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu4 top_p top_n t1_4 t1b_4 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu5 top_p top_n t1_5 t1b_5 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu6 top_p top_n t1_6 t1b_6 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac
xu7 top_p top_n t1_7 t1b_7 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac

* DAC2a: 4 x 37.5 fF a side, one unit per quant2 bit, switches at a quarter of DAC1's
xh0 top_p top_n t2_0 t2b_0 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac cw=4.95u wp=4u wn=1.5u wt=3u wr=1u
xh1 top_p top_n t2_1 t2b_1 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac cw=4.95u wp=4u wn=1.5u wt=3u wr=1u
xh2 top_p top_n t2_2 t2b_2 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac cw=4.95u wp=4u wn=1.5u wt=3u wr=1u
xh3 top_p top_n t2_3 t2b_3 vrefp vcm vrefn phi1d phi2d phi2db vdd vss int1_dac cw=4.95u wp=4u wn=1.5u wt=3u wr=1u
.ends int1
