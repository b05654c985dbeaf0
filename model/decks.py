"""The plain ngspice decks of the bench `model` (model/bench.py writes them into $SIGNOFF_DIR).

Every deck includes signoff's header (models, corner, temperature, .param vdd)
and netlist (the leaf blocks: NAUTA1, NAUTA2 and the detector from their
extracted layouts, the bias, couplings and followers from their schematics),
runs on one thread, and holds the IF chain as benches/ac.sp does:

    source 2 kOhm + 1 pF a side -> ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2
    -> detector -> followers -> 2 pF a side

on the real drosq_bias (1 uA from its own source), top gain code, with the
estimated wire loads of spice/drosq.spice.  Control pins are driven by bench
sources through 1 kOhm with 2 ns edges.

    smallsig  operating point; AC 2-12 MHz: the source's load, each block's
              transfer at its pins; the detector's hold pole and the followers'
              response; supply coupling; .noise from the source EMF (default
              sparse solver: KLU breaks .noise)
    sweep     a 7 MHz carrier whose amplitude grows linearly from 0 to SWEEP_MAX
              (differential EMF, peak) over SWEEP_TIME: each block's AM-AM and
              the detector's conversion, read cycle by cycle (KLU)
    tone      the transistor figure: the chain from power-down, started as the
              sequencer starts it (en, then pon and fs together, fs released
              after FS_TIME), on the rows' stimulus A (1 + cos wm t) cos wc t
              (KLU)
"""

import math

F_CARRIER = 7e6          # the rows' carrier: 6 MHz IF offset by +1 MHz
F_TONE = 250e3           # sideband spacing
AMP = 4e-3               # the rows' carrier, differential peak EMF
SWEEP_MAX = 24e-3        # largest EMF of the sweep: three times the rows' envelope peak
SWEEP_TIME = 48e-6       # 336 carrier cycles; 0.07 mV (0.5 % at 14 mV) a cycle
POINTS = 20              # time points a carrier cycle in the sweep
T_EN = 0.2e-6            # tone deck: en rises
T_PON = 0.5e-6           # pon and fs rise
FS_TIME = 3e-6           # fs held high (the sequencer's 48 cycles at 16 MHz)
TONE_END = 96.5e-6       # the tone deck's end: the last two periods are read (the chain's
                         # slow drift after start-up is below 0.05 dB a period pair by ~70 us)
TONE_STEP = 5e-9         # its largest step (28 points a carrier period; 10 ns read the
                         # settled tone 1.0 % lower at tt, 2.5 ns 0.26 % higher)

CHAIN = """\
Vdd vdd 0 {vdd}
Vss vss 0 0
* the reference current from its own supply, so it is not counted in vdd's current
Vref vref 0 {vdd}
Iib vref ibias 1u
Xbias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
Xacc0 vdd vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b hi lo fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo g1 g1_b fs fs_b drosq_nauta2
Xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc
Xed vdd vss a2p a2n edp edn vbn_ed drosq_ed
Xsf vdd vss edp edn outp outn vb_sf vbn_ed pon_b drosq_sf
Clp outp 0 2p
Cln outn 0 2p
* source: 2 kOhm + 1 pF a side from the EMF nodes esp, esn
Rsp esp inp 2k
Rsn esn inn 2k
Csp inp 0 1p
Csn inn 0 1p
* estimated wire loads, as in spice/drosq.spice
cw_a0p a0p 0 8f
cw_a0n a0n 0 8f
cw_n1p n1p 0 10f
cw_n1n n1n 0 10f
cw_a1p a1p 0 8f
cw_a1n a1n 0 8f
cw_n2p n2p 0 10f
cw_n2n n2n 0 10f
cw_a2p a2p 0 8f
cw_a2n a2n 0 8f
cw_edp edp 0 10f
cw_edn edn 0 10f
cw_vcm1 vcm1 0 8f
cw_vcm2 vcm2 0 8f
cw_vcmed vcm_ed 0 10f
cw_fs fs 0 20f
cw_fsb fs_b 0 20f
cw_pon pon 0 20f
cw_ponb pon_b 0 20f
"""

