PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.NOTPARALLEL:

CONFIG := signoff/integrator.toml
SIGNOFF_FILES := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_FILES))
LOG_DIR := build/logs
LAYOUT_DIR := build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# signoff sim names its folder after the configuration's name key, which
# defaults to the file name. A name key in integrator.toml moves this path.
SINE_RUN := build/signoff/integrator.sim.sine/spec/sine/tt

# The run named above the figures table. Set it when build/signoff is not from HEAD.
DATASHEET_RUN ?= make signoff at commit $(shell git rev-parse --short HEAD 2>/dev/null)

.PHONY: deps sim check signoff build layout layout-png test clean crossings datasheet model-sweeps mc-sweep

# PYTHON PACKAGES
deps:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# MAIN JOB
sim: deps layout
	@status=0
	$(SIGNOFF) sim $(CONFIG) sine --corner tt --samples 0 || status=$$?
	if [ ! -f $(SINE_RUN)/sine.dat ]; then
	  echo "make sim: $(SINE_RUN)/sine.dat was not written" >&2
	  exit 1
	fi
	$(PYTHON) benches/post/plot_sine.py --file $(SINE_RUN)/sine.dat --out doc/sine_tt.png
	exit $$status

# OWN TESTS
check:
	@status=0
	$(PYTHON) -m pytest -q tests || status=$$?
	if [ $$status -eq 5 ]; then
	  echo "make check: pytest collected no tests" >&2
	fi
	exit $$status

# SIGN-OFF
signoff:
	@if [ -z "$(CONFIGS)" ]; then
	  echo "make signoff: no configuration in signoff/" >&2
	  exit 1
	fi
	mkdir -p $(LOG_DIR)
	failed=""

	for config in $(CONFIGS); do
	  name=$$(basename $$config .toml)
	  echo "$(SIGNOFF) run $$config"
	  status=0
	  $(SIGNOFF) run $$config 2>&1 | tee $(LOG_DIR)/$$name.log || status=$$?
	  verdict=$$(tail -n 1 $(LOG_DIR)/$$name.log)
	  case "$$verdict" in
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
	    *) status=1 ;;
	  esac
	  if [ $$status -ne 0 ]; then
	    failed="$$failed $$name"
	  fi
	done

	echo
	if [ -f signoff/pending ]; then
	  echo "signoff/pending:"
	  cat signoff/pending
	else
	  echo "make signoff: signoff/pending is missing" >&2
	  failed="$$failed pending"
	fi

	if [ -n "$$failed" ]; then
	  echo "make signoff: failed:$$failed" >&2
	  exit 1
	fi

# BUILD
build:
	@if [ -z "$(SIGNOFF_FILES)" ]; then
	  echo "make build: no configuration in signoff/" >&2
	  exit 1
	fi
	for file in $(SIGNOFF_FILES); do
	  echo "$$file"
	  $(SIGNOFF) validate $$file
	done

# LAYOUT
# Magic returns 0 after a script error, so the log and the written views
# are checked instead.
layout:
	@if [ ! -f "$(MAGICRC)" ]; then
	  echo "make layout: no Magic setup for sky130A under PDK_ROOT ($(PDK_ROOT))" >&2
	  exit 1
	fi
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LOG_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota_core.tcl < /dev/null > $(LOG_DIR)/layout.log 2>&1
	if grep -q "Error" $(LOG_DIR)/layout.log; then
	  grep "Error" $(LOG_DIR)/layout.log >&2
	  echo "make layout: layout/ota_core.tcl failed, see $(LOG_DIR)/layout.log" >&2
	  exit 1
	fi
	for view in ota_core.mag ota_core.gds; do
	  if [ ! -s $(LAYOUT_DIR)/$$view ]; then
	    echo "make layout: $(LAYOUT_DIR)/$$view was not written" >&2
	    exit 1
	  fi
	done
	echo "make layout: wrote $(LAYOUT_DIR)/ota_core.mag and ota_core.gds"

# Outside CI: the picture of the drawn core in doc/.
layout-png: layout
	@if [ -z "$(KLAYOUT_PYTHON)" ]; then
	  echo "make layout-png: PYTHON_EXE, the Python with the klayout module, is not set" >&2
	  exit 1
	fi
	$(KLAYOUT_PYTHON) layout/plot_layout.py --gds $(LAYOUT_DIR)/ota_core.gds --out doc/ota_core_layout.png

test: build check layout signoff

clean:
	rm -rf build

