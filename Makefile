VENV = .venv
PYTHON = $(VENV)/bin/python
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = garvis_bitcell garvis_canary garvis_tap
# post scripts call python3, which must be the one with the package installed
SIGNOFF = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

GAP_CORNERS = tt_27 ss_m40 fs_125

.PHONY: all netlists layouts benches extracted lock signoff test gap-study agreement clean
all: netlists layouts benches

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

netlists: $(PYTHON)
	$(PYTHON) -m garvis netlists

layouts: $(PYTHON)
	$(PYTHON) -m garvis layouts
	for cell in $(CELLS); do \
	  $(MAGIC) build/layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { cat build/layout/$$cell.log; exit 1; }; \
	done

benches: $(PYTHON)
	$(PYTHON) -m garvis benches

# the cells as sign-off extracts and simulates them
extracted: netlists layouts
	$(SIGNOFF) extract signoff/bitcell.toml garvis_bitcell garvis_canary

# every retention comparison at tt_27, ss_m40 and fs_125; takes about an hour on 6 cores
WORKERS ?= 2
agreement: extracted benches
	$(PYTHON) -m garvis.agreement --workers $(WORKERS) --out build/agreement --report runs/agreement.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	$(SIGNOFF) run signoff/bitcell.toml

# the gap bench is kept out of signoff/bitcell.toml for CI time; this runs it at a few corners
gap-study: all
	printf 'include = "signoff/bitcell.toml"\nname = "gap_study"\n\n[[bench]]\nname = "gap"\ndeck = "build/benches/gap.sp"\npost = "python3 -m garvis.post gap"\n' > build/gap_study.toml
	for corner in $(GAP_CORNERS); do \
	  $(SIGNOFF) sim build/gap_study.toml gap --corner $$corner > build/gap_study_$$corner.log 2>&1 || exit 1; \
	  cp build/signoff/gap_study.sim.gap/spec/values.csv build/gap_study_$$corner.csv; \
	done
	$(PYTHON) -m garvis report --values $(GAP_CORNERS:%=build/gap_study_%.csv) \
	  --limits signoff/bitcell.limits.toml --out runs/bitcell_gap.md

test: extracted benches
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
