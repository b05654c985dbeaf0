* DROSQ bench nauta_block (NAUTA1): the first IF stage drosq_nauta1 alone, for its
* drawn layout. Its differential gain at 6 MHz at the top code, input pins to output
* pins, as the chain biases, drives and loads it.
* Bias as drosq_bias makes it: 5 uA into a kit pfet diode of 5 units (W=1 L=1, the
* rail source's unit) with its 2.2 pF MIM to vdd gives vbp, so each rail-source unit
* carries 1 uA; the current comes from a source with 20 MOhm across it (a real
* mirror's output resistance). vcm is the stage's own replica output, which biases its
* inputs through the coupling's resistors, as in the macro.
* Input: the receiver's source, 2 kOhm + 1 pF a side, into ACC0's coupling (26 pF MIM a
* side, 310 um of res_high_po to vcm), as in drosq_acc_in.
* Load: ACC1 and NAUTA2. Each output drives ACC1's 15 pF coupling in series with
* NAUTA2's input (0.55 pF a side at 6 MHz, Miller included; its 6.9 uS left out): about
* 0.53 pF, to which the 10 fF wire between the blocks adds. Taken as one kit MIM of
* 16.2 x 16.2 um a side (top plate on the output).
* Code: top (sel6 high); sel12 tied high and sel12_b low, as in the macro; fs low (running).
* Figures: nauta1_gain (V/V) and nauta1_gain_db, |outp - outn| / |inp - inn| at 6 MHz;
* rail_v, vcm_v, the operating point (for information).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* --- bias
Ibp vbp 0 5u
Rbp vbp 0 20meg
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* --- source: 1 V differential AC, 2 kOhm + 1 pF a side, into ACC0's coupling
Vsp esp 0 dc 0 ac 0.5
Vsn esn 0 dc 0 ac 0.5 180
Rsp esp sp 2k
Rsn esn sn 2k
XSCP sp vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XSCN sn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCCP sp inp sky130_fd_pr__cap_mim_m3_1 w=114 l=114
XCCN sn inn sky130_fd_pr__cap_mim_m3_1 w=114 l=114
XRBP inp vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
XRBN inn vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
* --- the stage
Xn1 vdd vss inp inn outp outn vbp vcm hi lo hi lo lo hi drosq_nauta1
* --- load: ACC1 into NAUTA2, as an equivalent MIM a side
XLP outp vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
XLN outn vss sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
.control
set num_threads=1
op
let rail = v(xn1.rail)
echo "rail_v = $&rail"
echo "vcm_v = $&v(vcm)"
ac lin 1 6meg 6meg
let g = mag(v(outp) - v(outn)) / mag(v(inp) - v(inn))
let gdb = 20 * log10(g)
echo "nauta1_gain = $&g"
echo "nauta1_gain_db = $&gdb"
.endc
.end