# CROSSINGS
# Every bench at the crossings of the specification's ranges, outside CI.
# The figures are recorded in doc/design_notes.md.
crossings:
	mkdir -p $(LOG_DIR)
	status=0
	$(SIGNOFF) sim sweeps/crossings.toml sine ac cmloop dmloop noise startup \
	  --corner ss_cold_high,ff_hot_low,ss_cold_fast_rc,ff_hot_slow_rc,sf_cold,fs_hot,sf_hot,fs_cold,tt_cold,ff_cold --samples 0 2>&1 | tee $(LOG_DIR)/crossings.log || status=$$?
	$(SIGNOFF) sim signoff/schematic.toml margins noise_groups \
	  --corner ss_cold_high,ff_hot_low,ss_cold_fast_rc,ff_hot_slow_rc,sf_cold,fs_hot,sf_hot,fs_cold,tt_cold,ff_cold 2>&1 | tee -a $(LOG_DIR)/crossings.log || status=$$?
	exit $$status

# DATASHEET
# Outside CI: the curves and the figures table from the runs left in build/signoff.
# The table is written even when a plot misses its input. figures.py rewrites the
# block between the figures markers in README.md and doc/datasheet.md, and fails
# when either has no markers.
datasheet:
	@status=0
	$(PYTHON) doc/plots.py --run build/signoff/integrator --records doc/records --out doc || status=$$?
	$(PYTHON) doc/figures.py --run "$(DATASHEET_RUN)" \
	  --values "extracted core=build/signoff/integrator/spec" \
	  --values "schematic=build/signoff/schematic/spec" \
	  --values "drawn core=build/signoff/ota_core/spec" \
	  --model-rows model_thd,dynamic_range,model_noise \
	  --update README.md --update doc/datasheet.md --out doc/figures.md || status=$$?
	$(PYTHON) doc/figures.py --run "$(DATASHEET_RUN)" \
	  --values "extracted core=build/signoff/skews/spec" --out doc/figures_skews.md || status=$$?
	exit $$status

# MODEL RECORDS
# Outside CI: the model bench at tt, the transistor sine at four amplitudes,
# then THD against amplitude and frequency and the dynamic range against band
# from the model, into doc/records. A failed point is written as failed.
MODEL_RUN := build/signoff/integrator.sim.model/spec/model/tt
SINE_SWEEP := build/signoff/integrator.sim.sine/spec/sine

model-sweeps: layout
	@status=0
	$(SIGNOFF) sim $(CONFIG) model --corner tt || status=$$?
	$(SIGNOFF) sim $(CONFIG) sine --corner tt --samples 0 --at vpp=0.4,0.7,1.0,1.3 || status=$$?
	$(PYTHON) model/sweeps.py --model-run $(MODEL_RUN) --sine-runs $(SINE_SWEEP) --out doc/records || status=$$?
	exit $$status

# MC SWEEP
# Outside CI: the common-mode loop of the extracted core with Mc's width
# scaled by MC_SCALES, at the corners and skews of sweeps/mc_width.toml, and
# Rc and stage 2's gm from the margins bench on the schematic. The netlist and
# the decks that carry the scale are written into build/sweeps.
MC_SCALES ?= 1,1.5,2,3,4
MC_DIR := build/sweeps

mc-sweep: layout
	@mkdir -p $(MC_DIR) $(LOG_DIR)
	status=0
	$(SIGNOFF) extract signoff/ota_core.toml ota_core
	sed -E '/ (xcmfb_cc vmc cmg|cmg vmc xcmfb_cc) cmg /s/ w=([0-9.]+) / w={\1*mc_scale} /' \
	  build/extracted/ota_core.spice > $(MC_DIR)/ota_core_mc.spice
	if ! grep -q 'mc_scale' $(MC_DIR)/ota_core_mc.spice; then
	  echo "make mc-sweep: Mc was not found in the extracted core" >&2
	  exit 1
	fi
	for bench in cmloop margins; do
	  sed '1a .param mc_scale_used={mc_scale}' benches/$$bench.sp > $(MC_DIR)/$${bench}_mc.sp
	done
	$(SIGNOFF) sim sweeps/mc_width.toml cmloop --at mc_scale=$(MC_SCALES) 2>&1 | tee $(LOG_DIR)/mc-sweep.log || status=$$?
	$(SIGNOFF) sim sweeps/mc_width.toml margins --schematic --at mc_scale=1 --out build/signoff/mc_width.margins 2>&1 | tee -a $(LOG_DIR)/mc-sweep.log || status=$$?
	exit $$status
