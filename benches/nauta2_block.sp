* DROSQ bench nauta_block (NAUTA2): the second IF stage drosq_nauta2 alone, for its
* drawn layout. Its differential gain at 6 MHz at the top code, input pins to output
* pins, as the chain biases, drives and loads it.
* Bias as drosq_bias makes it: 4 uA into a kit pfet diode of 3 units (W=1 L=1, the
* rail source's unit) with its 2.2 pF MIM to vdd gives vbp, so each of the stage's
* 66 rail-source units carries 4/3 uA (88 uA); the current comes from a source with 20 MOhm
* across it (a real mirror's output resistance). vcm is the stage's own replica output,
* which biases its inputs through the coupling's resistors, as in the macro.
* Input: NAUTA1's output stood in for by 2 kOhm a side into ACC1's coupling (15 pF MIM
* a side, 310 um of res_high_po to vcm), as in drosq_acc.
* Load: ACC2 and the detector. Each output drives ACC2's 15 pF coupling in series with
* the detector's input: 48 fF + 6.9 uS a side at 6 MHz (the schematic detector with its
* AC-coupled gates, differential drive, tt), to which the 10 fF wire between the blocks
* adds: about 60 fF, taken as one kit MIM of 5.4 x 5.4 um a side (top plate on the
* output); the 6.9 uS is left out.
* Code: top (sel12 high); sel6 tied high and sel6_b low, as in the macro; fs low (running).
* Figures: nauta2_gain (V/V) and nauta2_gain_db, |outp - outn| / |inp - inn| at 6 MHz;
* rail_v, vcm_v, the operating point (for information).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* --- bias
Ibp vbp 0 4u
Rbp vbp 0 20meg
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* --- source: 1 V differential AC, 2 kOhm a side, into ACC1's coupling
Vsp esp 0 dc 0 ac 0.5
Vsn esn 0 dc 0 ac 0.5 180
Rsp esp sp 2k
Rsn esn sn 2k
XCCP sp inp sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XCCN sn inn sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XRBP inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
XRBN inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
* --- the stage
Xn2 vdd vss inp inn outp outn vbp vcm hi lo hi lo lo hi drosq_nauta2
* --- load: ACC2 into the detector, as an equivalent MIM a side
XLP outp vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XLN outn vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
.control
set num_threads=1
op
let rail = v(xn2.rail)
echo "rail_v = $&rail"
echo "vcm_v = $&v(vcm)"
ac lin 1 6meg 6meg
let g = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let gdb = 20 * log10(g)
echo "nauta2_gain = $&g"
echo "nauta2_gain_db = $&gdb"
.endc
.end
