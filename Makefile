# sram16x16 build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG   := signoff/sram16x16.toml
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

# The macro's configuration holds the longest chain (the array benches), so it starts first
CONFIGS  := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all summary cells netlists layout rules irdrop generated check signoff test array march sa_pair crossings tolerance plots clean

all: summary

# xschem leaves to SPICE
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	$(XSCHEM) -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log)"; exit 1; }

# SPICE levels and the array decks, typed out by scripts
netlists: cells
	tclsh netlist/levels.tcl
	tclsh benches/array_gen.tcl

# drawn core and macro: Magic databases, GDS, flat CIF for the own rule script, the macro's LEF
LAYOUT_SCRIPTS := $(filter-out layout/irdrop.tcl,$(wildcard layout/*.tcl))

layout: build/layout/sram16x16.mag

build/layout/sram16x16.mag: $(LAYOUT_SCRIPTS)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/core.tcl </dev/null > core.log 2>&1 || { tail -20 core.log; exit 1; }
	@test -s build/layout/core.cif || { echo "Magic wrote no core.cif (see build/layout/core.log)"; exit 1; }
	cd build/layout && $(MAGIC) ../../layout/macro.tcl </dev/null > macro.log 2>&1 || { tail -20 macro.log; exit 1; }
	@test -s build/layout/sram16x16.cif || { echo "Magic wrote no sram16x16.cif (see build/layout/macro.log)"; exit 1; }
	@test -s build/layout/sram16x16.lef || { echo "Magic wrote no sram16x16.lef (see build/layout/macro.log)"; exit 1; }

# LU.b and wide-metal spacing on the flat drawn layouts, timed; signoff runs the same as its rules bench
rules: layout
	@start=$$(date +%s); tclsh layout/rules.tcl build/layout/core.cif build/layout/sram16x16.cif | tee build/rules.log; \
	    echo "rules: $$(( $$(date +%s) - start )) s"

# IR drop at the far drivers and amplifiers in reads at tt, on a resistance extraction of the
# macro's supplies (outside CI, about 10 min on one core)
irdrop: layout
	@rm -rf build/irdrop && mkdir -p build/irdrop
	@{ start=$$(date +%s); \
	   if $(MAGIC) layout/irdrop.tcl build/irdrop </dev/null > build/irdrop/extract.log 2>&1; then \
	       grep '^irdrop:' build/irdrop/extract.log; tclsh benches/irdrop.tcl build/irdrop; \
	   else \
	       grep '^irdrop:' build/irdrop/extract.log; echo "irdrop: FAIL Magic stopped, see build/irdrop/extract.log"; false; \
	   fi; echo $$? > build/irdrop/status; \
	   echo "irdrop: $$(( $$(date +%s) - start )) s in all"; } 2>&1 | tee build/irdrop/irdrop.log
	@exit $$(cat build/irdrop/status)

# pictures of the drawn core and macro for the documents
doc/core_layout.png: build/layout/sram16x16.mag layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=$@

doc/macro_layout.png: build/layout/sram16x16.mag layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=build/layout/sram16x16.gds -rd png=$@ -rd width=800

# datasheet plots from a whole sign-off run of the macro's configuration
RUN ?= build/signoff/sram16x16
plots:
	tclsh doc/plots.tcl $(RUN) doc

# committed generated files must equal fresh ones
generated: netlists
	@git diff --quiet -- netlist benches/array_*.sp || { git diff --stat -- netlist benches/array_*.sp; echo "generated files differ from their scripts"; exit 1; }

# short table at typical: two words written and read back in each mode on the extracted macro, one core
summary: netlists layout
	@echo "summary: the wordline bench at tt on the extracted macro, one core, about 10 min (log in build/summary.log)"
	@signoff sim $(CONFIG) core --corner tt -j 1 > build/summary.log 2>&1; \
	    tclsh benches/summary.tcl build/signoff/sram16x16.sim.core/spec/core/tt/run.log tt \
	    signoff/sram16x16.limits.toml signoff/sram16x16.toml || { tail -20 build/summary.log; exit 1; }

# whole checkerboard and inverse pattern at typical, both halves side by side
array: netlists layout
	signoff sim $(CONFIG) array --corner tt

# sense amplifier offset with mismatch on the input pair alone, outside sign-off
sa_pair: cells
	@mkdir -p build/sa_pair
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sa_pair/
	{ cat build/cells/sa.spice build/cells/inv_4.spice; \
	  sed -n '/^\.subckt sg13g2_buf_1 /,/^\.ends/p' $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice; } \
	| sed -e '/^\.end$$/d' -e '/^X/{/^XMNI[LR] /!s/$$/ mm_ok=0/}' > build/sa_pair/cells.spice
	cd build/sa_pair && PDK=ihp-sg13g2 ngspice -b ../../benches/sa_pair.sp | tee run.log

# short benches at the crossings outside the five corners, recorded in doc/crossings.md
crossings: netlists layout
	@mkdir -p build
	signoff run signoff/runs/crossings.toml --only spec | tee build/crossings.log

# the array bench at its own options and at the shared ones and the snm bench at its own steps and
# finer ones, at the five corners, side by side, and the core-only bench at its reltol 3e-5 and at
# 1e-5 (outside CI, about 90 min on 8 cores)
TOLERANCE_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
tolerance: netlists layout
	tclsh benches/tolerance.tcl decks build/tolerance/shared benches/array_checkerboard.sp benches/array_inverse.sp
	signoff sim signoff/runs/tolerance.toml array array_shared --corner $(TOLERANCE_CORNERS) \
	    --out build/tolerance/sim > build/tolerance/sim.log 2>&1 || { tail -30 build/tolerance/sim.log; exit 1; }
	tclsh benches/tolerance.tcl pairs build/tolerance/sim shared array > build/tolerance/array.md; \
	    status=$$?; cat build/tolerance/array.md; exit $$status
	tclsh benches/tolerance.tcl variant benches/snm.sp build/tolerance/fine '.tran 10p 6n 0 100p' '.tran 10p 6n' \
	    'dc vu $$u_start $$u_end 0.012' 'dc vu $$u_start $$u_end 0.002'
	signoff sim signoff/runs/tolerance.toml snm snm_fine --samples 10 --corner $(TOLERANCE_CORNERS) \
	    --out build/tolerance/snm > build/tolerance/snm.log 2>&1 || { tail -30 build/tolerance/snm.log; exit 1; }
	tclsh benches/tolerance.tcl pairs build/tolerance/snm fine snm > build/tolerance/snm.md; \
	    status=$$?; cat build/tolerance/snm.md; exit $$status
	signoff sim signoff/core.toml core --corner tt
	rm -rf build/tolerance/core && cp -r build/signoff/core.sim.core/spec/core/tt build/tolerance/core
	sed -i 's/^\.options reltol=3e-5$$/.options reltol=1e-5/' build/tolerance/core/run.sp
	@grep -qx '.options reltol=1e-5' build/tolerance/core/run.sp || { echo "tolerance: the core deck sets no reltol of 3e-5"; exit 1; }
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/tolerance/core/
	cd build/tolerance/core && PDK=ihp-sg13g2 ngspice -b run.sp > tight.log 2>&1
	tclsh benches/tolerance.tcl build/signoff/core.sim.core/spec/core/tt/run.log \
	    build/tolerance/core/tight.log alpha_mv dip_mv t_access_ns | tee build/tolerance/core.log

# March C- self-checking bench on the model alone, with the block figures of a recorded run (seconds)
march:
	@mkdir -p build/march
	SIGNOFF_DIR=build/march tclsh benches/bist.tcl tests/cases/bist/params.f > build/march/bist.log 2>&1 || { cat build/march/bist.log; exit 1; }
	@tail -4 build/march/bist.log

# own tests
check: netlists
	tclsh tests/run.tcl

# every configuration, side by side, since the macro's array runs set the wall time
# OPEN and PASS pass, FAIL and ERROR stop.
signoff: netlists layout
	@echo "== pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "nothing pending"
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config started"; \
	    signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    log=build/signoff.$$(basename $$config .toml).log; \
	    echo "== signoff run $$config"; cat $$log; \
	    verdict=$$(tail -n 1 $$log); \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1;; esac; \
	done; exit $$status

test: generated check signoff

clean:
	rm -rf build
