# ------------------------------------------------------------------------------
# layout.mk  drawn rectifier core in Magic
# ------------------------------------------------------------------------------
MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR  := build/layout
CORE_CFG    := signoff/jab_core.toml

.PHONY: core-layout core-extract core-signoff core-png

core-layout: $(LAYOUT_DIR)/jab_core.mag

# The generated device cells land beside jab_core.mag, so the folder starts empty.
$(LAYOUT_DIR)/jab_core.mag: layout/jab_core.tcl
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/jab_core.tcl \
	    > magic.log 2>&1 < /dev/null
	grep -q '^jab_core: ' $(LAYOUT_DIR)/magic.log || { tail -n 20 $(LAYOUT_DIR)/magic.log; exit 1; }

# Magic's extraction has one device a finger. The merged copy has the
# schematic's device count and every parasitic cap, and simulates about as fast.
CORE_MERGED := build/extracted/jab_core_merged.spice

core-extract: $(CORE_MERGED)

$(CORE_MERGED): $(LAYOUT_DIR)/jab_core.mag tools/merge_fingers.py
	signoff extract $(CORE_CFG) jab_core
	python3 tools/merge_fingers.py build/extracted/jab_core.spice --out $@

core-signoff: core-layout
	signoff run $(CORE_CFG)

# picture for doc/layout.rst
core-png: core-layout
	$(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/jab_core.gds doc/jab_core_layout.png 900
