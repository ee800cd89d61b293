# ---------------------------------------------------------------------------
# Makefile    btikit build, libraries and sign-off
# ---------------------------------------------------------------------------

JOBS    ?= $(shell nproc)
BTIKIT  := target/release/btikit
FRESH   := typ_1p20V_25C tt_1p20V_125C
AGED    := tt_1p20V_125C_bti10y

# CI sample of each corner: the ring cells whole, and the clock arcs and the
# recovery and removal tables of RESET_B of sg13g2_dfrbp_1. Its constraint
# tables use the sample index (the first, every fourth and the last
# transition of each axis).
SAMPLE_typ_1p20V_25C := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_dfrbp_1:CLK:recovery_rising.RESET_B.rise:removal_rising.RESET_B.rise
SAMPLE_tt_1p20V_125C := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_dfrbp_1:CLK:recovery_rising.RESET_B.rise:removal_rising.RESET_B.rise

# The aged corner's sample: the ring cells whole, because ABC maps onto no
# library of fewer than three gate kinds, and the clock arcs of
# sg13g2_dfrbp_1
SAMPLE_tt_1p20V_125C_bti10y := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_dfrbp_1:CLK

# Cells whose constraint tables the libraries hold, and the kinds of theirs
# that are not written because they miss the history check. The ring cells
# carry delay, slew and capacitance only, and the pending list gives each
# reason.
CONSTRAINED := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1
LEFT_OUT    := sg13g2_dfrbp_1:setup_rising sg13g2_dfrbp_1:hold_rising \
               sg13g2_dfrbp_2:setup_rising sg13g2_dfrbp_2:hold_rising \
               sg13g2_sdfbbp_1:setup_rising sg13g2_sdfbbp_1:hold_rising \
               sg13g2_dlhq_1:setup_falling sg13g2_dlhq_1:hold_falling \
               sg13g2_dllrq_1:setup_rising sg13g2_dllrq_1:hold_rising

DESIGN  := tests/cases/yosys/parity_mux.v
MAPPED  := $(foreach corner,$(FRESH),liberty/$(corner).lib liberty/sample/$(corner).lib build/sample/$(corner).lib) liberty/$(AGED).lib

.PHONY: build test netlists sample map signoff pending check libraries derate ring synth fits

build:
	cargo build --release --locked

test: build
	cargo test --release --locked

netlists: build
	for corner in $(FRESH) $(AGED); do $(BTIKIT) netlist --corner $$corner || exit 1; done

# CI sample, compared with liberty/sample/ by sign-off's rebuilt check
sample: netlists
	$(foreach corner,$(FRESH) $(AGED),$(BTIKIT) char --corner $(corner) --cells $(SAMPLE_$(corner)) --sample-index --out build/sample/$(corner).lib -j $(JOBS) || exit 1;)

# Yosys maps a small design with every committed library and with the sample
# just written; the paths are named one by one, so a missing one fails.
map: sample
	$(BTIKIT) map --design $(DESIGN) --top parity_mux $(MAPPED)

# The pending list is printed whatever the verdict.
signoff: netlists sample
	status=0; signoff run signoff/bti.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: test map signoff

# Full libraries and the committed sample, written from the committed index.
# The aged corner comes last, because its constraint search starts from the
# fresh corner's values; its shift file is written by btikit age.
libraries: netlists
	$(foreach corner,$(FRESH) $(AGED),$(BTIKIT) char --corner $(corner) --constraints $(CONSTRAINED) --leave-out $(LEFT_OUT) -j $(JOBS) || exit 1;)
	$(foreach corner,$(FRESH) $(AGED),$(BTIKIT) char --corner $(corner) --cells $(SAMPLE_$(corner)) --sample-index --out liberty/sample/$(corner).lib -j $(JOBS) || exit 1;)

# Derate report and OpenSTA Tcl of the aged corner against its fresh one
derate: build
	$(BTIKIT) derate --corner $(AGED) -j $(JOBS)

# Ring table at the study's operating point
ring: build
	$(BTIKIT) ring -j $(JOBS)

# Synthetic logs of the committed cases, from direct ngspice runs
synth: build
	$(BTIKIT) synth -j $(JOBS)

# Fit report of every committed case, and of the NBTI log less its drift
CASES := $(wildcard tests/cases/logs/*.csv)
fits: build
	for log in $(CASES); do $(BTIKIT) fit $$log || exit 1; done
	$(BTIKIT) fit tests/cases/logs/nor_nbti_m1x_1p2v.csv --reference tests/cases/logs/nor_nostr_m1x_1p2v.csv
