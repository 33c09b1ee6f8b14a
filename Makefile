PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = cap_pair
VIEWS = doc/derivation.md design/sizing.json $(CELLS:%=cells/%.spice) $(CELLS:%=layout/%.tcl)
SIGNOFF = signoff/column_sar.toml

export OMP_NUM_THREADS = 1

.PHONY: all install build views update-views check-layout test signoff clean

all: install views update-views

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# Every generated view goes to build/views; update-views copies them over the committed ones,
# and the sign-off's rebuilt check holds the two equal.
build:
	$(PYTHON) -m jester_column.cli build --out build/views

# HOME is the run folder, so that no user startup file is read
views: build
	mkdir -p build/mag build/gds build/magic
	for cell in $(CELLS); do \
	  HOME=$(CURDIR)/build/magic magic -dnull -noconsole -rcfile $(MAGICRC) build/views/layout/$$cell.tcl \
	    > build/magic/$$cell.log 2>&1 < /dev/null || { cat build/magic/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { cat build/magic/$$cell.log; exit 1; }; \
	done

update-views: views
	for view in $(VIEWS); do mkdir -p $$(dirname $$view); cp build/views/$$view $$view; done

check-layout:
	test -s build/gds/cap_pair.gds || $(MAKE) views
	$(PYTHON) -m jester_column.checks.layout build/gds/cap_pair.gds --cell cap_pair --net TOP

test:
	$(PYTHON) -m pytest -q
	signoff run $(SIGNOFF)

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
