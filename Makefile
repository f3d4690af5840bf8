CONFIG := signoff/toubra.toml
CORNERS := tt ss_hot ss_cold ff_cold
BENCHES := gain bandwidth offset supply ripple noise power ota loop startup
CORNER ?= tt
F ?= 420k
PYTHON ?= python3
BENCH ?= offset
N ?= 10
VIEW ?= extracted
JOBS ?= 4
MC_OUT ?= build/mc/$(BENCH)_$(CORNER)_$(VIEW)

.PHONY: deps sim ripple mc check-mc budget test signoff check-corner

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

check-mc:
	@$(PYTHON) -m toubra.montecarlo check '$(BENCH)' '$(CORNER)' '$(N)' '$(VIEW)'

# The counts are printed even when signoff fails, and a lost sample fails the target.
mc: check-mc deps
	@status=0; \
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(N) $(if $(filter schematic,$(VIEW)),--schematic) \
	  -j $(JOBS) --out $(MC_OUT) || status=$$?; \
	$(PYTHON) -m toubra.montecarlo report $(BENCH) $(CORNER) $(N) $(VIEW) $(MC_OUT) || exit 1; \
	exit $$status

budget: deps
	$(PYTHON) -m toubra.budget

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)
