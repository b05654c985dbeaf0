# DROSQ

DROSQ is a hard macro on SKY130: the IF back end of a 2.4 GHz sensor-node
receiver. It amplifies a 6 MHz differential IF in two pseudo-differential Nauta
transconductor stages and squares it in a subthreshold active common-drain
detector, so that double-sideband 8-PSK sent with its carrier leaves as a
250 kHz tone whose phase is the symbol. Squaring mixes each sideband with the
carrier, so carrier phase, frequency offset and LO phase noise, common to all
three lines, cancel. A SystemVerilog sequencer releases the bias, holds the AC
couplings in fast-settle for a counted interval, and raises ready once the
output has settled. The circuit is hand-written SPICE on the kit's
nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po.

## Block diagram

```
          +------------------------------------------------------------------------+
 inp/inn -+-> ACC0 --> NAUTA1 --> ACC1 --> NAUTA2 --> ACC2 --> ED + replica --> SF -+-> outp/outn
          |  20 pF,fs   (g0)      10 pF     (g1)      10 pF    (squares)      x2   |   (2 pF each)
          |    ^vcm1 <- replica    ^vcm2 <- replica     ^vcm_ed                     |
 ibias ---+-> BIAS: cascoded mirrors, power-down, bias_ok, por_ok -> vbp1 vbp2 vb_sf vbn_ed vcm_ed
 en, clk -+-> clock gate (kit AND) -> SEQ (SystemVerilog, sky130_fd_sc_hd) -> pon, fs --+-> ready
 g1, g0 --+-> input-segment selects of NAUTA2 / NAUTA1 (static pins)                   |
          +------------------------------------------------------------------------+
```

Ports: `.subckt drosq vdd vss inp inn en g1 g0 clk ibias outp outn ready`
(spice/drosq.spice). Gain code g1 g0 = 11 is the top setting; g0 low steps
NAUTA1 by 6 dB, g1 low steps NAUTA2 by 12 dB.

## Results

RESULTS-TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), with ngspice, Yosys (read_slang built in), Icarus Verilog and
the sky130A kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
list of what is not met, `signoff/pending`.

## Commands

- `make demo`: runs the whole macro with its sequencer at tt on the
  eight-symbol stimulus (bench symbols) and prints each symbol's phase and
  decision.
- `make test`: the Python tests, the sequencer's Icarus bench, then
  `signoff run` whole on every configuration in signoff/.
- `make`: synthesises the sequencer with Yosys to sky130_fd_sc_hd and writes its
  SPICE netlist of kit cells (build/seq/drosq_seq.spice), which every
  whole-macro deck simulates as the kit's transistors.

## Layout of the repository

`spice/` one block a file and the top; `rtl/` the sequencer; `benches/` plain
ngspice decks; `model/` the phase measurement (`model/phase.py`); `tools/` the
gate-netlist-to-SPICE writer; `tests/` pytest and the sequencer's Icarus bench;
`signoff/` the configuration, the locked limits copy and `pending`; `docs/` the
design notes and the review table.
