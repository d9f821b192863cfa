# drawn reference block: GDS from the KLayout script, its simulated netlist and its picture

KLAYOUT     ?= klayout
SIGNOFF     ?= signoff
PYTHON      ?= python3
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout: build/gds/reference.gds build/pex/reference.spice

build/gds/reference.gds: layout/reference.py ip/reference.spice
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/reference.py

# Magic's netlist loses the HBTs' selft=0, so the simulated one gets it back from the schematic.
# The empty netlist makes signoff extract with Magic instead of reading the file made here.
build/pex/reference.spice: build/gds/reference.gds ip/reference.spice layout/hbt_parameters.py
	$(SIGNOFF) extract signoff/reference.toml reference -D netlist= -j 1
	mkdir -p build/pex
	$(PYTHON) layout/hbt_parameters.py ip/reference.spice build/extracted/reference.spice $@

layout-png: doc/reference_layout.png

doc/reference_layout.png: build/gds/reference.gds layout/snapshot.py
	$(KLAYOUT_ENV) GDS=$< PNG=$@ SIZE=800 $(KLAYOUT) -zz -r layout/snapshot.py
