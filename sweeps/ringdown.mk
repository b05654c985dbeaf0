# DROSQ ring-down check of the stage bench, outside CI (included by sweeps/Makefile):
#   make -C sweeps ringdown   the stage bench (benches/stage.sp: loop gain over 0.1-30 MHz,
#     ring-down after fast-settle) at tt and ss_cold, through sweeps/ringdown.toml, on
#       nominal    the project as it stands
#       nauta1_inv5_NN   a copy of it whose NAUTA1 has Inv5 (XP5, XN5: the cross-coupled
#                        inverter on g5) NN percent wider, for each NN of RINGDOWN_WIDEN
#                        (12 30 35 40 50 100 by default)
#       nauta2_inv5_NN   the same for NAUTA2, for each NN of RINGDOWN_WIDEN2 (50)
#     Each copy's spice/drosq_nauta*.spice and its extraction build/extracted/merged/
#     drosq_nauta*.spice are written here with the two devices' W, AD, AS, PD and PS scaled
#     (the extraction keeps the wiring of the drawn devices; it is not re-extracted).
#   It writes sweeps/ringdown-results.md (sweeps/ringdown.py). Design review G10: a copy
#   with NAUTA1's Inv5 12% wider must read loop_gain >= 1 and ring up; the wider copies
#   place the bench's two readings around L = 1 (30% reads about 0.98, 35% about 1.0 at
#   tt), and the NAUTA2 copy checks that NAUTA2's own ringing is told from NAUTA1's.
#   About 15 s of one core a run: 16 runs with RINGDOWN_SAMPLES=0 (nominal stages only,
#   about 3 minutes on 2 cores); with RINGDOWN_SAMPLES=20, 40 runs a case.
#   RINGDOWN_RUNS sets the run folder, RINGDOWN_RESULTS the results file (in sweeps/).
#   make -C sweeps ringdown-results writes the results file alone from the runs.
#   The 20-sample record, sweeps/ringdown-samples-results.md: RINGDOWN_SAMPLES=20
#   RINGDOWN_WIDEN=12 RINGDOWN_RUNS=build/ringdown-20 RINGDOWN_RESULTS=ringdown-samples-results.md
#   (nominal, nauta1_inv5_12 and nauta2_inv5_50 at tt and ss_cold; about 17 minutes on 2 cores).
# A signoff error, a run with no figure, or a copy whose patch did not change exactly the
# two devices stops make; the results file is then left as it was. A copy that is not
# caught is recorded as such.

RINGDOWN_CONFIG  := sweeps/ringdown.toml
RINGDOWN_RESULTS ?= ringdown-results.md
RINGDOWN_RUNS    ?= build/ringdown
RINGDOWN_CORNERS := tt,ss_cold
RINGDOWN_WIDEN   ?= 12 30 35 40 50 100
RINGDOWN_WIDEN2  ?= 50
RINGDOWN_SAMPLES ?= 0
RINGDOWN_COPIES  := $(foreach w,$(RINGDOWN_WIDEN),nauta1:$(w)) $(foreach w,$(RINGDOWN_WIDEN2),nauta2:$(w))
RINGDOWN_CASES   := nominal $(foreach c,$(RINGDOWN_COPIES),$(subst :,_inv5_,$(c)))

# The copy's stage with Inv5 wider by F: in the schematic the lines of XP5 and XN5, in the
# extraction the transistors with gate g5 and a diffusion on outp (the pair's switch XSG5
# and dummy XDG5 have their gates on fs and fs_b). Exactly two lines must change in each.
RINGDOWN_WIDEN_SCH := $$1 == "XP5" || $$1 == "XN5"
RINGDOWN_WIDEN_EXT := $$1 ~ /^X/ && $$3 == "g5" && ($$2 == "outp" || $$4 == "outp") && $$6 ~ /fet_01v8/
ringdown_widen = awk -v F=$(1) '$(2) { for (i = 6; i <= NF; i++) { n = index($$i, "="); \
    if (n && substr($$i, 1, n - 1) ~ /^(w|ad|as|pd|ps)$$/) $$i = substr($$i, 1, n) substr($$i, n + 1) * F } } { print }'

