# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of vouko
# ------------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
VOUKO   := $(VENV)/bin/vouko
PRIMS   := build/prims
LNA     := build/lna

SHELL   := /bin/bash

export PATH := $(abspath $(VENV))/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all setup prims lna probe gmid opt opt-seeding opt-report test pytest signoff check-layout mc-full clean

all: setup prims lna

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Primitive example cells
# ------------------------------------------------------------------------------

prims: setup
	$(VOUKO) prim mirror --ratio 1:2:2:4 --unit W=2u,L=1u --pattern centroid --dummies 1 --ring \
	    -o $(PRIMS)/bias_mirror.gds
	$(VOUKO) prim mirror --type pmos --ratio 2:4:4:8 --unit W=2u,L=2u --rows 2 --ring \
	    -o $(PRIMS)/mirror_pmos_rows.gds
	$(VOUKO) prim mirror --ratio 1:3 --unit W=0.5u,L=0.13u --pattern interdigitated --dummies 2 --ring \
	    -o $(PRIMS)/mirror_short.gds
	$(VOUKO) prim mirror --ratio 1:2:2 --unit W=4u,L=2u,NG=2 --pattern centroid --dummies 1 --ring \
	    -o $(PRIMS)/mirror_fingers.gds
	$(VOUKO) prim pair --w 8u --l 0.13u --nf 8 --pattern ABBA --neut cmim:40f \
	    -o $(PRIMS)/rf_pair.gds
	$(VOUKO) prim pair --w 4u --l 0.26u --nf 4 --pattern interdigitated --neut none --ring \
	    -o $(PRIMS)/interdigitated_pair.gds

# ------------------------------------------------------------------------------
# Blocks of the front end
# ------------------------------------------------------------------------------

lna: setup
	$(VOUKO) block lna_bias -o $(LNA)/lna_bias.gds
	$(VOUKO) schematic lna_core -o $(LNA)/lna_core.spice
	$(VOUKO) schematic lna -o $(LNA)/lna.spice

# lna_core with every finger a device of its own, and lna around it
probe: lna
	$(VPY) -m vouko.probe $(LNA)/lna_core.spice -o $(LNA)/lna_core_fingers.spice \
	    --bias $(LNA)/lna_bias.spice --top $(LNA)/lna.spice --hierarchy $(LNA)/lna_fingers.spice

# ------------------------------------------------------------------------------
# gm/ID tables of the lv MOS devices
# ------------------------------------------------------------------------------

gmid: setup
	$(VPY) -m vouko.model.gmid_sweep

# ------------------------------------------------------------------------------
# Sizing study of the LNA, outside CI
# ------------------------------------------------------------------------------

# The seeding studies run before --apply, because the bounds of a study
# follow the design file and a changed file cannot resume it.
opt: setup
	time $(VOUKO) opt lna --trials 150 --seed 11

opt-seeding: setup
	for seed in 23 37; do $(VOUKO) opt lna --trials 1 --seed $$seed --jobs 1; done
	for seed in 11 23 37; do $(VOUKO) opt lna --trials 10 --seed $$seed --no-hand; done

opt-report: setup
	$(VOUKO) opt lna --trials 150 --seed 11 --report doc/lna_sizing.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest check-layout signoff

pytest: setup
	bash .ci/timed pytest $(VPY) -m pytest -q

signoff: prims lna
	status=0; \
	bash .ci/timed "signoff prims" signoff run signoff/prims.toml || status=1; \
	bash .ci/timed "signoff lna" signoff run signoff/lna.toml || status=1; \
	exit $$status

check-layout: prims lna
	$(VOUKO) check layout $(PRIMS)/bias_mirror.gds $(PRIMS)/rf_pair.gds $(LNA)/lna_bias.gds

mc-full: lna
	signoff extract signoff/lna.toml lna_bias
	time $(VOUKO) sim bias --mc 500 --seed 1 --report doc/bias_mc.rst

clean:
	rm -rf build
