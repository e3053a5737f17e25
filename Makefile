CORNER ?= tt_025C_1v80
CELLS ?= o2bb2ai_1,mux2i_1,xnor2_1,nand3b_4,einvp_1,inv_8
SAMPLE := tests/cases/ci_sample.tcl
NOISE_SAMPLE := tests/cases/ci_noise_sample.tcl
STAGE := tests/stage.sh
DESIGN := yosys/compare_select.v
SAMPLE_DESIGN := yosys/parity_gray.v

.PHONY: all corner test setup

# every corner that both libraries ship, and those whose noise is built (at ss_n40C_1v44 p against
# transient noise misses, signoff/pending)
CORNERS := tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95
NOISE_CORNERS := tt_025C_1v80 ff_100C_1v95

all: setup
	for corner in $(CORNERS); do $(MAKE) --no-print-directory corner CORNER=$$corner || exit 1; done
	bin/mazarc twins
	bin/mazarc arcs
	signoff run signoff/hd_full.toml
	signoff run signoff/hdll_full.toml
	bin/mazarc corners -corners $(subst $(space),$(comma),$(NOISE_CORNERS))
	cp build/sample/mazarc_*__*.lib liberty/
	mkdir -p sidemodel
	# a side model that signoff/pending leaves out at a corner is not written, and a cell left out in
	# both libraries has no noise report there; the stage fails on any other that is missing
	for corner in $(NOISE_CORNERS); do rm -f sidemodel/*__inv_8__$$corner.lib sidemodel/*__xnor2_1__$$corner.lib reports/noise_inv_8_$$corner.md reports/noise_xnor2_1_$$corner.md; \
		for file in build/sidemodel/*__inv_8__$$corner.lib build/sidemodel/*__xnor2_1__$$corner.lib; do [ ! -f $$file ] || cp $$file sidemodel/ || exit 1; done; \
		for file in build/reports/noise_inv_8_$$corner.md build/reports/noise_xnor2_1_$$corner.md; do [ ! -f $$file ] || cp $$file reports/ || exit 1; done; done
	for corner in $(NOISE_CORNERS); do cp build/reports/noise_$$corner.md build/reports/pnoise_$$corner.md build/reports/immunity_$$corner.md reports/ || exit 1; done
	for corner in $(CORNERS); do cp build/reports/timing_$$corner.md build/reports/offgrid_$$corner.md \
		build/reports/sensitise_$$corner.md build/reports/paths_compare_select_$$corner.md reports/ || exit 1; done
	cp build/reports/corners.md reports/

comma := ,
space := $(subst ,, )

# the stages of one corner, CORNER; the noise stages only at NOISE_CORNERS
corner:
	bin/mazarc characterise -cells $(CELLS) -corner $(CORNER)
	bin/mazarc offgrid -cells $(CELLS) -corner $(CORNER)
ifneq ($(filter $(CORNER),$(NOISE_CORNERS)),)
	bin/mazarc noise -corner $(CORNER)
	bin/mazarc immunity -corner $(CORNER)
	bin/mazarc sample -sample $(SAMPLE) -immunity $(NOISE_SAMPLE) -corner $(CORNER)
	bin/mazarc playback -corner $(CORNER)
	bin/mazarc vm -corner $(CORNER)
	bin/mazarc pnoise -corner $(CORNER)
else
	bin/mazarc sample -sample $(SAMPLE) -corner $(CORNER)
endif
	bin/mazarc paths -design $(DESIGN) -corner $(CORNER)
	bin/mazarc sensitise -corner $(CORNER)

test: setup
	$(STAGE) unit tclsh tests/all.tcl
	$(STAGE) characterise bin/mazarc characterise -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) offgrid bin/mazarc offgrid -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) paths bin/mazarc paths -design $(SAMPLE_DESIGN) -corner $(CORNER)
	$(STAGE) noise bin/mazarc noise -sample $(NOISE_SAMPLE) -corner $(CORNER)
	$(STAGE) immunity bin/mazarc immunity -sample $(NOISE_SAMPLE) -corner $(CORNER)
	$(STAGE) playback bin/mazarc playback -sample $(NOISE_SAMPLE) -corner $(CORNER)
	$(STAGE) vm bin/mazarc vm -sample $(NOISE_SAMPLE) -corner $(CORNER)
	$(STAGE) pnoise bin/mazarc pnoise -sample $(NOISE_SAMPLE) -corner $(CORNER)
	$(STAGE) sensitise bin/mazarc sensitise -corner $(CORNER)
	$(STAGE) signoff-hd signoff run signoff/hd.toml
	$(STAGE) signoff-hdll signoff run signoff/hdll.toml
	$(STAGE) pending bin/mazarc pending

setup:
	bin/setup
