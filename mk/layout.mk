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

core-extract: core-layout
	signoff extract $(CORE_CFG)

core-signoff: core-layout
	signoff run $(CORE_CFG)

# picture for doc/layout.rst
core-png: core-layout
	$(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/jab_core.gds doc/jab_core_layout.png 900
