# mystic-lattice build: sizes, schematics, layouts, own tests and sign-off

MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS  = fdc_frontend
TESTCELLS = test_guard_ring_a test_guard_ring_b test_cascode_pair_a test_cascode_pair_b \
            test_switched_source_n test_switched_source_p
LIB     = $(wildcard lib/*.tcl)

.PHONY: all test setup sizes layout tests signoff pending clean
.DELETE_ON_ERROR:

all: setup layout signoff pending

test: setup layout tests signoff

setup:
	bash tools/setup.sh

sizes: build/sizes.tcl

build/sizes.tcl: sizing/sizing.tcl sizing/design.tcl sizing/devices.tcl sizing/test_cells.tcl $(wildcard sch/*.spice.in)
	tclsh sizing/sizing.tcl build

layout: build/gds/fdc_frontend.gds $(TESTCELLS:%=build/gds/%.gds)

build/gds/fdc_frontend.gds: layout/fdc_frontend.tcl layout/fdc_bias.tcl layout/fdc_isrc_n.tcl layout/fdc_isrc_p.tcl build/sizes.tcl $(LIB)
	$(MAGIC) $<

build/gds/%.gds: layout/%.tcl build/sizes.tcl $(LIB)
	$(MAGIC) $<

# own tests: sizing, primitives, bench scripts
tests: build/sizes.tcl
	tclsh tests/sizing/all.tcl
	tclsh tests/lib/all.tcl
	python3 -m pytest -q tests/benches tests/runner

# signoff's own exit code is the verdict
signoff: layout
	@for block in $(BLOCKS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$block.toml; status=$$?; \
	  echo "$$block sign-off run took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

pending:
	@echo "signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf build
