SARD = target/release/sard
DEVICES = sky130_fd_pr__nfet_01v8,sky130_fd_pr__pfet_01v8_hvt,sky130_fd_pr__special_nfet_01v8
CORNER = tt_025C_1v80
LIBERTY = build/lib/$(CORNER)/sard_$(CORNER).lib
CONDITIONAL = build/lib/$(CORNER)/sard_$(CORNER)_conditional.lib
RAMP_LIBERTY = build/lib/$(CORNER)/sard_$(CORNER)_ramp.lib
RAMP_CONDITIONAL = build/lib/$(CORNER)/sard_$(CORNER)_conditional_ramp.lib

.PHONY: build run test check-wires check-wire-pi check-wire-spef check-pocv check-aocv pocv aocv aocv-results paths-report wires cards variants three-state flip-flop refine extraction-report

build:
	cargo build --release --locked

POCV_CELLS = clkinv_8 a221oi_2 mux2i_1 fa_1
AOCV_CELLS = clkinv_8 a221oi_2 mux2i_1
AOCV_RESULTS = tests/fixtures/aocv_results

# main job: every built cell on the default kit, its nominal (driver waveform), ramp, conditional
# and POCV Liberty signed off, OpenSTA's early and late delays of the split pins, every wire of the
# table, the timed paths, and the AOCV chains of clkinv_8, a221oi_2 and mux2i_1 with the
# shared-instance and tapped cases
run: build
	$(SARD) run
	$(SARD) groups $(LIBERTY) $(CONDITIONAL) --cell mux2i_1 --pin S --output Y
	$(SARD) groups $(LIBERTY) $(CONDITIONAL) --cell fa_1 --pin B --output SUM
	$(SARD) groups $(RAMP_LIBERTY) $(RAMP_CONDITIONAL) --cell fa_1 --pin B --output SUM
	$(SARD) pocv $(POCV_CELLS) --report build/reports/pocv.md
	signoff run signoff/sard.toml
	signoff run signoff/sard_ramp.toml
	signoff run signoff/conditional.toml
	signoff run signoff/pocv.toml
	$(MAKE) check-wires
	$(SARD) paths --liberty $(LIBERTY) --out build/reports/paths.md
	$(SARD) aocv $(AOCV_CELLS) --paths --shared --report build/reports/aocv.md

# CI: unit tests, the fixed sample written afresh in both libraries with the conditional groups of
# one pin, the timed paths, the POCV of clkinv_8, the AOCV of clkinv_8 with its cases from the
# stored Monte Carlo of make run and its nominal runs simulated again, mapping, sign-off of the four
# libraries, report and open items
test: build
	cargo test --release --locked
	$(SARD) run --sample
	$(SARD) groups $(LIBERTY) $(CONDITIONAL) --cell a221oi_2 --pin A1 --output Y
	$(SARD) groups $(RAMP_LIBERTY) $(RAMP_CONDITIONAL) --cell a221oi_2 --pin A1 --output Y
	$(SARD) cards --check $(DEVICES) --mismatch clkinv_8,a221oi_2
	$(SARD) wires --sample --liberty $(LIBERTY) --out build/reports/wires.md
	$(SARD) paths --liberty $(LIBERTY) --out build/reports/paths.md
	$(SARD) pocv clkinv_8 --report build/reports/pocv.md
	$(SARD) aocv --paths --shared --results-from $(AOCV_RESULTS) --report build/reports/aocv.md
	$(SARD) map $(LIBERTY) --design tests/cases/map/inverters.v --top inverters
	$(SARD) map $(RAMP_LIBERTY) --design tests/cases/map/inverters.v --top inverters
	$(SARD) map $(CONDITIONAL) --design tests/cases/map/aoi_sample.v --top aoi221
	$(SARD) map $(RAMP_CONDITIONAL) --design tests/cases/map/aoi_sample.v --top aoi221
	signoff run signoff/sample.toml
	signoff run signoff/sample_ramp.toml
	signoff run signoff/conditional_sample.toml
	signoff run signoff/pocv_sample.toml
	$(SARD) report --signoff build/signoff/sample_ramp --corner $(CORNER) --out build/reports/extraction.md
	$(SARD) pending

# every wire of the table: extraction, ladder, SPEF read by OpenSTA, OpenSTA's stage delay against
# ngspice, the fit, and the pi of each held-back wire against its own ladder
check-wires: build
	$(SARD) wires --liberty $(LIBERTY) --out build/reports/wires.md

