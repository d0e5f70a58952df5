# laith-optrx build

NETLIST_DIR ?= build/xschem
XSCHEM_HOME := build/xschem_home
LEAF_CELLS := bias ccii rcomp refbuf tia sf

.PHONY: netlist
netlist: $(LEAF_CELLS:%=$(NETLIST_DIR)/%.spice)

# Netlist one leaf schematic
# xschem needs a writable HOME with a .xschem folder, and CI starts with an empty HOME.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(NETLIST_DIR) xschem/$*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist: $@ has no **.subckt line for $*"; rm -f $@; exit 1; }
