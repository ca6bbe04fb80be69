# Sequencer synthesis and benches

# keep the including Makefile's default goal
LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

LOGIC_OUT := build/logic
LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_NETLISTS := $(LOGIC_OUT)/se_sequencer.v $(LOGIC_OUT)/se_sequencer.spice

.PHONY: logic logic-check logic-gates-check

logic: $(LOGIC_NETLISTS)

# Yosys scripts cannot read environment variables, so the kit's cell folder
# is linked into build/ and the script names it there.
$(LOGIC_OUT)/stdcell: FORCE_LOGIC_KIT
	@test -d "$(LOGIC_KIT)" || { echo "no sg13g2_stdcell folder under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 1; }
	@mkdir -p $(LOGIC_OUT)
	@ln -sfn "$(LOGIC_KIT)" $@

$(LOGIC_OUT)/sg13g2_stubs.v: synth/kit_stubs.py | $(LOGIC_OUT)/stdcell
	python3 synth/kit_stubs.py $(LOGIC_OUT)/stdcell/spice/sg13g2_stdcell.spice \
	  $(LOGIC_OUT)/stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

$(LOGIC_NETLISTS) &: rtl/se_sequencer.sv synth/se_sequencer.ys $(LOGIC_OUT)/sg13g2_stubs.v | $(LOGIC_OUT)/stdcell
	TMPDIR=/tmp yosys -q -l $(LOGIC_OUT)/synth.log synth/se_sequencer.ys

logic-check:
	bash benches/logic/run.sh

logic-gates-check: logic
	bash benches/logic/run.sh gates

.PHONY: FORCE_LOGIC_KIT
FORCE_LOGIC_KIT:

.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
