PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = cap_pair
SIGNOFF = signoff/column_sar.toml

export OMP_NUM_THREADS = 1

.PHONY: all install build views check-layout test signoff clean

all: install views

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

build:
	$(PYTHON) -m jester_column.cli build

# Magic writes the .mag and the GDS. HOME is set to the run folder so that no user startup file is read.
views: build
	mkdir -p build/mag build/gds build/magic
	for cell in $(CELLS); do \
	  HOME=$(CURDIR)/build/magic magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
	    > build/magic/$$cell.log 2>&1 < /dev/null || { cat build/magic/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { cat build/magic/$$cell.log; exit 1; }; \
	done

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
