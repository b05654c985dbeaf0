* DROSQ bench bias: drosq_bias alone, three copies in one transient.
* A: steady supply. en low and pon low to 20 us (power-down current), en high at
*    20 us, pon high at 30 us; line currents read at 80 us into stand-ins of the
*    loads (NAUTA1 rail source 138 units, NAUTA2 66 units, two followers of
*    5 units each, two ED tails); then ibias ramps 1 -> 0 uA (100-300 us) and
*    back (300-500 us): bias_ok's falling and rising thresholds.
* B: supply ramp 0 -> vdd in 10 us (10-20 us), en tied to the supply, pon low.
* C: supply ramp 0 -> vdd in 1 ms, en tied to the supply, pon low.
* ibias of each copy is an ideal 1 uA source from its own supply (not counted);
* the load stand-ins have their own supply at vdd.
* Figures: off_bias_na (A, 5-15 us), bias_ua (A's own current at 80 us),
*   vbp1_unit_ua, vbp2_unit_ua, sf_ua (per follower), ed_tail_ua (per tail),
*   vbn_ed_v, vcm_ed_v, ibias_v, bias_ok_th_dn_ua, bias_ok_th_up_ua,
*   bias_ok_hyst_ua, por_en_dip_v (por_ok dip when en rises on a steady supply),
*   B: por_det_fast_v (supply where the supply detector releases the RC),
*   por_delay_us (from that release to por_ok rising), por_after_ramp_us (por_ok
*   rise after the ramp's end), por_vdd_fast_v (supply at por_ok's rise);
*   C: por_vdd_v (the supply when por_ok rises for good), por_pre_max_v (highest
*   por_ok before that, in the first half of the ramp: below ~0.7 V nothing is
*   defined and por_ok may follow vdd).
Vdd vda 0 {vdd}
Vdl vdl 0 {vdd}
Vib vib 0 {vdd}
Vss vss 0 0
* --- copy A -------------------------------------------------------------------
Ven ena 0 PWL(0 0 20u 0 20.01u {vdd})
Vpon pona 0 PWL(0 0 30u 0 30.01u {vdd})
Vponb ponba 0 PWL(0 {vdd} 30u {vdd} 30.01u 0)
Iiba vib iba PWL(0 1u 100u 1u 300u 0 500u 1u)
Xa vda vss iba ena pona ponba p1a p2a sfa bna cma boka pora drosq_bias
XL1 r1 p1a vdl vdl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=138
XL2 r2 p2a vdl vdl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=66
XL3 r3 sfa vdl vdl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XL4 r4 sfa vdl vdl sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XL5 r5 bna vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL6 r6 bna vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vr1 r1 0 {vdd-0.5}
Vr2 r2 0 {vdd-0.5}
Vr3 r3 0 1.1
Vr4 r4 0 1.1
Vr5 r5 0 0.2
Vr6 r6 0 0.2
Ccm cma 0 1p
* --- copy B: 10 us supply ramp ------------------------------------------------
Vdb vdb 0 PWL(0 0 10u 0 20u {vdd})
Iibb vib ibb 1u
Xb vdb vss ibb vdb vss vdb p1b p2b sfb bnb cmb bokb porb drosq_bias
* --- copy C: 1 ms supply ramp -------------------------------------------------
Vdc vdc 0 PWL(0 0 1m {vdd})
Iibc vib ibc 1u
Xc vdc vss ibc vdc vss vdc p1c p2c sfc bnc cmc bokc porc drosq_bias
.control
set num_threads=1
save v(xb.y) v(vda) v(boka) v(pora) v(porb) v(porc) v(vdb) v(vdc) i(vdd) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) v(bna) v(cma) v(iba) v(ena)
tran 0.1u 1.1m 0 0.2u
meas tran ioff avg i(vdd) from=5u to=15u
let off = -ioff * 1e9
echo "off_bias_na = $&off"
meas tran ion find i(vdd) at=80u
let bon = -ion * 1e6
echo "bias_ua = $&bon"
meas tran i1 find i(vr1) at=80u
meas tran i2 find i(vr2) at=80u
meas tran i3 find i(vr3) at=80u
meas tran i5 find i(vr5) at=80u
let u1 = i1 / 100 * 1e6
let u2 = i2 / 35 * 1e6
let u3 = i3 * 1e6
let u5 = -i5 * 1e6
echo "vbp1_unit_ua = $&u1"
echo "vbp2_unit_ua = $&u2"
echo "sf_ua = $&u3"
echo "ed_tail_ua = $&u5"
meas tran vbn find v(bna) at=80u
meas tran vcm find v(cma) at=80u
meas tran vib find v(iba) at=80u
echo "vbn_ed_v = $&vbn"
echo "vcm_ed_v = $&vcm"
echo "ibias_v = $&vib"
meas tran vdda find v(vda) at=80u
let hv = vdda / 2
meas tran tdn when v(boka)=$&hv fall=1 from=100u
meas tran tup when v(boka)=$&hv rise=1 from=300u
let thd = (300e-6 - tdn) / 200e-6
let thu = (tup - 300e-6) / 200e-6
let hys = thu - thd
echo "bias_ok_th_dn_ua = $&thd"
echo "bias_ok_th_up_ua = $&thu"
echo "bias_ok_hyst_ua = $&hys"
meas tran pmin min v(pora) from=19u to=60u
let dip = vdda - pmin
echo "por_en_dip_v = $&dip"
let hb = v(porb) - v(vdb) / 2
meas tran tpb when hb=0 rise=last
let yb = v(xb.y) - v(vdb) / 2
meas tran tyb when yb=0 fall=1 from=15u
let pdel = (tpb - tyb) * 1e6
let prmp = (tpb - 20e-6) * 1e6
meas tran vyb find v(vdb) at=$&tyb
echo "por_det_fast_v = $&vyb"
echo "por_delay_us = $&pdel"
echo "por_after_ramp_us = $&prmp"
meas tran vpb find v(vdb) at=$&tpb
echo "por_vdd_fast_v = $&vpb"
let hc = v(porc) - v(vdc) / 2
meas tran tpc when hc=0 rise=last
meas tran vpc find v(vdc) at=$&tpc
echo "por_vdd_v = $&vpc"
meas tran ppre max v(porc) from=0 to=555u
echo "por_pre_max_v = $&ppre"
.endc
.end
