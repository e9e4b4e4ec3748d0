PYTHON ?= python3
DESIGN ?= designs/sky130.yaml
SG13G2_DESIGN := designs/sg13g2.yaml
BUILD := build
CONFIGS := signoff/folding_sky130.toml signoff/folding_sg13g2.toml

TABLES := $(BUILD)/tables/.built

.PHONY: all setup netlist netlist-sg13g2 layout tables test clean

all: setup netlist layout tables

# Installs the package and its Python dependencies, once per checkout.
setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p $(BUILD) && touch $@

# SKY130 into build/, SG13G2 into build/sg13g2/
netlist: netlist-sg13g2
	$(PYTHON) -m ellfoldsize netlist --design $(DESIGN) --out $(BUILD)

# the SG13G2 block alone, which its faults rebuild
netlist-sg13g2:
	$(PYTHON) -m ellfoldsize netlist --design $(SG13G2_DESIGN) --out $(BUILD)/sg13g2

layout: netlist
	@start=$$(date +%s); $(PYTHON) -m ellfoldsize layout --design $(DESIGN) --out $(BUILD) || exit 1; \
	echo "time: layout $$(( $$(date +%s) - start )) s"

# gm/ID and well tables of both kits at their locked corners, rebuilt when the sweeps or the corners change
tables: $(TABLES)

$(TABLES): ellfoldsize/gmid.py ellfoldsize/wells.py ellfoldsize/kits.py ellfoldsize/junctions.py \
		ellfoldsize/templates/gmid_sweep.sp.j2 ellfoldsize/templates/wells_sweep.sp.j2 \
		signoff/folding_sky130.limits.toml signoff/folding_sg13g2.limits.toml | setup
	@start=$$(date +%s); $(PYTHON) -m ellfoldsize tables --out $(BUILD)/tables || exit 1; \
	echo "time: tables $$(( $$(date +%s) - start )) s"
	touch $@

# pytest, then every sign-off run, then what stays open. Each step prints its wall time.
test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q || exit 1; echo "time: pytest $$(( $$(date +%s) - start )) s"
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run $$config || status=1; \
	  echo "time: signoff run $$config $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
