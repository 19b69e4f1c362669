# ======================================================================
# side_by_side.mk    small cells placed side by side under make -j
# ======================================================================

# EMITCELLS names the binary and CASES the folder of these netlists.
CELLS ?= nand2 inverter_chain two_switches

all: $(CELLS:%=plan/%.toml)

build/rules.toml:
	$(EMITCELLS) rules --out $@

build/template.toml:
	$(EMITCELLS) template --out $@

plan/%.toml: $(CASES)/%.cdl build/rules.toml build/template.toml
	+$(EMITCELLS) place $< --out plan
