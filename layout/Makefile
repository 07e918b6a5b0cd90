# fgcomp layout, run from the project root (make layout)

BUILD := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= python3

.PHONY: layout layout-gds layout-drc layout-lvs layout-extract layout-picture

layout: layout-drc layout-lvs layout-extract

layout-gds: $(BUILD)/fgcomp.gds

$(BUILD)/fgcomp.gds: layout/fgcomp.tcl cells/fgcomp.spice
	@mkdir -p $(BUILD)
	$(MAGIC) layout/fgcomp.tcl > $(BUILD)/draw.log 2>&1 || { tail -20 $(BUILD)/draw.log; exit 1; }
	@grep "^fgcomp:" $(BUILD)/draw.log

# Magic full rules on a flat copy, the kit's KLayout deck on one thread, then LU.b and wide-metal spacing
layout-drc: $(BUILD)/fgcomp.gds
	$(MAGIC) layout/drc.tcl > $(BUILD)/magic_drc.log 2>&1 || { grep "^magic drc:" $(BUILD)/magic_drc.log || tail -5 $(BUILD)/magic_drc.log; exit 1; }
	@grep "^magic drc:" $(BUILD)/magic_drc.log
	rm -rf $(BUILD)/klayout_drc
	$(PYTHON_EXE) $(KLAYOUT_DRC) --path=$(BUILD)/fgcomp.gds --topcell=fgcomp --run_dir=$(BUILD)/klayout_drc \
	    --mp=1 --no_density > $(BUILD)/klayout_drc.log 2>&1
	@reports=$$(ls $(BUILD)/klayout_drc/*.lyrdb 2>/dev/null | wc -l); \
	    test $$reports -ge 1 || { echo "klayout drc: no report written"; exit 1; }; \
	    count=$$(cat $(BUILD)/klayout_drc/*.lyrdb | grep -c "<item>"); \
	    echo "klayout drc: $$count violations"; test $$count -eq 0
	PYTHON_EXE=$(PYTHON_EXE) tclsh layout/rules.tcl $(BUILD)/fgcomp.gds > $(BUILD)/rules.txt || { cat $(BUILD)/rules.txt; exit 1; }
	@tail -1 $(BUILD)/rules.txt

# Netlists from Magic: flat for LVS, and with capacitance for simulation
layout-extract: $(BUILD)/fgcomp_pex.spice

$(BUILD)/fgcomp_pex.spice: $(BUILD)/fgcomp.gds layout/extract.tcl
	$(MAGIC) layout/extract.tcl > $(BUILD)/extract.log 2>&1 || { tail -5 $(BUILD)/extract.log; exit 1; }
	@! grep -i -E "failure|couldn't be read" $(BUILD)/extract.log
	@grep "^extract:" $(BUILD)/extract.log
	$(PYTHON_EXE) layout/fg_caps.py $@ $(BUILD)/fg_caps.txt
	$(PYTHON_EXE) layout/wire_caps.py $@ RAMP $(BUILD)/ramp_caps.txt

layout-lvs: $(BUILD)/fgcomp_pex.spice
	netgen -batch source layout/lvs.tcl > $(BUILD)/lvs.log 2>&1
	@grep -q "Final result: Circuits match uniquely" $(BUILD)/lvs.txt || { echo "lvs: no match, see $(BUILD)/lvs.txt"; exit 1; }
	@! grep -q "Property errors were found" $(BUILD)/lvs.txt || { echo "lvs: property errors, see $(BUILD)/lvs.txt"; exit 1; }
	@echo "lvs: circuits match uniquely"

# The committed picture
layout-picture: $(BUILD)/fgcomp.gds
	$(PYTHON_EXE) layout/render.py $(BUILD)/fgcomp.gds layout/fgcomp.png
