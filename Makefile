CELLS := frl_lsup_dcvs frl_lsdn
ARRAYS := frl_abut
FRLEVEL := ./frlevel

.PHONY: all build extract test check clean

all: build

build:
	@for cell in $(CELLS) $(ARRAYS); do $(FRLEVEL) build $$cell || exit 1; done

extract: build
	signoff extract signoff/central.toml $(CELLS)

test:
	tclsh tests/all.tcl

check: test build
	signoff run signoff/central.toml

clean:
	rm -rf build
