# Wakerail library build

CELLS := zpg_inv_1 zpg_tap_1 zpg_fill_1
PYTHON ?= python3
BUILD := build
export PYTHONPATH := $(CURDIR)

.PHONY: all views netlists layout lef cell signoff test unit clean

all: views

views: netlists layout lef

netlists:
	bash cells/export_netlists.sh

layout:
	$(PYTHON) -m layout.build $(CELLS)
	$(PYTHON) -m layout.site $(BUILD)/lef/zpg12_site.lef

# Copy the LEF views that Magic wrote over the committed ones
lef: layout
	cp $(BUILD)/lef/*.lef lef/

cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME"; exit 2; }
	bash cells/export_netlists.sh
	$(PYTHON) -m layout.build $(CELL)
	$(PYTHON) -m layout.site $(BUILD)/lef/zpg12_site.lef
	signoff run signoff/zpg.toml --only drawn -v

signoff:
	signoff run signoff/zpg.toml

unit:
	$(PYTHON) -m pytest -q tests

test: unit layout
	bash tests/signoff_run.sh

clean:
	rm -rf $(BUILD)