.PHONY: ringdown ringdown-runs ringdown-results
ringdown: ringdown-runs ringdown-results

ringdown-runs: layout
	@cd $(ROOT) && rm -rf $(RINGDOWN_RUNS) && mkdir -p $(RINGDOWN_RUNS) && { \
	  head=$$(git rev-parse --short HEAD 2>/dev/null || echo "none (no git checkout)"); \
	  changed=$$( (GIT_OPTIONAL_LOCKS=0 git diff --name-only HEAD -- spice benches layout signoff sweeps 2>/dev/null || true) | paste -sd ' '); \
	  echo "Started on $$(date -u '+%Y-%m-%d %H:%M UTC'), on commit $$head;"; \
	  echo "files that differ from it then: $${changed:-none}."; \
	} > $(RINGDOWN_RUNS)/start.txt
	@cd $(ROOT) && here=$$(pwd) && for cw in $(RINGDOWN_COPIES); do \
	  cell=drosq_$${cw%:*}; w=$${cw#*:}; k=$${cw%:*}_inv5_$$w; \
	  c=$(RINGDOWN_RUNS)/copy_$$k; f=$$(echo "$$w" | awk '{ print 1 + $$1 / 100 }'); \
	  mkdir -p $$c/build && tar --exclude=./build --exclude=./.git -cf - . | tar -C $$c -xf - && \
	  ln -s $$here/build/layout $$c/build/layout && cp -r build/extracted $$c/build/ || exit 1; \
	  for p in spice/$$cell.spice:SCH build/extracted/merged/$$cell.spice:EXT; do \
	    file=$${p%:*}; kind=$${p#*:}; \
	    if [ $$kind = SCH ]; then $(call ringdown_widen,$$f,$(RINGDOWN_WIDEN_SCH)) $$file > $$c/$$file; \
	    else $(call ringdown_widen,$$f,$(RINGDOWN_WIDEN_EXT)) $$file > $$c/$$file; fi || exit 1; \
	    n=$$( { diff $$file $$c/$$file || true; } | grep -c '^>'); \
	    if [ "$$n" != 2 ]; then echo "ringdown: $$k: $$n lines of $$file changed, not 2" >&2; exit 1; fi; \
	    { diff $$file $$c/$$file || true; } | grep '^>' | sed "s|^> |    $$file: |"; \
	  done > $$c.lines || exit 1; \
	  echo "=== copy $$k: Inv5 of $$cell x $$f in $$c"; sed 's/^/    /' $$c.lines; \
	done
	@cd $(ROOT) && here=$$(pwd) && for k in $(RINGDOWN_CASES); do \
	  if [ $$k = nominal ]; then d=.; else d=$(RINGDOWN_RUNS)/copy_$$k; fi; \
	  start=$$(date +%s); \
	  ( cd $$d && $(SIGNOFF) sim $(RINGDOWN_CONFIG) stage --corner $(RINGDOWN_CORNERS) \
	      --samples $(RINGDOWN_SAMPLES) -j $(JOBS) --out $$here/$(RINGDOWN_RUNS)/$$k ) \
	    > $(RINGDOWN_RUNS)/$$k.log 2>&1; rc=$$?; \
	  echo "=== $$k: signoff exit $$rc after $$(( $$(date +%s) - start )) s; log $(RINGDOWN_RUNS)/$$k.log"; \
	  t=$(RINGDOWN_RUNS)/$$k/spec/table.md; \
	  if [ $$rc -gt 1 ] || [ ! -s $$t ]; then echo "ringdown: $$k: no results" >&2; tail -5 $(RINGDOWN_RUNS)/$$k.log >&2; exit 1; fi; \
	  if tail -n +3 $$t | grep -v -q -E '\| (met|missed) on the [a-z ]+ \|$$'; then \
	    echo "ringdown: $$k: a row was not judged" >&2; exit 1; fi; \
	done
	@cd $(ROOT) && echo "Runs ended on $$(date -u '+%Y-%m-%d %H:%M UTC')." >> $(RINGDOWN_RUNS)/start.txt

# The results file from the runs in RINGDOWN_RUNS (make -C sweeps ringdown-results redraws it
# alone; the case lists must be those of the runs).
ringdown-results:
	@cd $(ROOT) && trap 'rm -f sweeps/$(RINGDOWN_RESULTS).tmp' EXIT; { set -e; \
	  echo "<!-- Generated by make -C sweeps ringdown (sweeps/ringdown.mk) from the runs in $(RINGDOWN_RUNS)/; do not edit. -->"; \
	  echo "# DROSQ stage bench: loop gain over 0.1-30 MHz and ring-down, with a stage's Inv5 wider"; \
	  echo; \
	  echo "Generated by \`make -C sweeps ringdown\` (sweeps/ringdown.mk, sweeps/ringdown.py) from the runs"; \
	  echo "\`$(SIGNOFF) sim $(RINGDOWN_CONFIG) stage --corner $(RINGDOWN_CORNERS) --samples $(RINGDOWN_SAMPLES)\`,"; \
	  echo "one a case, in $(RINGDOWN_RUNS)/CASE (spec/table.md there); RINGDOWN_WIDEN=\"$(RINGDOWN_WIDEN)\","; \
	  echo "RINGDOWN_WIDEN2=\"$(RINGDOWN_WIDEN2)\", RINGDOWN_SAMPLES=$(RINGDOWN_SAMPLES)."; \
	  cat $(RINGDOWN_RUNS)/start.txt; \
	  n=$(RINGDOWN_RUNS)/nominal/netlists; \
	  echo "Figures are from the extracted layouts of $$(ls $$n | grep -v '\.schematic\.spice$$' | sed 's/\.spice$$//' | paste -sd ' ')"; \
	  echo "and from the schematics of $$(ls $$n | grep '\.schematic\.spice$$' | sed 's/\.schematic\.spice$$//' | paste -sd ' ')"; \
	  echo "(the netlists that signoff wrote in each run folder)."; \
	  echo; \
	  echo "Cases: nominal is the project as it stands. nauta1_inv5_NN (nauta2_inv5_NN) is a copy of it"; \
	  echo "($(RINGDOWN_RUNS)/copy_CASE) whose NAUTA1 (NAUTA2) has Inv5 (XP5, XN5, the cross-coupled inverter"; \
	  echo "on g5) NN percent wider: W, AD, AS, PD and PS of the two devices scaled in its schematic and in"; \
	  echo "its extraction alike, which keeps the wiring of the drawn devices (the copy is not"; \
	  echo "re-extracted). The copies' changed lines:"; \
	  echo; \
	  for cw in $(RINGDOWN_COPIES); do k=$${cw%:*}_inv5_$${cw#*:}; sed "s/^ */    $$k /" $(RINGDOWN_RUNS)/copy_$$k.lines; done; \
	  echo; \
	  python3 sweeps/ringdown.py $(RINGDOWN_RUNS) $(RINGDOWN_CORNERS) $(RINGDOWN_CASES); \
	  for k in $(RINGDOWN_CASES); do \
	    echo; echo "## signoff's rows: $$k"; echo; cat $(RINGDOWN_RUNS)/$$k/spec/table.md; \
	  done; \
	} > sweeps/$(RINGDOWN_RESULTS).tmp; mv sweeps/$(RINGDOWN_RESULTS).tmp sweeps/$(RINGDOWN_RESULTS)
	@echo "=== sweeps/$(RINGDOWN_RESULTS) written"
	@sed -n '/^## Is the wider Inv5 caught/,/^## /p' $(RINGDOWN_RESULTS) | grep '^| nauta' || true
