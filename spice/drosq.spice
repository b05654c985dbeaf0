* DROSQ top: the IF back end of a 2.4 GHz sensor-node receiver.
* ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2 -> ED (+ replica) -> SF, with the bias,
* the clock gate and the synthesised sequencer.  Not a listed cell: the leaf blocks
* are, and the benches include this file.  Kit standard cells connect in the kit's
* SPICE port order (A B VGND VNB VPB VPWR X).  cw_* are estimated wire loads of the
* nets between blocks (about 0.1 fF/um of metal 1-2 over the lengths expected in a
* 300 x 300 um macro), not designed capacitors.

.subckt drosq vdd vss inp inn en g1 g0 clk ibias outp outn ready

* Clock gate at the pin, ahead of every buffer and flop: no edge reaches the
* sequencer while en is low (design review R9), nor once the sequence is done
* (clk_on falls at the falling edge after ready; then nothing in the macro
* switches with the clock, and the gate's output stops loading the clock net).
xclkg clk en clk_on vss vss vdd vdd clkg sky130_fd_sc_hd__and3_1
* Gain-code inverters for the input-segment selects (static pins).
xg0b g0 vss vss vdd vdd g0_b sky130_fd_sc_hd__inv_1
xg1b g1 vss vss vdd vdd g1_b sky130_fd_sc_hd__inv_1

xbias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias

* IF chain.  g0 steps NAUTA1 by 6 dB (sel6), g1 steps NAUTA2 by 12 dB (sel12).
xacc0 vdd vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b vdd vss fs fs_b drosq_nauta1
xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 vdd vss g1 g1_b fs fs_b drosq_nauta2
xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc

* Detector and output followers.
xed vdd vss a2p a2n edp edn vbn_ed drosq_ed
xsf vdd vss edp edn outp outn vb_sf vbn_ed pon_b drosq_sf

* Sequencer, synthesised to sky130_fd_sc_hd (build/seq/drosq_seq.spice).
xseq vdd vss clkg en por_ok bias_ok pon pon_b fs fs_b ready clk_on drosq_seq

* Estimated wire loads (fF): signal nets between blocks, about 50-150 um each.
cw_a0p a0p vss 8f
cw_a0n a0n vss 8f
cw_n1p n1p vss 10f
cw_n1n n1n vss 10f
cw_a1p a1p vss 8f
cw_a1n a1n vss 8f
cw_n2p n2p vss 10f
cw_n2n n2n vss 10f
cw_a2p a2p vss 8f
cw_a2n a2n vss 8f
cw_edp edp vss 10f
cw_edn edn vss 10f
* Control nets run across the macro: about 200 um each.
cw_clkg clkg vss 20f
cw_fs fs vss 20f
cw_fsb fs_b vss 20f
cw_pon pon vss 20f
cw_ponb pon_b vss 20f
cw_vcm1 vcm1 vss 8f
cw_vcm2 vcm2 vss 8f
cw_vcmed vcm_ed vss 10f
.ends drosq
