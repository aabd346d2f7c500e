# Macro model and its Icarus benches

# Included by the top Makefile, run from the project root. Each bench is
# compiled with the kit's cell Verilog as mk/ctrl.mk does, into build/model,
# and prints its figures as "name = number". A target fails when its bench
# does not compile, its run fails or its figure is missing; the figure's
# value is judged by signoff. The model takes every parameter as a plusarg:
# the logic bench from MODEL_PARAMETERS, the record from the parameter files
# that model bench runs wrote (MODEL_RUNS, their run folders).

PDK_ROOT ?= /opt/pdk
MODEL_IVERILOG ?= iverilog
MODEL_VVP ?= vvp
MODEL_PYTHON ?= python3
MODEL_BUILD := build/model
MODEL_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_CELL_VERILOG = $(MODEL_CELLS)/sg13g2_stdcell.v $(MODEL_CELLS)/sg13g2_udp.v
MODEL_SOURCES := model/gombit_model.sv rtl/gombit_ctrl.sv
MODEL_RECORD_STEPS ?= 8192
MODEL_PARAMETERS ?= model/typical.params
MODEL_RUNS ?=
MODEL_RECORD_ORIGIN ?=

.PHONY: model logic reset model-record

model: $(MODEL_BUILD)/gombit_read_tb.vvp $(MODEL_BUILD)/gombit_logic_tb.vvp $(MODEL_BUILD)/gombit_reset_tb.vvp

# Compile one bench with the sequencer and the kit's cell models
$(MODEL_BUILD)/%.vvp: model/%.sv $(MODEL_SOURCES) mk/model.mk
	@test -n "$(PDK_ROOT)" || { echo "model: PDK_ROOT is not set" >&2; exit 1; }
	@for file in $(MODEL_CELL_VERILOG); do test -f $$file || { echo "model: no $$file" >&2; exit 1; }; done
	@mkdir -p $(MODEL_BUILD)
	@rm -f $@
	@$(MODEL_IVERILOG) -g2012 -s $* -o $@ $< $(MODEL_SOURCES) $(MODEL_CELL_VERILOG) \
	  2> $(MODEL_BUILD)/$*.iverilog.log \
	  || { cat $(MODEL_BUILD)/$*.iverilog.log >&2; echo "model: iverilog failed on $<" >&2; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' $(MODEL_BUILD)/$*.iverilog.log >&2 || true

# Run a bench image and require its figure line
# $(1): image, $(2): log, $(3): figure name
define model_run
	@test -f $(MODEL_PARAMETERS) || { echo "model: no $(MODEL_PARAMETERS)" >&2; exit 1; }
	@$(MODEL_VVP) -n $(1) $$(grep -v '^#' $(MODEL_PARAMETERS)) > $(2); status=$$?; cat $(2); \
	  test $$status -eq 0 || { echo "model: $(1) exited with $$status" >&2; exit 1; }; \
	  grep -q '^$(3) = [0-9][0-9]*$$' $(2) || { echo "model: no $(3) figure in $(2)" >&2; exit 1; }
endef

# Sequencer bench around the model: prints failures
logic: $(MODEL_BUILD)/gombit_logic_tb.vvp
	$(call model_run,$<,$(MODEL_BUILD)/logic.log,failures)

# Reset test of the sequencer from an unknown start: prints unknown_outputs
reset: $(MODEL_BUILD)/gombit_reset_tb.vvp
	$(call model_run,$<,$(MODEL_BUILD)/reset.log,unknown_outputs)

# Long record at the parameters of model bench runs, outside CI
model-record: $(MODEL_BUILD)/gombit_record_tb.vvp model/record.py
	@test -n "$(MODEL_RUNS)" || { echo "model-record: name the model bench's run folders in MODEL_RUNS" >&2; exit 1; }
	$(MODEL_PYTHON) model/record.py --image $< --steps $(MODEL_RECORD_STEPS) --jobs 2 \
	  --runs $(MODEL_RUNS) --out doc/model_record.md --origin "$(MODEL_RECORD_ORIGIN)"
