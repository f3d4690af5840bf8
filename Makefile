CONFIG := signoff/toubra.toml
CORNERS := tt ss_hot ss_cold ff_cold
BENCHES := gain bandwidth offset supply ripple noise power ota loop startup
CORNER ?= tt
F ?= 420k
PYTHON ?= python3

.PHONY: deps sim ripple budget test signoff check-corner

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2;; esac

sim: deps check-corner
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Ripple frequency as ngspice writes it (420k, 1.26Meg, 2e6).
ripple: deps check-corner
	@echo "$(F)" | grep -Eq '^[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?(k|Meg|MEG|meg)?$$' \
	  || { echo "bad ripple frequency '$(F)': write it as 420k, 1.26Meg or 2e6" >&2; exit 2; }
	signoff sim $(CONFIG) ripple --corner $(CORNER) --at fripple=$(F)

budget: deps
	$(PYTHON) -m toubra.budget

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

# The supply bench is left out of the crossings while it is rewritten.
.PHONY: crossings
crossings: deps
	signoff sim benches/crossings.toml gain bandwidth offset ripple noise power ota loop startup \
	  --corner ff_hot,ss_hot_high,tt_wcs,tt_bcs --schematic --samples 0 -j 2 --out build/runs/crossings