# the narrowest checks of the two wire faults, on the networks that the last wire build kept: the
# fit and the 1500 um pi, and the 1500 um SPEF in OpenSTA
check-wire-pi: build
	$(SARD) wires --stored --check pi --only met1_1500,met2_1500 --liberty $(LIBERTY) --out build/reports/wires-pi.md

check-wire-spef: build
	$(SARD) wires --stored --check stage --only met1_1500,met2_1500 --liberty $(LIBERTY) --out build/reports/wires-spef.md

# the POCV run again, for the fault that gives only NMOS devices a toxe sensitivity: every deck is
# cached by the build it runs after, so only the analysis runs
check-pocv: build
	$(SARD) pocv clkinv_8 --report build/reports/pocv-check.md

# the AOCV run again, for the fault that exchanges the early and late derates: every deck is
# cached by the build it runs after, so only the fit, the script and OpenSTA run
check-aocv: build
	$(SARD) aocv --report build/reports/aocv-check.md

# committed AOCV report of every chained cell, after make run
aocv: build
	$(SARD) aocv $(AOCV_CELLS) --paths --shared --report doc/reports/aocv.md

# the stored results of the chain and shared-instance decks of clkinv_8 that CI takes, after make run
aocv-results: build
	$(SARD) aocv --paths --shared --results-to $(AOCV_RESULTS) --report build/reports/aocv-results.md

# committed POCV report of the library, after make run; the committed POCV Liberty is CI's
pocv: build
	$(SARD) pocv $(POCV_CELLS) --report doc/reports/pocv.md

# committed report of the timed paths, after make run
paths-report: build
	$(SARD) paths --liberty $(LIBERTY) --out doc/reports/paths.md

# committed wire report, from the wires of make run
wires: build
	cp build/reports/wires.md doc/reports/wires.md

# model cards of the kit, the devices of the six cells against showmod, and their mismatch;
# the summary is committed
cards: build
	$(SARD) extract
	$(SARD) cards --check $(DEVICES) --mismatch clkinv_8,a221oi_2,mux2i_1,ebufn_2,fa_1,sdfxtp_1 --summary doc/reports/cards.md

# resistance study: every netlist variant characterised and signed off
VARIANTS = interconnect,all,no-diffusion,no-wells,c-only,kit-plain

variants: build
	for variant in $$(echo $(VARIANTS) | tr , ' '); do \
	    $(SARD) --build build/variants/$$variant run --sample --with-left-out --variant $$variant || exit 1; \
	    signoff run signoff/variants.toml -D variant=$$variant || echo "variants: sign-off of $$variant did not pass, see build/signoff/variants-$$variant/report.json"; \
	done

# the three-state cell, which is left out of the Liberty, characterised and judged again
three-state: build
	$(SARD) --build build/three-state extract ebufn_2
	$(SARD) --build build/three-state char ebufn_2 --with-left-out
	signoff run signoff/three_state.toml || echo "three-state: sign-off of ebufn_2 did not pass, see build/signoff/three_state/report.json"

# the scan flip-flop, which is left out of the Liberty, characterised and judged again
flip-flop: build
	$(SARD) --build build/flip-flop extract sdfxtp_1
	$(SARD) --build build/flip-flop char sdfxtp_1 --with-left-out
	signoff run signoff/flip_flop.toml || echo "flip-flop: sign-off of sdfxtp_1 did not pass, see build/signoff/flip_flop/report.json"

# grid refinement of every cell that is not left out: rewrites the axes in cells/ and the pass report;
# sdfxtp_1 has a report of its own, with up to five passes on its constraint and pulse axes
refine: build
	$(SARD) --build build/refine extract
	$(SARD) --build build/refine refine --from-kit --out doc/reports/refinement.md
	$(SARD) --build build/refine refine sdfxtp_1 --from-kit --with-left-out --out doc/reports/refinement_sdfxtp_1.md

# committed extraction report: the sign-off runs of make run (the ramp library), make three-state and
# make flip-flop, with the variant table of make variants
extraction-report: build
	$(SARD) report --signoff build/signoff/sard_ramp --signoff build/signoff/three_state --signoff build/signoff/flip_flop \
	    --corner $(CORNER) --out doc/reports/extraction.md --built-by "make run, make three-state, make flip-flop" \
	    --variants $(VARIANTS)
