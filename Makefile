CELLS := frl_lsup_dcvs frl_lsup_slc frl_lsdn
ARRAYS := frl_abut
CORNERS := tt ss ff
FRLEVEL := ./frlevel

# for example CHARFLAGS="-j 2"; char runs as many ngspice processes as nproc by default
CHARFLAGS :=

.PHONY: all build extract char views onepoint update test check clean

all: views

build:
	@for cell in $(CELLS) $(ARRAYS); do $(FRLEVEL) build $$cell || exit 1; done

extract: build
	signoff extract signoff/central.toml $(CELLS)

char: extract
	@for corner in $(CORNERS); do \
		for cell in $(CELLS); do $(FRLEVEL) char $$cell $$corner $(CHARFLAGS) || exit 1; done; \
	done

views: char
	@for corner in $(CORNERS); do $(FRLEVEL) liberty $$corner || exit 1; done
	@for cell in $(CELLS) $(ARRAYS); do $(FRLEVEL) verilog $$cell || exit 1; done

# leakage and energy split and input capacitance against a second run and a hand figure
onepoint: char
	$(FRLEVEL) onepoint frl_lsup_dcvs tt

# the committed views, equal to the ones just built
update: views
	mkdir -p lef lib verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test:
	tclsh tests/all.tcl
	python3 -m pytest -q -p no:cacheprovider tests

check: test views onepoint
	signoff run signoff/central.toml

clean:
	rm -rf build
