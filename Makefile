# ==============================================================================
# Makefile    builds pllgen and the PLL's views, and signs them off
# ==============================================================================

DESIGN  := designs/lo_pll.toml
PLLGEN  := target/debug/pllgen
SIGNOFF := signoff/lo_pll.toml

.PHONY: all pllgen views update-views test signoff check clean

all: views

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

pllgen:
	cargo build --locked

views: pllgen
	$(PLLGEN) netlist $(DESIGN)
	$(PLLGEN) layout $(DESIGN)

# Copies fresh views over the committed ones, for a commit after a design change
update-views: views
	cp build/netlist/*.spice netlist/
	cp build/lef/*.lef lef/

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

test:
	cargo test --locked

signoff: views
	signoff run $(SIGNOFF)

check: test signoff

clean:
	rm -rf build
