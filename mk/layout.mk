# Drawn core

LAYOUT_BUILD := build/layout
LAYOUT_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/ustov_core.tcl blocks/ustov_core.spice blocks/ustov_vco.spice blocks/ustov_dac.spice

.PHONY: layout layout-picture

layout: $(LAYOUT_BUILD)/ustov_core.mag

# Draw the core from the kit's device generators
# Magic reports many faults without failing, so its log is searched as well.
$(LAYOUT_BUILD)/ustov_core.mag: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT_BUILD)
	@echo "layout: drawing ustov_core, log in $(LAYOUT_BUILD)/ustov_core.log"
	@$(LAYOUT_MAGIC) layout/ustov_core.tcl < /dev/null > $(LAYOUT_BUILD)/ustov_core.log 2>&1 \
		|| { cat $(LAYOUT_BUILD)/ustov_core.log; rm -f $@; exit 1; }
	@grep "^layout:" $(LAYOUT_BUILD)/ustov_core.log
	@if grep -inE "error|can't|cannot|unknown|not found" $(LAYOUT_BUILD)/ustov_core.log; then \
		echo "layout: Magic reported the lines above"; rm -f $@; exit 1; fi
	@test -f $(LAYOUT_BUILD)/ustov_core.gds

# Render the picture of the layout for the documentation
layout-picture: layout
	sh layout/picture.sh $(LAYOUT_BUILD)/ustov_core.gds doc/layout.png
