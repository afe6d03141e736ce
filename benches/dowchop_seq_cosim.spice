* ============================================================================
* dowchop_seq_cosim.spice : sequencer in ngspice through d_cosim
* ============================================================================
* Needs build/cosim/dowchop_seq_cosim.so (make cosim), the parameter vdd and
* the kit cell sky130_fd_sc_hd__buf_2.

.subckt dowchop_seq_cosim CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA
+ POLB SYM SYM_VALID VDDD VSSD

* ----------------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------------

abridge_in [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(TEST VSSD) %vd(PHASE VSSD)
+ %vd(DEC VSSD)] [clk_d rst_n_d test_d phase_d dec_d] seq_adc

.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* sequencer
* ----------------------------------------------------------------------------

* The node lists fill the wrapper's vectors from the top bit down. Verilator
* is two-state and a flop reads 0 until its first edge, so RST_N must stay
* low across one rising CLK edge.
acosim [clk_d rst_n_d test_d phase_d dec_d]
+ [reqa_d reqb_d reqs_d chopr_d pola_d polb_d sym_d sym_valid_d] seq_rtl

.model seq_rtl d_cosim simulation="$ROOT/build/cosim/dowchop_seq_cosim.so"
+ delay=100p

* ----------------------------------------------------------------------------
* outputs
* ----------------------------------------------------------------------------

abridge_out [reqa_d reqb_d reqs_d chopr_d pola_d polb_d sym_d sym_valid_d]
+ [reqa_a reqb_a reqs_a chopr_a pola_a polb_a sym_a sym_valid_a] seq_dac

.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* kit buffers, so that no ideal source drives the core
xbuf_reqa      reqa_a      VSSD VSSD VDDD VDDD REQA      sky130_fd_sc_hd__buf_2
xbuf_reqb      reqb_a      VSSD VSSD VDDD VDDD REQB      sky130_fd_sc_hd__buf_2
xbuf_reqs      reqs_a      VSSD VSSD VDDD VDDD REQS      sky130_fd_sc_hd__buf_2
xbuf_chopr     chopr_a     VSSD VSSD VDDD VDDD CHOPR     sky130_fd_sc_hd__buf_2
xbuf_pola      pola_a      VSSD VSSD VDDD VDDD POLA      sky130_fd_sc_hd__buf_2
xbuf_polb      polb_a      VSSD VSSD VDDD VDDD POLB      sky130_fd_sc_hd__buf_2
xbuf_sym       sym_a       VSSD VSSD VDDD VDDD SYM       sky130_fd_sc_hd__buf_2
xbuf_sym_valid sym_valid_a VSSD VSSD VDDD VDDD SYM_VALID sky130_fd_sc_hd__buf_2

.ends dowchop_seq_cosim
