CONFIG := signoff/toubra.toml
CORE_CONFIG := signoff/core.toml
CORNERS := tt ss_hot ss_cold ff_cold
VIEWS := extracted schematic
BENCHES := gain bandwidth offset supply ripple noise power ota loop startup
CORNER ?= tt
VIEW ?= extracted
F ?= 420k
PYTHON ?= python3
BENCH ?= offset
N ?= 10
JOBS ?= 4
MC_OUT ?= build/mc/$(BENCH)_$(CORNER)_$(VIEW)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VIEW_FLAG = $(if $(filter schematic,$(VIEW)),--schematic,)

.PHONY: deps sim ripple mc check-mc budget test signoff layout pex picture check-corner check-view \
	recovery duty model datasheet track

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': use one of $(CORNERS)" >&2; exit 2;; esac

check-view:
	@case " $(VIEWS) " in *" $(VIEW) "*) ;; \
	  *) echo "unknown view '$(VIEW)': use extracted or schematic" >&2; exit 2;; esac

# The extracted view simulates build/extracted/core.merged.spice, which make pex writes.
sim: deps check-corner check-view $(if $(filter extracted,$(VIEW)),pex,)
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) $(VIEW_FLAG) || exit 1; \
	done

# Ripple frequency as ngspice writes it (420k, 1.26Meg, 2e6).
ripple: deps check-corner check-view $(if $(filter extracted,$(VIEW)),pex,)
	@echo "$(F)" | grep -Eq '^[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?(k|Meg|MEG|meg)?$$' \
	  || { echo "bad ripple frequency '$(F)': write it as 420k, 1.26Meg or 2e6" >&2; exit 2; }
	signoff sim $(CONFIG) ripple --corner $(CORNER) $(VIEW_FLAG) --at fripple=$(F)

# LAYOUT
layout: deps build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/fixup.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	$(PYTHON) layout/fixup.py $@

pex: deps build/extracted/core.merged.spice

build/extracted/core.merged.spice: build/layout/core.gds spice/core.spice toubra/merge.py
	signoff extract $(CORE_CONFIG) core
	$(PYTHON) -m toubra.merge build/extracted/core.spice $@

picture: deps build/layout/core.gds
	$(PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

check-mc:
	@$(PYTHON) -m toubra.montecarlo check '$(BENCH)' '$(CORNER)' '$(N)' '$(VIEW)'

# The counts are printed even when signoff fails, and a lost sample fails the target.
mc: check-mc deps $(if $(filter extracted,$(VIEW)),pex,)
	@status=0; \
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(N) $(VIEW_FLAG) \
	  -j $(JOBS) --out $(MC_OUT) || status=$$?; \
	$(PYTHON) -m toubra.montecarlo report $(BENCH) $(CORNER) $(N) $(VIEW) $(MC_OUT) || exit 1; \
	exit $$status

# The budget reads the latest sign-off runs, so a clean tree runs the sign-off first.
budget: deps build/signoff/toubra/report.json
	$(PYTHON) -m toubra.budget

build/signoff/toubra/report.json build/signoff/core/report.json &:
	$(MAKE) signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps pex
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# Crossings that the specification's ranges allow beyond the locked corners, run once outside CI
.PHONY: crossings
crossings: deps check-view $(if $(filter extracted,$(VIEW)),pex,)
	signoff sim benches/crossings.toml $(BENCHES) \
	  --corner ff_hot,ss_hot_high,tt_wcs,tt_bcs $(VIEW_FLAG) --samples 0 -j $(JOBS) --out build/runs/crossings

# DATASHEET RECORDS
RECORDS := benches/records.toml
MODEL_OUT = build/model/$(CORNER)

# Recovery from a bridge supply that ramps 200 us after vdd, judged by no row
RECOVERY_OUT = build/runs/recovery/$(CORNER)$(if $(filter schematic,$(VIEW)),_schematic,)
recovery: deps check-corner check-view $(if $(filter extracted,$(VIEW)),pex,)
	signoff sim $(RECORDS) recovery --corner $(CORNER) $(VIEW_FLAG) --out $(RECOVERY_OUT)

# Track time of a sampling ADC whose capacitors are reset to mid-scale, at gains 8 and 64, the
# settings of the track_g8 and track_g64 rows
TRACK_OUT = build/runs/track/$(CORNER)
track: deps check-corner pex
	signoff sim $(CONFIG) track --corner $(CORNER) --at gain=8,64 -j $(JOBS) --out $(TRACK_OUT)

# Long records on the behavioural model, with the transistor ripple and duty points beside them.
# Each --out folder is emptied by signoff first.
model: deps check-corner pex
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT)/signoff
	signoff sim $(CONFIG) ripple --corner $(CORNER) --samples 0 --at fripple=60k,420k,1Meg -j $(JOBS) --out $(MODEL_OUT)/ripple
	signoff sim $(RECORDS) duty --corner $(CORNER) --at duty=0.45,0.5,0.55 -j $(JOBS) --out $(MODEL_OUT)/duty
	signoff sim $(RECORDS) duty --corner $(CORNER) --at duty=0.45,0.5,0.55 --samples 2 -j $(JOBS) --out $(MODEL_OUT)/duty_samples
	$(PYTHON) -m toubra.records $(CORNER) $(MODEL_OUT)

