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

# whole sign-off on every configuration
test:
	@set -e; for c in signoff/*.toml; do \
	    case $$c in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$c"; signoff run $$c; \
	done

# design review runs
fddta-corners:
	@for c in $(CORNERS); do $(SIM) fddta_block --corner $$c; done

noise-contributors:
	python3 scripts/noise_contributors.py

startup-corners:
	@for c in $(CORNERS); do $(SIM) startup --corner $$c; done

clean:
	rm -rf build
