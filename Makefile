CORNER ?= tt_025C_1v80
CELLS ?= inv_8
SAMPLE := tests/cases/ci_sample.tcl
STAGE := tests/stage.sh

.PHONY: all test

all:
	bin/mazarc characterise -cells $(CELLS) -corner $(CORNER)
	bin/mazarc offgrid -cells $(CELLS) -corner $(CORNER)
	bin/mazarc noise -cells $(CELLS) -corner $(CORNER)
	bin/mazarc vm -cells $(CELLS) -corner $(CORNER)
	bin/mazarc sensitise -corner $(CORNER)
	bin/mazarc twins
	bin/mazarc arcs
	cp build/liberty/mazarc_*__$(CORNER).lib liberty/
	mkdir -p sidemodel
	cp build/sidemodel/*__$(CORNER).lib sidemodel/
	cp build/reports/noise_*.md reports/
	cp build/reports/timing_$(CORNER).md build/reports/offgrid_$(CORNER).md build/reports/sensitise_$(CORNER).md reports/

test:
	$(STAGE) unit tclsh tests/all.tcl
	$(STAGE) characterise bin/mazarc characterise -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) offgrid bin/mazarc offgrid -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) noise bin/mazarc noise -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) vm bin/mazarc vm -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) sensitise bin/mazarc sensitise -corner $(CORNER)
	$(STAGE) signoff-hd signoff run signoff/hd.toml
	$(STAGE) signoff-hdll signoff run signoff/hdll.toml
	$(STAGE) pending bin/mazarc pending
