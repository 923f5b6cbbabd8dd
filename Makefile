# datum-mirror: build, views, tests and sign-off of the layout primitive library.
# make            every case cell of tests/cases/cases.tcl: build/gds/CELL.gds and build/views/{spice,lef,sym}/
# make case CELL=NAME   one case cell
# make views      copies build/views/ into the committed views/ (the only step that writes committed files)
# make test       the tests (tclsh tests/all.tcl)
# make signoff    signoff run signoff/primitives.toml
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL ?=

.PHONY: all cases case leaf views test signoff clean

all: cases

leaf:
	@for f in leaf/*.mag; do test -s $$f || { echo "leaf: $$f is empty" >&2; exit 1; }; done

cases: leaf
	DM_CELLS="" $(MAGIC) lib/build.tcl </dev/null

case: leaf
	@test -n "$(CELL)" || { echo "make case: give CELL=NAME" >&2; exit 2; }
	DM_CELLS="$(CELL)" $(MAGIC) lib/build.tcl </dev/null

views: cases
	rm -rf views/spice views/lef views/sym
	mkdir -p views
	cp -r build/views/spice build/views/lef build/views/sym views/

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/primitives.toml

clean:
	rm -rf build
