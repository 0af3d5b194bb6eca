# DATASHEETS
# Written from signoff's last run of signoff/purlin.toml, make leakage-hot
# (the hot corner and the kit cell from its SPICE netlist), the committed
# Liberty, the kit's Liberty and the layouts, so those come first; a missing
# input stops the target with its name.
DATASHEET_CELLS := dice_lat_1

.PHONY: datasheets
datasheets:
	for cell in $(DATASHEET_CELLS); do tclsh doc/datasheet.tcl $$cell || exit 1; done

# The committed datasheets against the last runs, for make test.
.PHONY: datasheets-check
datasheets-check:
	for cell in $(DATASHEET_CELLS); do tclsh doc/datasheet.tcl -check $$cell || exit 1; done

# Each committed datasheet, rendered with doc/datasheets/style.yaml, must fit
# one page, for make test.
.PHONY: datasheets-pages
datasheets-pages:
	tclsh tools/datasheet_pages.tcl $(DATASHEET_CELLS)
