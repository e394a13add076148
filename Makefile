# ------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of trait-key
# ------------------------------------------------------------------------

PYTHON     ?= python3
CONFIG     := signoff/trait_key.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD      := build
COSIM_VVP  ?= $(BUILD)/cosim/tk_ctrl.vvp

.PHONY: all setup main test layout pytest signoff cosim crossings standin timestep timestep-trim trimcurve power-corners weights weight-trips settle tie cm held clean

all: test

# ========================================================================
# Set-up
# ========================================================================

setup:
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest

# ========================================================================
# Main job: the whole macro at typical, two mismatch seeds
# ========================================================================

main: setup layout
	scripts/main.sh

# ========================================================================
# Drawn comparator core
# ========================================================================

layout:
	$(or $(PYTHON_EXE),$(PYTHON)) layout/tk_comparator.py

# ========================================================================
# Tests: the CI job
# ========================================================================

test: setup layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ========================================================================
# Controller for co-simulation
# ========================================================================

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/tk_ctrl.sv benches/include/tk_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s tk_ctrl_cosim -o $@ benches/include/tk_ctrl_cosim.sv rtl/tk_ctrl.sv

# ========================================================================
# Records outside CI
# ========================================================================

crossings:
	scripts/crossings.sh

standin:
	scripts/standin.sh

timestep:
	signoff sim $(CONFIG) timestep --corner ff_hot,ss_cold -j 2 --out $(BUILD)/timestep

timestep-trim:
	$(PYTHON) benches/trim/timestep.py --corners ff_hot ss_cold --samples 2 -j 3 --out $(BUILD)/timestep-trim

trimcurve:
	signoff sim $(CONFIG) trimcurve --corner tt,ss_cold,ff_hot --samples 2 -j 3 --out $(BUILD)/trimcurve

power-corners:
	signoff sim $(CONFIG) power --corner tt,ss_cold,ff_hot --out $(BUILD)/power

weights:
	signoff sim $(CONFIG) weights --corner ss_cold,ff_hot --samples 2 -j 2 --out $(BUILD)/weights

weight-trips:
	signoff sim $(CONFIG) weighttrips --corner ss_cold,ff_hot --samples 2 -j 2 --out $(BUILD)/weight-trips

settle:
	signoff sim $(CONFIG) settle --corner ss_cold,ff_hot -j 2 --out $(BUILD)/settle

# The trimmed offset with the operating level raised by the largest
# clocked-level gap of the weights record at each corner
cm:
	TRIM_OP_SHIFT_MV=46 signoff sim $(CONFIG) trim --corner ff_hot --samples 20 -j 2 --out $(BUILD)/cm-ff_hot
	TRIM_OP_SHIFT_MV=14 signoff sim $(CONFIG) trim --corner ss_cold --samples 20 -j 2 --out $(BUILD)/cm-ss_cold

# The tie's share of a 3-sigma all-selected differential. The stand-ins
# have 30 kOhm a side against the arrays' 15 kOhm, so 36 mV on them
# drives the tie current of 18 mV (3 sigma) on the arrays.
tie:
	TRIM_TIE_DV_MV=36 signoff sim $(CONFIG) trim --corner ss_cold --samples 2 -j 2 --out $(BUILD)/tie-plus
	TRIM_TIE_DV_MV=-36 signoff sim $(CONFIG) trim --corner ss_cold --samples 2 -j 2 --out $(BUILD)/tie-minus

held:
	TRIM_HELD=1 signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --samples 20 -j 8 --out $(BUILD)/held-trim
	TRIM_HELD=1 signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 2 \
		--at vdd=1.62,1.98 --at temp=0,70 -j 8 --out $(BUILD)/held-model

clean:
	rm -rf $(BUILD)
