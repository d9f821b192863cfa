# drawn reference block: GDS from the KLayout script, and its picture

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

layout: build/gds/reference.gds

build/gds/reference.gds: layout/reference.py ip/reference.spice
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/reference.py

layout-png: doc/reference_layout.png

doc/reference_layout.png: build/gds/reference.gds layout/snapshot.py
	$(KLAYOUT_ENV) GDS=$< PNG=$@ SIZE=800 $(KLAYOUT) -zz -r layout/snapshot.py
