VENV = .venv
PYTHON = $(VENV)/bin/python
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = garvis_bitcell garvis_canary garvis_tap garvis_edge
ARRAYS = garvis_array8x8 garvis_array16x16
# post scripts call python3, which must be the one with the package installed
SIGNOFF = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: all netlists layouts benches extracted lock signoff signoff-array antenna array-cells sense-offset array-leakage pattern-report test gap-report agreement characterise size configure benchmark mc2000 crossings clean
all: netlists layouts benches

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

netlists: $(PYTHON)
	$(PYTHON) -m garvis netlists
	# each array's netlist for LVS: its own subcircuit after the cells it places
	mkdir -p build/spice
	for array in $(ARRAYS); do \
	  cat cells/garvis_bitcell.spice cells/garvis_tap.spice cells/garvis_edge.spice cells/$$array.spice > build/spice/$$array.spice; \
	done

layouts: $(PYTHON)
	$(PYTHON) -m garvis layouts
	for cell in $(CELLS) $(ARRAYS); do \
	  $(MAGIC) build/layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { cat build/layout/$$cell.log; exit 1; }; \
	done

benches: $(PYTHON)
	$(PYTHON) -m garvis benches

# the cells as sign-off extracts and simulates them
extracted: netlists layouts
	$(SIGNOFF) extract signoff/bitcell.toml garvis_bitcell garvis_canary

# every retention comparison at tt_27, ss_m40, sf_125 and fs_125
WORKERS ?= 2
agreement: extracted benches
	$(PYTHON) -m garvis.agreement --workers $(WORKERS) --out build/agreement --report runs/agreement.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	$(SIGNOFF) run signoff/bitcell.toml

# the arrays' DRC, LVS, extraction, bench array_cell and layout faults; the tap and the edge are judged
# inside the arrays, and array_cell reads the lone cell that 'extracted' writes
signoff-array: all extracted
	$(SIGNOFF) run signoff/array.toml

# Magic's antenna check of both arrays, which sign-off does not run
antenna: layouts
	$(PYTHON) -m garvis.antenna $(ARRAYS)

# the strict gap from the values of the last sign-off run; RUN names that run in the report
GAP_REPORT ?= build/bitcell_gap.md
RUN ?= `make signoff`
gap-report:
	$(PYTHON) -m garvis report --values build/signoff/bitcell/spec/values.csv \
	  --limits signoff/bitcell.limits.toml --out $(GAP_REPORT) --run "$(RUN)"

# the bitcell's benches at every corner on the schematic, with the sizer's header
characterise: netlists
	$(PYTHON) -m garvis characterise

# searches the device sizes and writes design/sizing.toml and runs/size_search.md; about 7 minutes on 8 cores
size: $(PYTHON)
	$(PYTHON) -m garvis size

# chooses the canary header and its eight VCTRL levels and writes them to design/sizing.toml, with
# runs/standby_power.md; the array estimate's samples come from the extracted bitcell
configure: extracted
	$(PYTHON) -m garvis configure

# garvis characterise against signoff sim on the same benches, into runs/benchmark.md
benchmark: all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) runs/benchmark.py

# 2000 fixed-seed DRV samples at tt_27 and at the highest corner on the extracted bitcell, and the DRV model;
# restartable, about 25 minutes on 8 cores
mc2000: extracted
	$(PYTHON) -m garvis.montecarlo

# the cells at 1.62 and 1.98 V, under mismatch at 1.62 V, with the wiring scaled and with the VCTRL levels
# moved, into runs/crossings.md; about 10 minutes on 8 cores
crossings: extracted benches
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m garvis.crossings

# butterflies and DRV of five cells inside the extracted 16x16 beside the lone cell, into runs/array_cells.md;
# over an hour on 8 cores, the butterflies at ss_m40 the longest
# the DRV decks take the 16x16 extracted with capacitance only, by a copy of the configuration
array-cells: extracted benches
	mkdir -p build/array_cells_netlists
	sed 's/^parasitics = "rc"/parasitics = "c"/' signoff/array.toml > build/array_cells_netlists/capacitance.toml
	$(SIGNOFF) extract build/array_cells_netlists/capacitance.toml garvis_array16x16
	cp build/extracted/garvis_array16x16.spice build/array_cells_netlists/garvis_array16x16_c.spice
	$(SIGNOFF) extract signoff/array.toml garvis_array16x16
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) -m garvis.arraycells

# the input offset of a StrongARM latch of kit devices under mismatch, which sets bench pattern's sense
# threshold, into runs/sense_offset.md; about 3 minutes on 4 workers
sense-offset: $(PYTHON)
	$(PYTHON) -m garvis.senseoffset --workers 4 --out build/sense_offset --report runs/sense_offset.md

# bench leakage's deck at the standby supply, at 1.8 V and at the lowest canary set, beside the lone bitcell,
# into runs/array_leakage.md; about 5 minutes on 2 workers
array-leakage: netlists layouts
	$(SIGNOFF) extract signoff/array.toml garvis_array16x16
	$(PYTHON) -m garvis.arrayleakage --netlist build/extracted/garvis_array16x16.spice --workers $(WORKERS)

# bench pattern's runs of the last make signoff-array beside a hand RC estimate of the wordline and the read
# current's estimate of one differential, into runs/pattern.md
pattern-report: extracted
	$(SIGNOFF) extract signoff/array.toml garvis_array16x16
	$(PYTHON) -m garvis.patternreport --netlist build/extracted/garvis_array16x16.spice

test: extracted benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
