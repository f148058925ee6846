BLOCKS := ring_vco vco_vi rl_pulsegen ref_buf ring_buf presc45 swallow_cnt cml_dff \
          cml2cmos cmos2cml level_up pfd cp lpf vctrl_mon bias out_buf
SCHEMATICS := $(wildcard $(BLOCKS:%=design/%.sch))
NETLISTS := $(SCHEMATICS:design/%.sch=build/%.spice)
PYTHON ?= python3

# xschem keeps its user folder under HOME, so a run without one gets a folder of its own
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

.PHONY: all setup netlists loop crossings flow fits trim jitter-sweep skew-sweep detector-paths test check signoff clean

all: netlists

# PYTHON PACKAGES AND XSCHEM'S USER FOLDER
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p "$$HOME/.xschem"

netlists: $(NETLISTS)

build/%.spice: design/%.sch tools/netlist.sh
	tools/netlist.sh $< build

# LOCKED LOOP, TYPICAL CORNER
loop: setup netlists
	$(PYTHON) -m bench.loop --corner tt --dir runs/loop/tt --plot runs/loop/tt/lock_transient.png

# BLOCK TESTBENCHES AT THE CROSSING CORNERS, OUTSIDE CI
crossings: setup netlists
	$(PYTHON) -m bench.crossings --dir runs/crossings --jobs 2 --out runs/crossings/results.md

# MODEL FITS AT EVERY CORNER AND THE TRIM'S RESET VALUES, OUTSIDE CI
fits: setup netlists
	for corner in tt slow fast; do \
	  $(PYTHON) -m model jtf --full --corner $$corner --dir runs/model/full_$$corner --fitted model/fitted/$$corner.json || exit 1; \
	done

trim: setup netlists
	$(PYTHON) -m model.trim

# JITTER AT N = 24, 28 AND 32, EVERY CORNER, OUTSIDE CI
jitter-sweep: setup netlists
	for corner in tt slow fast; do \
	  $(PYTHON) -m model jitter --corner $$corner --n 24 28 32 --dir runs/jitter-sweep/$$corner || exit 1; \
	done

# SKEW AT EVERY N AND TRIMMED CODE, AND THE DETECTOR PATHS UNDER MISMATCH, OUTSIDE CI
# Results are recorded in doc/skew_sweep.md and doc/detector_paths_mc.md.
skew-sweep: setup netlists
	$(PYTHON) -m bench.skew --corner tt --ratios 24,25,26,27,28,29,30,31,32 --codes trim-all --dir runs/skew_sweep/tt

detector-paths: setup netlists
	$(PYTHON) -m bench.detector_paths --corner tt --seeds 200 --jobs 2 --dir runs/detector_paths/tt

# CONTROL LOGIC THROUGH THE STOCK FLOW, WITH ITS LAYOUT PICTURE
flow:
	$(PYTHON) -m bench.flow --dir build/flow --picture doc/logic_layout.png

test: setup
	$(PYTHON) -m pytest -q tests

# EVERY TEST AND THE WHOLE SIGN-OFF RUN
check: setup netlists test signoff

signoff: netlists
	signoff run signoff/apprel.toml

clean:
	rm -rf build runs