# The datasheet is built from the latest runs, and a clean tree makes the missing ones first.
DATASHEET_RUNS := build/signoff/toubra/report.json build/signoff/core/report.json \
	build/mc/offset_ff_cold_extracted/spec/values.csv build/model/tt/records.json \
	build/runs/recovery/tt/spec/recovery/tt/post.log build/runs/recovery/ss_cold/spec/recovery/ss_cold/post.log \
	build/runs/track/tt/spec/values.csv build/runs/reset_records/recovery/spec/values.csv

datasheet: deps $(DATASHEET_RUNS)
	$(PYTHON) -m toubra.datasheet

build/mc/offset_ff_cold_extracted/spec/values.csv:
	$(MAKE) mc BENCH=offset CORNER=ff_cold N=100 VIEW=extracted

build/model/tt/records.json:
	$(MAKE) model CORNER=tt

build/runs/recovery/tt/spec/recovery/tt/post.log:
	$(MAKE) recovery CORNER=tt VIEW=extracted

build/runs/recovery/ss_cold/spec/recovery/ss_cold/post.log:
	$(MAKE) recovery CORNER=ss_cold VIEW=extracted

build/runs/track/tt/spec/values.csv:
	$(MAKE) track CORNER=tt

# reset-records writes its recovery runs last
build/runs/reset_records/recovery/spec/values.csv:
	$(MAKE) reset-records VIEW=extracted

# Reset records, judged by no row: the vcm recovery after rst rises with the bridge left on (the minimum
# high time of rst), rst falling 5 us after the bridge comes on, and the late bridge supply with rst held
# high from power-up until 10 us after the bridge ramp
RESET_OUT := build/runs/reset_records
.PHONY: reset-records
reset-records: deps check-view $(if $(filter extracted,$(VIEW)),pex,)
	signoff sim $(RECORDS) reset_record --corner tt,ss_hot,ss_cold,ff_cold $(VIEW_FLAG) \
	  --at toff=40u --at ton=42u --at tfall=56u --at tstop=305u -j $(JOBS) --out $(RESET_OUT)/vcm
	signoff sim $(RECORDS) reset_record --corner tt,ss_cold $(VIEW_FLAG) \
	  --at ton=20u --at tfall=25u -j $(JOBS) --out $(RESET_OUT)/bridge_5us
	signoff sim $(RECORDS) recovery --corner tt,ss_cold $(VIEW_FLAG) \
	  --at trelease=220u --at tstop=605u -j $(JOBS) --out $(RESET_OUT)/recovery
