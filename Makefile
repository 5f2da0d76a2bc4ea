# sram16x16 build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG   := signoff/sram16x16.toml

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells netlists generated check signoff test clean

all: array

# xschem leaves to SPICE
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log)"; exit 1; }

# SPICE levels and the array deck, typed out by scripts
netlists: cells
	tclsh netlist/levels.tcl
	tclsh benches/array_gen.tcl

# committed generated files must equal fresh ones
generated: netlists
	@git diff --quiet -- netlist benches/array.sp || { git diff --stat -- netlist benches/array.sp; echo "generated files differ from their scripts"; exit 1; }

# array bench at typical
array: netlists
	signoff sim $(CONFIG) array --corner tt

# own tests
check: netlists
	tclsh tests/run.tcl

# every configuration; OPEN and PASS pass, FAIL and ERROR stop
signoff: netlists
	@echo "== pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/signoff.$$(basename $$config .toml).log; \
	    verdict=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1;; esac; \
	done

test: generated check signoff

clean:
	rm -rf build
