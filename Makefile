# sram16x16 build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG   := signoff/sram16x16.toml

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells netlists generated check signoff test sa_pair clean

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

# sense amplifier offset with mismatch on the input pair alone, outside sign-off
sa_pair: cells
	@mkdir -p build/sa_pair
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sa_pair/
	{ cat build/cells/sa.spice build/cells/inv_4.spice; \
	  sed -n '/^\.subckt sg13g2_buf_1 /,/^\.ends/p' $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice; } \
	| sed -e '/^\.end$$/d' -e '/^X/{/^XMNI[LR] /!s/$$/ mm_ok=0/}' > build/sa_pair/cells.spice
	cd build/sa_pair && PDK=ihp-sg13g2 ngspice -b ../../benches/sa_pair.sp | tee run.log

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
