PYTHON ?= python3.11
VENV := .venv
LONGEM := $(VENV)/bin/longem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := cmbias

.PHONY: all env views layout signoff test clean

all: signoff

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

views: env
	$(foreach cell,$(CELLS),$(LONGEM) views $(cell) &&) true

layout: views
	mkdir -p build/gds
	$(foreach cell,$(CELLS),magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(cell).tcl < /dev/null &&) true
	$(foreach cell,$(CELLS),test -s build/gds/$(cell).gds &&) true

signoff: layout
	$(foreach cell,$(CELLS),signoff run signoff/$(cell).toml &&) true

test: env
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
