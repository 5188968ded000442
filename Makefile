# ============================================================================
# Makefile       KAKRA tests, sign-off and design runs
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/kakra.toml

.PHONY: all test sim blocks model twotone layout plots crossings signoff check pending clean

all: test

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/kakra_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 0

blocks:
	$(SIGNOFF) sim $(CONFIG) bias --corner tt
	$(SIGNOFF) sim $(CONFIG) load --corner tt

# Two-tone IIP3 on the transistors at tt, outside CI
twotone:
	mkdir -p build/twotone
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0 \
	    > build/twotone/twotone_tt.txt 2>&1; \
	cat build/twotone/twotone_tt.txt; \
	grep -q -E "iip3_dbm ?=" build/twotone/twotone_tt.txt

# Verilog-A model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/kakra_mixer.va -o build/model/kakra_mixer.osdi

# Drawn core: npn13G2 from the kit's KLayout PCell, Magic script, EXTBlock
layout:
	mkdir -p build/layout
	rm -f build/layout/*.gds build/layout/*.mag
	$${PYTHON_EXE:-python3} layout/npn13g2.py build/layout 1 2
	cd build/layout && magic -dnull -noconsole \
	    -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../layout/kakra_core.tcl > magic.log 2>&1 </dev/null
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/kakra_core_magic.gds \
	    build/layout/kakra_core.gds

# Datasheet plots from the sign-off run, core polygons read in the EDA Python
plots:
	$${PYTHON_EXE:-/opt/eda/bin/python3} doc/plots.py --polygons build/layout/kakra_core.gds
	$(PYTHON) doc/plots.py build/signoff/kakra doc

# Crossings of the corners, outside CI
# Each block's shortest bench once at every crossing; the passives-opposite
# corners live in crossings/kakra_crossings.toml. Results go to
# build/crossings/, one file a case and bench. A missed row is recorded
# there and does not stop the run; a run that prints no figures does.
CROSS_BENCHES := bias load s11 conv vce
CROSS_CASES   := slow:3.6:-40 slow:3.6:85 fast:3.0:85 fast:3.6:-40 \
                 slow_passives_fast:3.0:-40 fast_passives_slow:3.6:85

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for case in $(CROSS_CASES); do \
	    corner=$${case%%:*}; rest=$${case#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	    for bench in $(CROSS_BENCHES); do \
	        out=build/crossings/$${corner}_$${vdd}_$${temp}_$$bench.txt; \
	        $(SIGNOFF) sim crossings/kakra_crossings.toml $$bench --corner $$corner \
	            --samples 0 --at vdd=$$vdd --at temp=$$temp > $$out 2>&1; \
	        grep -q "^$$bench $$corner" $$out \
	        || echo "$$corner $$vdd V $$temp C $$bench: no figures" >> build/crossings/failed.txt; \
	    done; \
	done
	grep -h -E "^[a-z0-9]+ |^row " build/crossings/*.txt
	@if [ -s build/crossings/failed.txt ]; then cat build/crossings/failed.txt; exit 1; fi

clean:
	rm -rf build .pytest_cache
