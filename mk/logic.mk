# =============================================================================
# mk/logic.mk
# Sequencer builds: d_cosim library, gates, Icarus benches
# =============================================================================

SEQ_RTL        := rtl/dowchop_seq.sv
SEQ_COSIM_RTL  := rtl/dowchop_seq_cosim.sv $(SEQ_RTL)
SEQ_LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

COSIM_DIR := $(BUILD)/cosim
SYNTH_DIR := $(BUILD)/synth
LOGIC_DIR := $(BUILD)/logic

# subcircuit pins of the gate netlist, in order
SEQ_GATE_PORTS := CLK=clk RST_N=rst_n TEST=test PHASE=phase DEC=dec \
                  REQA=req_a REQB=req_b REQS=req_s CHOPR=chop POLA=pol_a \
                  POLB=pol_b SYM=sym SYM_VALID=sym_valid

.PHONY: cosim synth logic-tb logic-reset logic-reset-run

# -----------------------------------------------------------------------------
# d_cosim library
# -----------------------------------------------------------------------------

cosim: $(COSIM_DIR)/dowchop_seq_cosim.so

# vlnggen names its library after a source ending in .v and exits 0 on a
# failed build. With .sv sources the library comes out as ".so", so it is
# renamed, and the rename fails if the build did.
$(COSIM_DIR)/dowchop_seq_cosim.so: $(SEQ_COSIM_RTL) mk/logic.mk
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice -- vlnggen -j 2 --top-module dowchop_seq_cosim \
	    $(abspath $(SEQ_COSIM_RTL)) > vlnggen.log 2>&1
	mv $(COSIM_DIR)/work/.so $@ || { cat $(COSIM_DIR)/work/vlnggen.log; exit 1; }

# -----------------------------------------------------------------------------
# Synthesis to kit cells
# -----------------------------------------------------------------------------

synth: $(SYNTH_DIR)/dowchop_seq_gates.spice

$(SYNTH_DIR)/dowchop_seq.v: $(SEQ_RTL) mk/logic.mk
	mkdir -p $(SYNTH_DIR)
	TMPDIR=/tmp yosys -q -l $(SYNTH_DIR)/yosys.log -p " \
	    read_liberty -lib $(SEQ_LIBERTY); \
	    read_slang $(SEQ_RTL) --top dowchop_seq; \
	    hierarchy -check -top dowchop_seq; \
	    synth -top dowchop_seq -flatten; \
	    dfflibmap -liberty $(SEQ_LIBERTY); \
	    abc -liberty $(SEQ_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	    opt_clean -purge; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    check -assert; \
	    tee -q -o $(SYNTH_DIR)/stat.txt stat -liberty $(SEQ_LIBERTY); \
	    write_verilog -noattr -noexpr -nohex -nodec $@"

$(SYNTH_DIR)/dowchop_seq_gates.spice: $(SYNTH_DIR)/dowchop_seq.v dowchop/gates_to_spice.py
	$(PYTHON) -m dowchop.gates_to_spice $< --cells $(SEQ_CELL_SPICE) \
	    --top dowchop_seq --subckt dowchop_seq_gates \
	    $(addprefix --port ,$(SEQ_GATE_PORTS)) --power VDDD --ground VSSD --out $@

# -----------------------------------------------------------------------------
# Icarus benches
# -----------------------------------------------------------------------------

# A run gives its figure when the simulator exits cleanly and prints the
# figure exactly once. signoff judges the figure, so this exits 0 on a
# figure above 0 too.
define run_only
	vvp -n $(1) > $(2) 2>&1; status=$$?; cat $(2); \
	test $$status -eq 0 || { echo "$(3): simulator exit $$status"; exit 1; }; \
	test "$$(grep -c '^$(3) = ' $(2))" -eq 1 || { echo "$(3): no single figure line"; exit 1; }
endef

# A run passes only when the simulator exits cleanly, prints its figure
# exactly once with the value 0 and reports no FAIL line.
define run_figure
	$(call run_only,$(1),$(2),$(3)); \
	! grep -q '^FAIL' $(2) && grep -q '^$(3) = 0$$' $(2)
endef

$(LOGIC_DIR)/dowchop_seq_tb.vvp: $(SEQ_RTL) tb/dowchop_seq_tb.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s dowchop_seq_tb -o $@ $^

$(LOGIC_DIR)/dowchop_seq_reset_tb.vvp: $(SEQ_RTL) tb/dowchop_seq_reset_tb.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -s dowchop_seq_reset_tb -o $@ $^

logic-tb: $(LOGIC_DIR)/dowchop_seq_tb.vvp
	$(call run_figure,$<,$(LOGIC_DIR)/dowchop_seq_tb.log,logic.failures)

logic-reset: $(LOGIC_DIR)/dowchop_seq_reset_tb.vvp
	$(call run_figure,$<,$(LOGIC_DIR)/dowchop_seq_reset_tb.log,unknown_outputs)

logic-reset-run: $(LOGIC_DIR)/dowchop_seq_reset_tb.vvp
	$(call run_only,$<,$(LOGIC_DIR)/dowchop_seq_reset_tb.log,unknown_outputs)
