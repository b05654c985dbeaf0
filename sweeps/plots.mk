# DROSQ datasheet plots, outside CI (included by sweeps/Makefile):
#   make -C sweeps plots   the two runs that the datasheet's plots are drawn from, side
#                          by side on one core each, then doc/plots.py:
#     gain     signoff sim sweeps/plots.toml gain_sweep --corner tt,ss_cold,ff_hot: the IF
#              chain of benches/ac.sp swept from 100 kHz to 100 MHz at the four gain codes
#              (sweeps/gain_sweep.sp; about 30 s)
#     symbols  signoff sim signoff/drosq.toml symbols --corner tt: the whole macro with its
#              sequencer on the eight symbols (about 30 minutes of one core)
#   It writes doc/drosq_gain.png, doc/drosq_phases.png, doc/drosq_startup.png and
#   sweeps/plots-results.md (the runs, the figures that they printed, their times).
#   make -C sweeps plots-gain | plots-symbols   one run alone
#   make -C sweeps plots-draw    the PNGs and the results file from the runs in PLOTS_RUNS
#   make -C sweeps plots-tone    doc/drosq_tone.png alone, from PLOTS_TONE (no run, no results file)
# PLOTS_RUNS sets the run folder, PLOTS_DOC the PNGs' folder and PLOTS_RESULTS the results
# file (relative to the project's root).
# The tone plot, doc/drosq_tone.png (each gain code's 250 kHz tone against the carrier: the
# model's line over the code's input range, the transistor chain's points at its ends), is
# drawn from PLOTS_TONE, by default sweeps/ranges-tone.csv, which make -C sweeps ranges
# writes (sweeps/ranges.mk; its record is sweeps/ranges-results.md); plots and plots-draw
# draw it when that file exists. Its footnote is the CSV's "# source:" lines (the run, the
# model, which blocks were extracted) unless PLOTS_TONE_SOURCE='words' is given. A
# PLOTS_TONE that is asked for and missing or garbled stops make.
#
# A signoff error, a run that printed no number for a figure that the plots use, a
# missing waveform, or a change to a file that a run read since it started stops make; the
# PNGs and the results file are then left as they were. A missed sign-off row of the
# symbols run does not stop it: the results file records it.

PLOTS_CONFIG  := sweeps/plots.toml
PLOTS_RESULTS ?= sweeps/plots-results.md
PLOTS_DOC     ?= doc
PLOTS_RUNS    ?= build/plots
PLOTS_CORNERS := tt,ss_cold,ff_hot
PLOTS_TONE    ?= $(if $(wildcard $(ROOT)/sweeps/ranges-tone.csv),sweeps/ranges-tone.csv)
PLOTS_TONE_SOURCE ?=
PYTHON        ?= python3
comma         := ,

# Figures that each run must print as numbers (signoff prints "none" for a failed measure).
PLOTS_GAIN_FIGS := gain_code11_6mhz_db gain_code10_6mhz_db gain_code01_6mhz_db gain_code00_6mhz_db \
                   gain_code11_5mhz_db gain_code11_7mhz_db peak_code11_db f3db_low_code11_hz f3db_high_code11_hz
PLOTS_SYM_FIGS  := wrong_symbols phase_err_deg settle_us tone_mv rotation_deg ready_us ready_margin_us \
                   $(foreach k,0 1 2 3 4 5 6 7,symbol$(k)_deg)
PLOTS_NUMBER    := -?[0-9.]+(e[-+]?[0-9]+)?

