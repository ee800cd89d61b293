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

DESIGN  := tests/cases/yosys/parity_mux.v
MAPPED  := $(foreach corner,$(FRESH),liberty/$(corner).lib liberty/sample/$(corner).lib build/sample/$(corner).lib) liberty/$(AGED).lib

# Libraries whose register-to-register paths CI times against ngspice: the
# sample just written and the committed library of every corner
TIMED   := $(foreach corner,$(FRESH) $(AGED),build/sample/$(corner).lib) $(foreach corner,$(FRESH) $(AGED),liberty/$(corner).lib)

.PHONY: build test netlists sample map paths signoff pending check flow libraries derate ring synth fits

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

# Timed paths of the committed design, 10 % against ngspice
paths: netlists sample
	$(BTIKIT) paths $(TIMED) --out build/paths/report.md -j $(JOBS)

# The pending list is printed whatever the verdict.
signoff: netlists sample
	status=0; signoff run signoff/bti.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: test map paths signoff

# Every stage on the committed example logs, from the threshold references
# to the derates
flow: build
	$(BTIKIT) flow -j $(JOBS)

# Full libraries and the committed sample, written from the committed index.
# The flow's char stage writes the aged corner last, because its constraint
# search starts from the fresh corner's values; its shift file is written by
# btikit age.
libraries: build
	$(BTIKIT) flow --stages netlist char -j $(JOBS)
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
fits: build
	$(BTIKIT) flow --stages fit
