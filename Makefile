#---------------------------------------------------------------------
# Makefile  Simulation targets of spar-ladder
#---------------------------------------------------------------------
CONFIG  := signoff/spar_ladder.toml
SIM     := signoff sim $(CONFIG)
CORNERS := tt slow fast

.PHONY: typical test fddta-corners noise-contributors startup-corners cutoff-attempts clean

# main job at typical: response, step and power
typical:
	$(SIM) ac --corner tt
	$(SIM) step --corner tt
	$(SIM) power --corner tt

# unit tests of the scripts, then the whole sign-off on every configuration
test: layout
	python3 -m unittest discover -s tests -v
	@set -e; for c in signoff/*.toml; do \
	    case $$c in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$c"; signoff run $$c; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# design review runs
# one FDDTA at each corner: VDDL for Gm = 33.3 nS, Gm, A0 and c3/c1
fddta-corners:
	@for c in $(CORNERS); do $(SIM) fddta_block --corner $$c; done

noise-contributors:
	$(SIM) noise_parts --corner tt
	python3 scripts/noise_contributors.py

startup-corners:
	@for c in $(CORNERS); do $(SIM) startup --corner $$c; done

# the three tuning-resistor attempts of the cutoff row, at the corners and
# the two temperature crossings, recorded in records/cutoff_attempt_N.txt
cutoff-attempts: layout
	python3 scripts/cutoff_attempts.py

# block benches at the corner crossings, recorded in records/crossings.txt
# about 35 CPU-minutes on 2 cores
crossings:
	python3 scripts/crossings.py

# 100 Hz ripple on VDD at tt, slow and fast, recorded in records/supply_ripple.txt
supply-ripple:
	python3 scripts/supply_ripple.py

.PHONY: crossings supply-ripple

# mismatch sweeps, 30 samples at signoff's default seed, recorded in records/
# thd takes about 25 minutes on 3 cores, the others 6 to 8 minutes each
MISMATCH        := python3 scripts/mismatch_record.py --samples 30 --seed 0 --jobs 3
MISMATCH_SWEEPS := startup vcm fc thd

.PHONY: mismatch $(addprefix mismatch-,$(MISMATCH_SWEEPS))

# every sweep is run and recorded even after one fails
mismatch:
	@status=0; for s in $(MISMATCH_SWEEPS); do \
	    $(MISMATCH) $$s --target mismatch-$$s || status=1; \
	done; exit $$status

$(addprefix mismatch-,$(MISMATCH_SWEEPS)):
	$(MISMATCH) $(@:mismatch-%=%) --target $@

# drawn FDDTA: GDS for sign-off and its picture
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FDDTA_GDS := build/gds/fddta.gds
MAGIC_LOG := build/layout/magic.log

.PHONY: layout layout-image

# Magic exits with 0 even when the script stops, so the GDS is removed first
# and must exist afterwards.
layout:
	@mkdir -p build/layout
	rm -f $(FDDTA_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fddta.tcl < /dev/null > $(MAGIC_LOG) 2>&1 || true
	@test -s $(FDDTA_GDS) || { tail -20 $(MAGIC_LOG); echo "layout/fddta.tcl wrote no $(FDDTA_GDS)"; exit 1; }
	@echo "wrote $(FDDTA_GDS)"

layout-image: layout
	"$${PYTHON_EXE:-python3}" scripts/layout_image.py

clean:
	rm -rf build