# The files that each run reads; a change to one of them before the plots are drawn stops
# make (as for the crossings).
PLOTS_COMMON  = signoff/drosq.toml signoff/drosq.limits.toml spice/*.spice build/extracted/merged/*.spice
PLOTS_SRC_gain    = $(PLOTS_COMMON) $(PLOTS_CONFIG) sweeps/gain_sweep.sp benches/ac.sp
PLOTS_SRC_symbols = $(PLOTS_COMMON) benches/symbols.sp model/phase.py build/seq/drosq_seq.spice

# run NAME, SIGNOFF ARGUMENTS: one signoff run into PLOTS_RUNS/NAME. Beside it: NAME.start (when,
# on which commit, which files differed from it), NAME.md5 (the checksums of the files that it
# reads), NAME.log (what signoff printed), NAME.rc (its exit code), NAME.time (wall seconds).
plots_run = mkdir -p $(PLOTS_RUNS) && rm -f $(PLOTS_RUNS)/$(1).rc && { \
    head=$$(git rev-parse --short HEAD 2>/dev/null || echo "none (no git checkout)"); \
    changed=$$( (GIT_OPTIONAL_LOCKS=0 git diff --name-only HEAD -- spice benches layout rtl model signoff sweeps 2>/dev/null || true) | paste -sd ' '); \
    echo "started on $$(date -u '+%Y-%m-%d %H:%M UTC'), on commit $$head; files that differ from it then: $${changed:-none}"; \
  } > $(PLOTS_RUNS)/$(1).start && md5sum $(PLOTS_SRC_$(1)) > $(PLOTS_RUNS)/$(1).md5 && { \
  start=$$(date +%s); \
  $(SIGNOFF) sim $(2) -j 1 --out $(PLOTS_RUNS)/$(1) > $(PLOTS_RUNS)/$(1).log 2>&1; rc=$$?; \
  echo $$rc > $(PLOTS_RUNS)/$(1).rc; echo $$(( $$(date +%s) - start )) > $(PLOTS_RUNS)/$(1).time; \
  echo "=== $(1): signoff exit $$rc after $$(cat $(PLOTS_RUNS)/$(1).time) s; log $(PLOTS_RUNS)/$(1).log"; }

# check NAME, BENCH, CORNERS (spaces), FIGURES, HIGHEST EXIT CODE: the run ended, no file that it
# read has changed since, and it printed every figure as a number at every corner.
plots_check = for x in rc log start md5; do test -s $(PLOTS_RUNS)/$(1).$$x \
    || { echo "plots: no run $(PLOTS_RUNS)/$(1) ($(1).$$x is missing; make -C sweeps plots-$(1))" >&2; exit 1; }; done; \
  md5sum --quiet -c $(PLOTS_RUNS)/$(1).md5 >&2 \
    || { echo "plots: $(1): the files above changed since the run started; run it again" >&2; exit 1; }; \
  rc=$$(cat $(PLOTS_RUNS)/$(1).rc); if [ "$$rc" -gt $(5) ]; then \
    echo "plots: $(1): signoff exit $$rc" >&2; tail -5 $(PLOTS_RUNS)/$(1).log >&2; exit 1; fi; \
  for c in $(3); do line=$$(grep -E "^$(2) $$c: " $(PLOTS_RUNS)/$(1).log) \
      || { echo "plots: $(1): no figures at $$c in $(PLOTS_RUNS)/$(1).log" >&2; exit 1; }; \
    for f in $(4); do echo "$$line" | grep -q -E "[:,] $$f=$(PLOTS_NUMBER)(,|$$)" \
      || { echo "plots: $(1): no number for $$f at $$c" >&2; exit 1; }; done; done

.PHONY: plots plots-inputs plots-gain plots-symbols plots-runs plots-draw plots-tone

plots: plots-runs plots-draw

# What the runs need: the drawn blocks' extractions (target layout, sweeps/Makefile), the
# sequencer's netlist, and a sweep whose circuit is benches/ac.sp's, so that its curves pass
# through the gain row's figures.
plots-inputs: layout
	@cd $(ROOT) && test -s build/seq/drosq_seq.spice \
	  || { echo "build/seq/drosq_seq.spice is missing: run make at the project's root first" >&2; exit 1; }
	@cd $(ROOT) && diff <(sed -n '/^Vdd/,/^\.control/p' benches/ac.sp) <(sed -n '/^Vdd/,/^\.control/p' sweeps/gain_sweep.sp) >&2 \
	  || { echo "plots: sweeps/gain_sweep.sp's circuit differs from benches/ac.sp's (above)" >&2; exit 1; }

plots-gain: plots-inputs
	@cd $(ROOT) && $(call plots_run,gain,$(PLOTS_CONFIG) gain_sweep --corner $(PLOTS_CORNERS)); \
	  $(call plots_check,gain,gain_sweep,$(subst $(comma), ,$(PLOTS_CORNERS)),$(PLOTS_GAIN_FIGS),0)

plots-symbols: plots-inputs
	@cd $(ROOT) && $(call plots_run,symbols,signoff/drosq.toml symbols --corner tt); \
	  $(call plots_check,symbols,symbols,tt,$(PLOTS_SYM_FIGS),1)

# Both runs at once, one core each: the symbols run in the background.
plots-runs: plots-inputs
	@cd $(ROOT) && { $(call plots_run,symbols,signoff/drosq.toml symbols --corner tt); } & sym=$$!; \
	  cd $(ROOT) && { $(call plots_run,gain,$(PLOTS_CONFIG) gain_sweep --corner $(PLOTS_CORNERS)); }; \
	  wait $$sym; \
	  $(call plots_check,gain,gain_sweep,$(subst $(comma), ,$(PLOTS_CORNERS)),$(PLOTS_GAIN_FIGS),0); \
	  $(call plots_check,symbols,symbols,tt,$(PLOTS_SYM_FIGS),1)

# The tone plot's arguments of doc/plots.py.
PLOTS_TONE_ARGS = $(if $(PLOTS_TONE),--tone $(PLOTS_TONE) $(if $(PLOTS_TONE_SOURCE),--tone-source "$(PLOTS_TONE_SOURCE)"))

# The plots and the results file, from the runs in PLOTS_RUNS.
plots-draw:
	@cd $(ROOT) || exit 1; \
	  $(call plots_check,gain,gain_sweep,$(subst $(comma), ,$(PLOTS_CORNERS)),$(PLOTS_GAIN_FIGS),0); \
	  $(call plots_check,symbols,symbols,tt,$(PLOTS_SYM_FIGS),1); \
	  t=$(PLOTS_RUNS)/symbols/spec/table.md; \
	  if [ ! -s $$t ] || tail -n +3 $$t | grep -v -q -E '\| (met|missed) on the [a-z ]+ \|$$'; then \
	    echo "plots: symbols: a row was not judged ($$t)" >&2; exit 1; fi; \
	  trap 'rm -f $(PLOTS_RESULTS).tmp' EXIT; \
	  $(PYTHON) doc/plots.py --gain $(PLOTS_RUNS)/gain --gain-corners $(PLOTS_CORNERS) \
	    --symbols $(PLOTS_RUNS)/symbols --symbols-commit "$$(sed -n 's/.*on commit \([^;]*\);.*/\1/p' $(PLOTS_RUNS)/symbols.start)" \
	    --gain-commit "$$(sed -n 's/.*on commit \([^;]*\);.*/\1/p' $(PLOTS_RUNS)/gain.start)" \
	    $(PLOTS_TONE_ARGS) --out $(PLOTS_DOC) \
	    > $(PLOTS_RUNS)/plots.txt || { echo "plots: doc/plots.py failed; no results file written" >&2; exit 1; }; \
	  cat $(PLOTS_RUNS)/plots.txt; \
	  { set -e; \
	  echo "<!-- Generated by make -C sweeps plots (sweeps/plots.mk) from the runs in $(PLOTS_RUNS)/; do not edit. -->"; \
	  echo "# DROSQ datasheet plots: their runs"; \
	  echo; \
	  echo "Generated by \`make -C sweeps plots\` (sweeps/plots.mk) from two runs, each on one core:"; \
	  echo; \
	  echo "| Run | Command | Folder | Wall time | signoff exit |"; \
	  echo "|---|---|---|---|---|"; \
	  echo "| gain | \`$(SIGNOFF) sim $(PLOTS_CONFIG) gain_sweep --corner $(PLOTS_CORNERS) -j 1\` | $(PLOTS_RUNS)/gain | $$(cat $(PLOTS_RUNS)/gain.time) s | $$(cat $(PLOTS_RUNS)/gain.rc) |"; \
	  echo "| symbols | \`$(SIGNOFF) sim signoff/drosq.toml symbols --corner tt -j 1\` | $(PLOTS_RUNS)/symbols | $$(cat $(PLOTS_RUNS)/symbols.time) s | $$(cat $(PLOTS_RUNS)/symbols.rc) |"; \
	  echo; \
	  echo "gain $$(cat $(PLOTS_RUNS)/gain.start)."; \
	  echo "symbols $$(cat $(PLOTS_RUNS)/symbols.start)."; \
	  echo "The files that each run read were unchanged when the plots were drawn (checksums)."; \
	  echo; \
	  echo "From the netlists that signoff wrote in each run folder:"; \
	  for r in gain symbols; do n=$(PLOTS_RUNS)/$$r/netlists; \
	    echo "The $$r run simulated the extracted layouts of $$(ls $$n | grep '^drosq.*\.spice$$' | grep -v '\.schematic\.spice$$' | sed 's/\.spice$$//' | paste -sd ' ' | grep . || echo none)"; \
	    echo "and the schematics of $$(ls $$n | grep '^drosq.*\.schematic\.spice$$' | sed 's/\.schematic\.spice$$//' | paste -sd ' ' | grep . || echo none)."; \
	  done; \
	  echo "The symbols run also simulated the sequencer's kit cells from the kit's layouts, extracted"; \
	  echo "with capacitance. signoff says \"met on the schematic\" for a run in which any block is a schematic."; \
	  echo; \
	  echo "Drawn by doc/plots.py on $$(date -u '+%Y-%m-%d %H:%M UTC'):"; \
	  echo; \
	  sed 's/^\(.*\) (\([0-9]*\) bytes)$$/- \1, \2 bytes/' $(PLOTS_RUNS)/plots.txt; \
	  echo; \
	  echo "## Gain against frequency (doc/drosq_gain.png)"; \
	  echo; \
	  echo "Gain from the source EMF to the detector input, in dB, at 6 MHz for each gain code"; \
	  echo "and, for the top code, at 5 and 7 MHz, its peak and the frequencies 3 dB below the peak."; \
	  echo; \
	  grep -E '^gain_sweep ' $(PLOTS_RUNS)/gain.log | sed 's/^/    /'; \
	  echo; \
	  echo "## Symbols and start-up at tt (doc/drosq_phases.png, doc/drosq_startup.png)"; \
	  echo; \
	  echo "Figures of model/phase.py (times from enable; symbolK_deg after the common rotation):"; \
	  echo; \
	  grep -E '^symbols ' $(PLOTS_RUNS)/symbols.log | sed 's/^/    /'; \
	  echo; \
	  cat $$t; \
	  if [ -n "$(PLOTS_TONE)" ]; then \
	    echo; \
	    echo "## Tone against carrier (doc/drosq_tone.png)"; \
	    echo; \
	    echo "Drawn from $(PLOTS_TONE) (no run of its own here; sweeps/ranges-results.md records"; \
	    echo "the range run that wrote it). Its comment lines:"; \
	    echo; \
	    sed -n '/^#/!q; s/^# */    /p' $(PLOTS_TONE); \
	  fi; \
	} > $(PLOTS_RESULTS).tmp && mv $(PLOTS_RESULTS).tmp $(PLOTS_RESULTS)
	@echo "=== $(PLOTS_RESULTS) written"

# The tone plot alone, from PLOTS_TONE (make -C sweeps ranges writes sweeps/ranges-tone.csv):
# no simulation, and the results file is left as it is.
plots-tone:
	@cd $(ROOT) && test -n "$(PLOTS_TONE)" \
	  || { echo "plots: no sweeps/ranges-tone.csv: run make -C sweeps ranges first, or give PLOTS_TONE=CSV" >&2; exit 1; }
	@cd $(ROOT) && $(PYTHON) doc/plots.py $(PLOTS_TONE_ARGS) --out $(PLOTS_DOC) \
	  || { echo "plots: doc/plots.py failed on $(PLOTS_TONE); $(PLOTS_DOC)/drosq_tone.png left as it was" >&2; exit 1; }
