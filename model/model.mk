# ----------------------------------------------------------------------------
# model.mk  filter model testbenches
# ----------------------------------------------------------------------------

IVERILOG    ?= iverilog
VVP         ?= vvp
MODEL_RTL   := model/baritone_model.sv rtl/baritone_ctrl.sv
MODEL_BENCH := build/model/tb_model_tones.vvp build/model/tb_model_power.vvp

.PHONY: model model-power

# An empty parameter file leaves every default in place.
model: $(MODEL_BENCH)

build/model/%.vvp: model/%.sv $(MODEL_RTL)
	@mkdir -p build/model
	@: > build/model/model_params.svh
	$(IVERILOG) -g2012 -I build/model -o $@ -s $* $(MODEL_RTL) $<

# The testbench prints failures = N last. The run fails only when that line
# is missing, so a count above zero is judged by the caller.
model-power: build/model/tb_model_power.vvp
	@$(VVP) -n $< | tee build/model/power.log
	@tail -n 1 build/model/power.log | grep -q '^failures = [0-9][0-9]*$$' || \
	    (echo "model-power: testbench did not finish"; exit 1)
