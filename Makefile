# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of vouko
# ------------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPY     := $(VENV)/bin/python
VOUKO   := $(VENV)/bin/vouko
PRIMS   := build/prims

SHELL   := /bin/bash

export PATH := $(abspath $(VENV))/bin:$(PATH)
export OMP_NUM_THREADS := 1

.PHONY: all setup prims test pytest signoff clean

all: setup prims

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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: setup
	time $(VPY) -m pytest -q

signoff: prims
	status=0; \
	time signoff run signoff/prims.toml || status=1; \
	time signoff run signoff/lna.toml || status=1; \
	exit $$status

clean:
	rm -rf build
