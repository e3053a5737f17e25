CORNER ?= tt_025C_1v80
CELLS ?= inv_8
SAMPLE := tests/cases/ci_sample.tcl
STAGE := tests/stage.sh

.PHONY: all test

all:
	bin/mazarc characterise -cells $(CELLS) -corner $(CORNER)
	bin/mazarc offgrid -cells $(CELLS) -corner $(CORNER)
	bin/mazarc twins
	cp build/liberty/mazarc_*__$(CORNER).lib liberty/
	cp build/reports/timing_$(CORNER).md build/reports/offgrid_$(CORNER).md reports/

test:
	$(STAGE) unit tclsh tests/all.tcl
	$(STAGE) characterise bin/mazarc characterise -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) offgrid bin/mazarc offgrid -sample $(SAMPLE) -corner $(CORNER)
	$(STAGE) signoff-hd signoff run signoff/hd.toml
	$(STAGE) signoff-hdll signoff run signoff/hdll.toml
	$(STAGE) pending bin/mazarc pending