# Gain pins through 1 kOhm: code "11" is the top gain; g0 low steps NAUTA1 by 6 dB, g1 low
# steps NAUTA2 by 12 dB.
def gain_pins(code):
    if code not in ("11", "10", "01", "00"):
        raise ValueError(f"gain code {code!r}")
    level = {"1": ("hir", "lor"), "0": ("lor", "hir")}
    g1, g0 = level[code[0]], level[code[1]]
    return (f"Rg0 {g0[0]} g0 1k\nRg0b {g0[1]} g0_b 1k\n"
            f"Rg1 {g1[0]} g1 1k\nRg1b {g1[1]} g1_b 1k\n")


# Static control levels through 1 kOhm: running (en, pon high, fs low).
def static(code="11"):
    return """\
Vhi hir 0 {vdd}
Vlo lor 0 0
Rhi hir hi 1k
Rlo lor lo 1k
Ren hir en 1k
Rpon hir pon 1k
Rponb lor pon_b 1k
Rfs lor fs 1k
Rfsb hir fs_b 1k
""" + gain_pins(code)


# Start-up as the sequencer gives it: en, then pon and fs together; fs falls FS_TIME later.
def startup(code="11"):
    on, fs_off = T_PON, T_PON + FS_TIME
    return f"""\
Vhi hir 0 {{vdd}}
Vlo lor 0 0
Rhi hir hi 1k
Rlo lor lo 1k
{gain_pins(code)}Ven enr 0 pwl(0 0 {T_EN:g} 0 {T_EN + 2e-9:g} {{vdd}})
Ren enr en 1k
Vpon ponr 0 pwl(0 0 {on:g} 0 {on + 2e-9:g} {{vdd}})
Rpon ponr pon 1k
Vponb ponbr 0 pwl(0 {{vdd}} {on:g} {{vdd}} {on + 2e-9:g} 0)
Rponb ponbr pon_b 1k
Vfs fsr 0 pwl(0 0 {on:g} 0 {on + 2e-9:g} {{vdd}} {fs_off:g} {{vdd}} {fs_off + 2e-9:g} 0)
Rfs fsr fs 1k
Vfsb fsbr 0 pwl(0 {{vdd}} {on:g} {{vdd}} {on + 2e-9:g} 0 {fs_off:g} 0 {fs_off + 2e-9:g} {{vdd}})
Rfsb fsbr fs_b 1k
"""


def head(title, header, netlist):
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n"


# Names of the AC transfers written by smallsig (real and imaginary parts of each).
AC_COLUMNS = ("hin", "yl", "t0", "g1", "t1", "g2", "t2")


