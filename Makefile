VENV = build/venv
PYTHON = $(VENV)/bin/python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF = signoff/column_sar.toml

export OMP_NUM_THREADS = 1
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all install build views update-views check-layout logic cosim test signoff clean

all: install views cosim

# The system Python is externally managed (PEP 668), so the project installs into its own venv.
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Every generated view goes to build/views; update-views copies them over the committed ones,
# and the sign-off's rebuilt check holds the two equal.
build: install
	$(PYTHON) -m jester_column.cli build --out build/views

# HOME is the run folder, so that no user startup file is read
views: build
	mkdir -p build/mag build/gds build/magic
	for cell in $$($(PYTHON) -m jester_column.cli cells); do \
	  HOME=$(CURDIR)/build/magic magic -dnull -noconsole -rcfile $(MAGICRC) build/views/layout/$$cell.tcl \
	    > build/magic/$$cell.log 2>&1 < /dev/null || { cat build/magic/$$cell.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { cat build/magic/$$cell.log; exit 1; }; \
	done

update-views: views
	cp build/views/doc/derivation.md doc/derivation.md
	cp build/views/design/*.json design/
	cp build/views/cells/*.spice cells/
	cp build/views/layout/*.tcl layout/
	cp build/views/benches/*.sp benches/
	cp build/views/rtl/sar_params.vh rtl/

check-layout: install
	test -s build/gds/cap_pair.gds || $(MAKE) views
	$(PYTHON) -m jester_column.checks.layout build/gds/cap_pair.gds --cell cap_pair --net TOP

# LOGIC
# The Icarus bench prints a line a test and TESTS DONE last; a FAIL line or no last line fails the target.
logic: build/tb/sar_logic.log

build/tb/sar_logic.log: rtl/sar_logic.v rtl/sar_params.vh tb/sar_logic_tb.v
	mkdir -p build/tb
	iverilog -g2005 -Wall -I rtl -o build/tb/sar_logic_tb rtl/sar_logic.v tb/sar_logic_tb.v
	vvp -n build/tb/sar_logic_tb > $@.part
	cat $@.part
	! grep -q '^FAIL' $@.part
	grep -q '^TESTS DONE' $@.part
	mv $@.part $@

# The co-simulation library, compiled once by ngspice's vlnggen. Its environment is emptied so that no
# CXXFLAGS of the caller reach the compiler, and its log is searched for -march=native.
cosim: build/cosim/sar_logic.so

build/cosim/sar_logic.so: rtl/sar_logic.v rtl/sar_params.vh
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && env -i PATH="$$PATH" HOME="$(CURDIR)/build/cosim" \
	  ngspice vlnggen -- -I$(CURDIR)/rtl $(CURDIR)/rtl/sar_logic.v > vlnggen.log 2>&1
	! grep -q -e '-march=native' build/cosim/vlnggen.log
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

test: install logic cosim
	$(PYTHON) -m pytest -q
	signoff run $(SIGNOFF)

signoff:
	signoff run $(SIGNOFF)

clean:
	rm -rf build
