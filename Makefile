VENV = .venv
PYTHON = $(VENV)/bin/python
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = garvis_bitcell garvis_canary garvis_tap
# post scripts call python3, which must be the one with the package installed
SIGNOFF = PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff

.PHONY: all netlists layouts benches lock signoff test clean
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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: all
	$(SIGNOFF) run signoff/bitcell.toml

test: $(PYTHON)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