def smallsig(header, netlist, code="11"):
    """Operating point, AC transfers, hold pole, followers, supply coupling, noise."""
    ratios = {
        "hin": "(v(inp) - v(inn))/(v(esp) - v(esn))",     # source divider, EMF to pins
        "yl": "((v(esp) - v(inp))/2e3)/v(inp)",           # admittance into ACC0, a side
        "t0": "(v(a0p) - v(a0n))/(v(inp) - v(inn))",       # ACC0
        "g1": "(v(n1p) - v(n1n))/(v(a0p) - v(a0n))",       # NAUTA1
        "t1": "(v(a1p) - v(a1n))/(v(n1p) - v(n1n))",       # ACC1
        "g2": "(v(n2p) - v(n2n))/(v(a1p) - v(a1n))",       # NAUTA2
        "t2": "(v(a2p) - v(a2n))/(v(n2p) - v(n2n))",       # ACC2
    }
    lets = "".join(f"let {k} = {v}\nlet {k}_re = real({k})\nlet {k}_im = imag({k})\n" for k, v in ratios.items())
    cols = " ".join(f"{k}_re {k}_im" for k in AC_COLUMNS)
    return head("model: small-signal runs of the IF chain", header, netlist) + CHAIN + static(code) + f"""\
* differential EMF esp - esn = 2 v(Vsp), common mode 0.9 V
Vsp esp cms dc 0 ac 1
Ens esn cms esp cms -1
Vcms cms 0 0.9
* AC test currents (zero at DC): common mode into the detector inputs, differential
* into the hold nodes
Icp 0 a2p dc 0 ac 0
Icn 0 a2n dc 0 ac 0
Iep 0 edp dc 0 ac 0
Ien 0 edn dc 0 ac 0

.control
set num_threads=1
op
let r1 = v(xn1.rail)
let r2 = v(xn2.rail)
echo "rail1_v = $&r1"
echo "rail2_v = $&r2"
let w = v(edp) - v(edn)
echo "ed_dc_v = $&w"
* --- input-referred noise from the differential EMF (2 v(Vsp)) -------------------
noise v(a2p, a2n) vsp lin 3 5meg 7meg 1
setplot noise1
let w = 2*inoise_spectrum[0]
echo "vn_5m = $&w"
let w = 2*inoise_spectrum[1]
echo "vn_6m = $&w"
let w = 2*inoise_spectrum[2]
echo "vn_7m = $&w"
setplot op1
* --- AC from the differential EMF: each block's transfer at its pins --------------
ac lin 81 2meg 12meg
{lets}set wr_singlescale
set wr_vecnames
wrdata smallsig_ac.txt {cols}
* --- the detector's hold pole: common-mode current into its inputs -----------------
alter vsp ac=0
alter icp ac=1
alter icn ac=1
ac lin 1 1meg 1meg
let h = v(edp)/((v(xed.gp) + v(xed.gn))/2)
let w = real(h)
echo "hold_1m_re = $&w"
let w = imag(h)
echo "hold_1m_im = $&w"
* --- the followers: differential current into the hold nodes --------------------
alter icp ac=0
alter icn ac=0
alter iep ac=1
alter ien ac=-1
ac lin 1 250k 250k
let h = (v(outp) - v(outn))/(v(edp) - v(edn))
let w = real(h)
echo "sf_250k_re = $&w"
let w = imag(h)
echo "sf_250k_im = $&w"
ac lin 1 2meg 2meg
let h = (v(outp) - v(outn))/(v(edp) - v(edn))
let w = real(h)
echo "sf_2m_re = $&w"
let w = imag(h)
echo "sf_2m_im = $&w"
* --- supply coupling: AC on vdd, differential at the detector input and output -----
alter iep ac=0
alter ien ac=0
alter vdd ac=1
ac lin 1 7meg 7meg
let w = abs(v(a2p) - v(a2n))
echo "sup_a2_7m = $&w"
ac lin 1 250k 250k
let w = abs(v(outp) - v(outn))
echo "sup_out_250k = $&w"
alter vdd ac=0
rusage all
.endc
.end
"""


SWEEP_COLUMNS = ("emf", "d0", "d1", "d2", "d3", "d4", "ed", "out")


def sweep(header, netlist, code="11", top=SWEEP_MAX, start=0.0):
    """A growing 7 MHz carrier through the chain, written for the cycle-by-cycle reading:
    linear from 0 to `top` over SWEEP_TIME, or exponential from `start` when it is > 0."""
    step = 1 / (F_CARRIER * POINTS)
    if start > 0:
        amp = f"{start:g}*exp(min(time, {SWEEP_TIME:g})*{math.log(top / start) / SWEEP_TIME:.8g})"
    else:
        amp = f"{top:g}*min(time/{SWEEP_TIME:g}, 1)"
    grow = f"{amp}*cos(2*pi*{F_CARRIER:g}*time)"
    stop = SWEEP_TIME + 2 / F_CARRIER
    return head("model: AM-AM sweep of the IF chain at 7 MHz", header, netlist) + CHAIN + static(code) + f"""\
* differential EMF growing to {top * 1e3:g} mV peak over {SWEEP_TIME * 1e6:g} us
Bsp esp 0 v = 0.9 + 0.5*{grow}
Bsn esn 0 v = 0.9 - 0.5*{grow}

.option klu
.control
set num_threads=1
save v(esp) v(esn) v(a0p) v(a0n) v(n1p) v(n1n) v(a1p) v(a1n) v(n2p) v(n2n) v(a2p) v(a2n) v(edp) v(edn) v(outp) v(outn)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let emf = v(esp) - v(esn)
let d0 = v(a0p) - v(a0n)
let d1 = v(n1p) - v(n1n)
let d2 = v(a1p) - v(a1n)
let d3 = v(n2p) - v(n2n)
let d4 = v(a2p) - v(a2n)
let ed = v(edp) - v(edn)
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sweep.txt {' '.join(SWEEP_COLUMNS)}
let tend = 1e6*time[length(time) - 1]
echo "sweep_end_us = $&tend"
rusage all
.endc
.end
"""


