# Wakerail library build

CELLS := zpg_inv_1 zpg_tap_1 zpg_fill_1 zpg_hdr_4 zpg_ftr_4 zpg_dff_d0q0_1 zpg_buf_1 zpg_buf_4 zpg_bufao_1 zpg_bufao_4 zpg_conb_1 zpg_nand2_1 zpg_nor2_1
# Kit counterparts that reports/kit_comparison.md and its tests simulate
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__buf_1 \
  sky130_fd_sc_hd__buf_4 sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_4 \
  sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
PYTHON ?= python3
BUILD := build
SHELL := bash
export PYTHONPATH := $(CURDIR)

CORNERS := tt ss
JOBS ?= $(shell nproc)

BLOCK ?= ci

.PHONY: all netlists layout lef extract char lib built dff buffer cell block block-report signoff test unit clean

# Refresh the committed views from their sources, then build the default block
all: netlists lef lib block

netlists:
	$(PYTHON) cells/switch_schematics.py
	$(PYTHON) cells/zpg_dff_d0q0_1/schematic.py
	bash cells/export_netlists.sh

layout:
	$(PYTHON) -m layout.build $(CELLS)
	$(PYTHON) -m layout.site $(BUILD)/lef/zpg12_site.lef

lef: layout
	cp $(BUILD)/lef/*.lef lef/

# Characterise on the netlists that signoff extracts from the layouts
extract: layout
	signoff extract signoff/zpg.toml $(CELLS) $(KIT_CELLS)

char: extract
	$(PYTHON) -m char.characterise --cells $(CELLS) --corners $(CORNERS) --build $(BUILD) --jobs $(JOBS)

lib: char
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m char.verilog --cells $(CELLS) --lib lib/zpg12_tt.lib --out cells

# Rebuild every view into build/ alone, for signoff to compare with the committed ones
built: layout char
	$(PYTHON) cells/switch_schematics.py $(BUILD)/schematics
	$(PYTHON) cells/zpg_dff_d0q0_1/schematic.py $(BUILD)/schematics
	bash cells/export_netlists.sh $(BUILD)/netlists
	$(PYTHON) -m char.verilog --cells $(CELLS) --lib $(BUILD)/lib/zpg12_tt.lib --out $(BUILD)/verilog

# Remake the flip-flop's views alone, for the retention fault's build
dff:
	$(PYTHON) cells/zpg_dff_d0q0_1/schematic.py
	bash cells/export_netlists.sh
	$(PYTHON) -m layout.build zpg_dff_d0q0_1

# Remake zpg_buf_1's views alone, for the buffer fault's build
buffer:
	bash cells/export_netlists.sh cells zpg_buf_1
	$(PYTHON) -m layout.build zpg_buf_1

# Draw one cell and judge it alone, with the tap that its DRC places beside it
cell:
	@case " $(CELLS) " in *" $(CELL) "*) ;; \
	  *) echo "make cell: unknown cell '$(CELL)'; use make cell CELL=NAME with NAME one of: $(CELLS)"; exit 2;; \
	esac
	bash cells/export_netlists.sh $(BUILD)/netlists $(sort $(CELL) zpg_tap_1)
	$(PYTHON) -m layout.build $(sort $(CELL) zpg_tap_1)
	$(PYTHON) -m layout.site $(BUILD)/lef/zpg12_site.lef
	$(PYTHON) signoff/cell_config.py $(CELL) $(BUILD)/cell/$(CELL).toml
	signoff run $(BUILD)/cell/$(CELL).toml --only drc,abutment,lvs,pex,lef,original,rebuilt -v

# Place and route a block of flow/blocks/ on the cells drawn into build/
block:
	test -f $(BUILD)/gds/zpg_inv_1.gds || $(MAKE) --no-print-directory layout
	$(PYTHON) -m flow.block flow/blocks/$(BLOCK).toml --out $(BUILD)/block/$(BLOCK)

# Write reports/block.md from the last block run
block-report:
	$(PYTHON) -m flow.report $(BUILD)/block/$(BLOCK) --config flow/blocks/$(BLOCK).toml --out reports/block.md

signoff:
	set -o pipefail; signoff run signoff/zpg.toml | tee $(BUILD)/signoff.txt

unit:
	$(PYTHON) -m pytest -v tests

# Build first, because the reference tests simulate the extracted netlists and
# the flow's tests read the CI block
test:
	@for step in built block unit signoff; do \
	  begin=$$SECONDS; \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "--- make $$step: $$((SECONDS - begin)) s"; \
	done

clean:
	rm -rf $(BUILD)
