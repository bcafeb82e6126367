* notch_ctrl at gate level

* The kit's cells on transistors stop ngspice in long transients (the gate
* current terms of its MOS model), so the synthesised netlist runs in Icarus
* with the kit's Verilog cell models.  Every input crosses at one threshold,
* vdd/2, because a band between two thresholds posts an unknown level that
* the kit's flip-flop primitives latch.  The logic's outputs reach the
* filter through the kit's buffer cells on transistors (spice/notch.spice).
* The ports are those of the synthesised subcircuit, in its order and with
* its names (build/synth/notch_ctrl.spice, written by scripts/v2spice.tcl:
* each vector most significant bit first, fsel[1] as fsel_1), so that a
* deck joins this model exactly as it would join the synthesised netlist;
* tests/ctrl_ports.test compares the two port lists.  d_cosim also maps
* each Verilog vector most significant bit first.
.subckt notch_ctrl clk en ovl_p ovl_n fsel_1 fsel_0 run rst rst_n ready
+ bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0 vdd vss
ain [clk en ovl_p ovl_n fsel_1 fsel_0] [dclk den dovl_p dovl_n dfsel1 dfsel0] ctrl_in
actrl [dclk den dovl_p dovl_n dfsel1 dfsel0]
+ [drun drst drst_n dready dbank2 dbank1 dbank0 dbank2n dbank1n dbank0n] ctrl_gates
aout [drun drst drst_n dready dbank2 dbank1 dbank0 dbank2n dbank1n dbank0n]
+ [run rst rst_n ready bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0] ctrl_out

* flag an unknown output: 1 V while any output is unknown, else 0 or 1 mV
* The decks sum the flags urun, urst, urst_n and uready, so the bank lines
* are folded into uready through an XOR, which is unknown while any of its
* inputs is.  ubank flags the bank lines alone.
abank [dbank2 dbank1 dbank0 dbank2n dbank1n dbank0n] dbank_any ctrl_unknown
aready [dready dbank_any] dready_any ctrl_unknown
awatch [drun drst drst_n dready_any dbank_any] [urun urst urst_n uready ubank] ctrl_watch
.ends notch_ctrl

.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10)
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/notch_ctrl.vvp"]
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-10 t_fall=1e-10)
.model ctrl_unknown d_xor(rise_delay=1e-10 fall_delay=1e-10)
* dac_bridge moves towards every level at the slope of out_high - out_low,
* so out_high is 1 mV, not 0 V: with both at 0 V a flag never left 0 V
* once the transient had started.
.model ctrl_watch dac_bridge(out_low=0 out_high=1e-3 out_undef=1 t_rise=1e-10 t_fall=1e-10)
