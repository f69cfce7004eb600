PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))
PRIMITIVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/prim_*.sch))
CELLS := tsens_calcell_a tsens_calcell_b tsens_opamp tsens_buffer tsens_refdriver tsens_trimref \
	tsens_bias
LAYOUTS := $(patsubst %,build/gds/%.gds,$(PRIMITIVES) $(CELLS))
JAVRIN := $(wildcard javrin/*.py javrin/*/*.py)
# layouts that hold guard rings, each checked by javrin.ringcheck for the rings it must hold
RING_CELLS := prim_nfet_ptap_ring prim_pfet_nwell_ring $(CELLS)
RING_COUNTS := prim_nfet_ptap_ring:1 prim_pfet_nwell_ring:1 tsens_calcell_a:2 tsens_calcell_b:2 \
	tsens_opamp:2 tsens_buffer:2 tsens_refdriver:3 tsens_trimref:5 tsens_bias:2
# layouts that hold res_xhigh_po, each checked by javrin.reslength against its netlist
RES_CELLS := prim_res_xhigh_po_min prim_res_xhigh_po_chain prim_res_array tsens_opamp tsens_buffer \
	tsens_refdriver tsens_trimref tsens_bias

.PHONY: all venv netlists update-netlists gds ringcheck reslength signoff test pytest clean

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

build/gds/prim_%.gds: netlists/prim_%.spice $(JAVRIN) $(VENV)/.done
	$(PYTHON) -m javrin.primitives build/gds prim_$*

build/gds/tsens_%.gds: netlists/tsens_%.spice $(JAVRIN) $(VENV)/.done
	$(PYTHON) -m javrin.cells.build build/gds tsens_$*

ringcheck: $(patsubst %,build/gds/%.gds,$(RING_CELLS))
	@status=0; for entry in $(foreach cell,$(RING_CELLS),$(cell):$(patsubst $(cell):%,%,$(filter $(cell):%,$(RING_COUNTS)))); do \
	    cell=$${entry%%:*}; echo "$$cell"; \
	    $(PYTHON) -m javrin.ringcheck --rings "$${entry#*:}" build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

reslength: $(patsubst %,build/gds/%.gds,$(RES_CELLS))
	@status=0; for cell in $(RES_CELLS); do \
	    echo "$$cell"; $(PYTHON) -m javrin.reslength build/gds/$$cell.gds netlists/$$cell.spice $$cell || status=1; \
	done; exit $$status

signoff: netlists gds
	signoff run signoff/primitives.toml
	signoff run signoff/tsens.toml

pytest: venv
	$(PYTHON) -m pytest -q

test: venv
	PYTHON=$(PYTHON) bash tests/stages.sh

clean:
	rm -rf build spec
