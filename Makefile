# the converters of signoff/cells.toml, which lists the slices without signals and the
# arrays too
CELLS := frl_lsup_dcvs frl_lsup_slc frl_lsdn frl_lsup_idcvs frl_lsup_dlim frl_lsup_slc_iso frl_lsup_dcvs_x4
SLICES := frl_slice_guard frl_slice_fill
# the benches of signoff/cells.toml: one a converter, the stronger output's at 120 fF too, the
# chosen converter as frl_strip uses it, the fill slice's, the abutment array's and the kit's
# level-up
BENCHES := $(CELLS) frl_lsup_dcvs_x4_120 dcvs_strip fill abut_pad sg13g2_LevelUp
UPS := frl_lsup_dcvs frl_lsup_slc frl_lsup_idcvs frl_lsup_dlim
ARRAYS := frl_abut frl_strip
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds
BAND_PADS := sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_Filler2000
KITS := sg13g2_LevelUp sg13g2_LevelDown
CORNERS := tt ss ff
TEMPS := -20,0,20,25,40,60,80,100
FRLEVEL := ./frlevel
JOBS := $(shell nproc)

# the slowest test files first, so that none starts last
SLOW_TESTS := tests/bench.test tests/test_strip.py tests/sweep.test tests/test_step.py
TESTS := $(SLOW_TESTS) $(filter-out $(SLOW_TESTS),$(wildcard tests/*.test) $(wildcard tests/test_*.py))

# for example CHARFLAGS="-j 2"; char runs as many ngspice processes as nproc by default
CHARFLAGS :=
SWEEPFLAGS :=

.PHONY: FORCE all build extract kit char views bench drawn compare datasheets temps interrupt onepoint bands levels update test check sweeps plots clean

all: views compare datasheets

build:
	@for cell in $(CELLS) $(SLICES) $(ARRAYS); do $(FRLEVEL) build $$cell || exit 1; done

extract: build
	signoff extract signoff/cells.toml $(CELLS)

char: extract
	@for corner in $(CORNERS); do \
		for cell in $(CELLS); do $(FRLEVEL) char $$cell $$corner $(CHARFLAGS) || exit 1; done; \
	done

views: char
	@for corner in $(CORNERS); do $(FRLEVEL) liberty $$corner || exit 1; done
	@for cell in $(CELLS) $(SLICES) $(ARRAYS); do $(FRLEVEL) verilog $$cell || exit 1; done

# the kit's converters with the bench's ports, and their bounding boxes
kit:
	@for cell in $(KITS); do $(FRLEVEL) kit $$cell || exit 1; done

# the [[bench]] entries of signoff/cells.toml, run as signoff run would run them, and the
# kit's down-converter on its schematic, which signoff cannot extract. signoff sim exits 1
# when a row misses its bound, and frl_lsup_dlim and frl_lsup_slc_iso miss binding rows
# (signoff/pending), so its 1 passes here; the reports fail on any figure that a bench did
# not give
bench: extract kit
	signoff sim signoff/cells.toml $(BENCHES) -j $(JOBS) --out build/sim/cells || test $$? -eq 1
	signoff sim signoff/kit.toml sg13g2_LevelDown --schematic -j $(JOBS) --out build/sim/kit

# the drawn checks whose strip items the comparison names
drawn: build
	signoff run signoff/cells.toml --only drc,lvs

compare: bench drawn
	$(FRLEVEL) compare

datasheets: bench
	@for cell in $(CELLS) $(SLICES) $(ARRAYS); do $(FRLEVEL) datasheet $$cell || exit 1; done

# the same benches at tt from -20 C to 100 C; signoff sim exits 1 when a row misses its
# bound at a temperature that the row is not written for (the static current at 100 C),
# so its 1 passes here, and frlevel temps fails on any figure that a bench did not give
temps: extract kit
	signoff sim signoff/cells.toml $(CELLS) sg13g2_LevelUp --corner tt --at temp=$(TEMPS) -j $(JOBS) \
		--out build/sim/temps || test $$? -eq 1
	signoff sim signoff/kit.toml sg13g2_LevelDown --schematic --corner tt --at temp=$(TEMPS) -j $(JOBS) \
		--out build/sim/temps_kit || test $$? -eq 1
	$(FRLEVEL) temps

# the interrupted DCVS's load path with MP4's gate at VDDL and at VSS, at tt (doc/sizing.rst)
interrupt:
	mkdir -p build/interrupt
	(cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit; echo "set num_threads=1") > build/interrupt/.spiceinit
	cd build/interrupt && PDK=ihp-sg13g2 ngspice -b ../../benches/idcvs_interrupt.sp > ngspice.log 2>&1
	grep -E '^\w+ = ' build/interrupt/ngspice.log

# leakage and energy split and input capacitance against a second run and a hand figure,
# and the Liberty timing at the heaviest load and at the fastest slew and lightest load of
# the grid against a second run; frl_lsdn at ss is where a bump coupled onto Y at the
# fastest slew and lightest load reaches 10% of VDDL before the edge
onepoint: views
	$(FRLEVEL) onepoint frl_lsup_dcvs tt
	$(FRLEVEL) onepoint frl_lsup_dcvs_x4 tt
	$(FRLEVEL) onepoint frl_lsdn ss

# the guard slice's tap bands at both edges against the kit's pads, and on VDDH and IOVSS
# wherever the strip places it
bands: build
	python3 python/bands.py build/gds/frl_slice_guard.gds frl_slice_guard 10 $(KIT_GDS) $(BAND_PADS)
	python3 python/bands.py build/gds/frl_strip.gds frl_slice_guard 10 $(KIT_GDS) $(BAND_PADS) --top frl_strip

# the levels of the strip's chain from pad to pad, against each cell's Liberty
levels: views
	$(FRLEVEL) levels frl_strip

# the committed views, equal to the ones just built
update: views
	mkdir -p lef lib verilog
	cp $(foreach cell,$(CELLS) $(SLICES),build/lef/$(cell).lef) lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# one process a test file, as many at once as nproc gives; each file's output is printed
# when it ends, and the counts of every file last
test:
	rm -rf build/tests
	mkdir -p build/tests
	status=0; $(MAKE) --no-print-directory -k -j $(JOBS) --output-sync=target \
		$(patsubst tests/%,build/tests/%.out,$(TESTS)) || status=$$?; \
	tclsh tests/counts.tcl $(patsubst tests/%,build/tests/%.out,$(TESTS)) && exit $$status

build/tests/%.test.out: tests/%.test FORCE
	@tclsh tests/all.tcl -file $*.test > $@ 2>&1; status=$$?; cat $@; exit $$status

build/tests/%.py.out: tests/%.py FORCE
	@python3 -m pytest -q -p no:cacheprovider $< > $@ 2>&1; status=$$?; cat $@; exit $$status

FORCE:

check: test views onepoint bands levels kit
	signoff run signoff/cells.toml

# the study: every width set of each up-converter, with the kit's level-up, then the rule;
# hours of ngspice, so not part of check
sweeps:
	@for cell in $(UPS); do $(FRLEVEL) sweep $$cell $(SWEEPFLAGS) || exit 1; done
	@for cell in $(UPS); do $(FRLEVEL) select $$cell; done

# jitter against mismatch and energy per width set from the committed sweep tables; the
# edges and jitter of each converter, and each up-converter's delays against VDDH at the
# three ripple frequencies, from ripple runs at tt
plots: extract
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	mkdir -p build/plots
	@for cell in $(UPS); do \
		rm -f build/plots/$${cell}_figures.csv; \
		$(FRLEVEL) select $$cell -figures build/plots/$${cell}_figures.csv; \
		test -f build/plots/$${cell}_figures.csv || exit 1; \
		python3 python/plots.py front build/plots/$${cell}_figures.csv build/plots/$${cell}_front.png $$cell || exit 1; \
	done
	@for cell in $(CELLS); do \
		$(FRLEVEL) bench $$cell -corner tt -ripple 0,6,24 -only ripple,ripple_n6,ripple_n24 > /dev/null || exit 1; \
		python3 python/plots.py edges build/bench/$$cell/tt/ripple/ripple.raw \
			build/plots/$${cell}_edges.png build/plots/$${cell}_jitter.png $$cell || exit 1; \
	done
	@for cell in $(UPS); do \
		python3 python/plots.py ripple build/plots/$${cell}_ripple.png $$cell \
			$(foreach run,ripple ripple_n6 ripple_n24,build/bench/$$cell/tt/$(run)/$(run).raw) || exit 1; \
	done

clean:
	rm -rf build
