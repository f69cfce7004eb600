PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))
PRIMITIVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/prim_*.sch))
LAYOUTS := $(patsubst %,build/gds/%.gds,$(PRIMITIVES))
JAVRIN := $(wildcard javrin/*.py javrin/*/*.py)

.PHONY: all venv netlists update-netlists gds signoff test pytest clean

all: netlists gds signoff

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(VENV)/.done
	$(PYTHON) -m javrin.schematics build/netlists $<

# the committed netlists are what layout and signoff read; [[rebuilt]] holds them to xschem
update-netlists: $(NETLISTS)
	cp $(NETLISTS) netlists/

gds: $(LAYOUTS)

build/gds/%.gds: netlists/%.spice $(JAVRIN) $(VENV)/.done
	$(PYTHON) -m javrin.primitives build/gds $*

signoff: netlists gds
	signoff run signoff/primitives.toml
	signoff run signoff/tsens.toml

pytest: venv
	$(PYTHON) -m pytest -q

test: venv
	PYTHON=$(PYTHON) bash tests/stages.sh

clean:
	rm -rf build spec
