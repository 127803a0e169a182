#---------------------------------------------------------------------
# Makefile  Simulation targets of spar-ladder
#---------------------------------------------------------------------
CONFIG  := signoff/spar_ladder.toml
SIM     := signoff sim $(CONFIG)
CORNERS := tt slow fast

.PHONY: typical test fddta-corners noise-contributors startup-corners clean

# main job at typical: response, step and power
typical:
	$(SIM) ac --corner tt
	$(SIM) step --corner tt
	$(SIM) power --corner tt

# unit tests of the scripts, then the whole sign-off on every configuration
test:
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

clean:
	rm -rf build