TONE_COLUMNS = ("out", "ed", "d4")


def tone(header, netlist, amp=AMP, code="11"):
    """The transistor figure: start-up, then the rows' steady tone to TONE_END."""
    emf = f"{amp:g}*(1 + cos(2*pi*{F_TONE:g}*time))*cos(2*pi*{F_CARRIER:g}*time)"
    return head("model: the chain's 250 kHz tone on the rows' stimulus", header, netlist) + CHAIN + startup(code) + f"""\
* differential EMF A (1 + cos wm t) cos wc t: carrier and sidebands 6 dB below it
Bsp esp 0 v = 0.9 + 0.5*{emf}
Bsn esn 0 v = 0.9 - 0.5*{emf}

.option klu
.control
set num_threads=1
save v(outp) v(outn) v(edp) v(edn) v(a2p) v(a2n)
tran {TONE_STEP:g} {TONE_END:g} 0 {TONE_STEP:g}
let out = v(outp) - v(outn)
let ed = v(edp) - v(edn)
let d4 = v(a2p) - v(a2n)
set wr_singlescale
set wr_vecnames
wrdata tone.txt {' '.join(TONE_COLUMNS)}
let tend = 1e6*time[length(time) - 1]
echo "tone_end_us = $&tend"
rusage all
.endc
.end
"""


def symbols(header, netlist, amp, code="11", step=10e-9):
    """The chain from start-up on the eight-symbol stimulus of benches/symbols.sp (its
    times are model/phase.py's: a 32 us preamble of symbol 0 from 1 us, then eight
    symbols of 8 us, the whole signal turned by 90 degrees after the fourth), carrier
    at 7 MHz, written for the symbol reading of model/phase.py."""
    from model import phase
    theta = ["0 0"]
    for k, sym in enumerate(phase.SYMBOLS):
        start = phase.symbol_start(k)
        before = phase.SYMBOLS[k - 1] if k else 0
        theta += [f"{start:.6g} {before * math.pi / 4:.8f}", f"{start + 1e-9:.9g} {sym * math.pi / 4:.8f}"]
    turn = phase.symbol_start(phase.STEP_AFTER)
    end = phase.symbol_start(len(phase.SYMBOLS)) + 0.5e-6
    emf = (f"{amp:g}*(1 + cos(2*pi*{F_TONE:g}*time + v(th)))"
           f"*cos(2*pi*{F_CARRIER:g}*time + v(ph))")
    return head("model: the chain on the eight symbols", header, netlist) + CHAIN + startup(code) + f"""\
* symbol phase theta and the whole signal's 90-degree turn (radians)
Vth th 0 pwl({' '.join(theta)})
Vph ph 0 pwl(0 0 {turn:.6g} 0 {turn + 1e-9:.9g} 1.57079633)
* differential EMF A (1 + cos(wm t + theta)) cos(wc t + phi)
Bsp esp 0 v = 0.9 + 0.5*{emf}
Bsn esn 0 v = 0.9 - 0.5*{emf}

.option klu
.control
set num_threads=1
save v(outp) v(outn)
tran {step:g} {end:.6g} 0 {step:g}
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata symbols.txt out
let tend = 1e6*time[length(time) - 1]
echo "symbols_end_us = $&tend"
rusage all
.endc
.end
"""
