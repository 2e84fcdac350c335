# ----------------------------------------------------------------------------
# logic.mk: lint, synthesis, reset test and bench of the training logic
# ----------------------------------------------------------------------------

LOGIC_RTL    := $(wildcard rtl/dq_*.sv)
LOGIC_BUILD  := build/logic
ASAP7_NLDM   ?= /opt/orfs/flow/platforms/asap7/lib/NLDM
ASAP7_LIBS   := $(ASAP7_NLDM)/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib \
                $(ASAP7_NLDM)/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz \
                $(ASAP7_NLDM)/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz \
                $(ASAP7_NLDM)/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz \
                $(ASAP7_NLDM)/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz

.PHONY: logic-lint logic-synth logic-cells logic-reset logic-cases logic-bench

logic-lint:
	verilator --lint-only -Wall --top-module dq_byte_ctrl $(LOGIC_RTL)

# fails on any latch: the assert in the script, and proc_dlatch's message
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p 'read_slang $(LOGIC_RTL) --top dq_byte_ctrl; synth -top dq_byte_ctrl -flatten; select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_*; stat'
	@! grep -q 'Latch inferred' $(LOGIC_BUILD)/synth.log
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log | tail -1

# cell count mapped to the kit's typical libraries, for the flow's budget
logic-cells:
	@mkdir -p $(LOGIC_BUILD)/lib
	@for lib in $(ASAP7_LIBS); do \
	  case $$lib in *.gz) zcat $$lib > $(LOGIC_BUILD)/lib/$$(basename $$lib .gz) ;; \
	                *) cp $$lib $(LOGIC_BUILD)/lib/ ;; esac; done
	yosys -q -l $(LOGIC_BUILD)/cells.log -p 'read_slang $(LOGIC_RTL) --top dq_byte_ctrl; synth -top dq_byte_ctrl -flatten; dfflibmap -liberty $(LOGIC_BUILD)/lib/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib; abc $(foreach lib,$(notdir $(ASAP7_LIBS:.gz=)),-liberty $(LOGIC_BUILD)/lib/$(lib)) -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*; opt_clean; stat'
	@grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/cells.log | tail -1

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/reset.vvp tests/logic/reset_tb.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_BUILD)/reset.vvp

logic-cases:
	$(PYTHON) tests/cases/make_cases.py

logic-bench:
	$(PYTHON) benches/logic.py
