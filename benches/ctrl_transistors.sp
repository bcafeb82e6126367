ctrl_transistors: filter deck with notch_ctrl on the kit's transistor cells

* Not a bench of the configuration.  It keeps the case that moved the logic
* to gate level.  With the first cut's 17-cell counter on transistors,
* ngspice stopped with "timestep too small" within the first 40 us at tt.
* The present sequencer runs to the stop time, but rst never falls.
* The transistor notch_ctrl is read first, so it takes the place of the
* gate-level one that harness.inc brings (ngspice keeps the first
* definition of a subcircuit).  It is wrapped with ovl_p and ovl_n tied low,
* so that no overload restart enters this case.  The cells are included
* inside the wrapper, where their own notch_ctrl is a local subcircuit.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/sw_vg.spice
.include ../build/xschem/tg_out.spice
.include ../build/xschem/carray1.spice
.include ../build/xschem/carray2.spice
.include ../build/xschem/ovdet.spice
.param vdd = 1.2
.temp 27

* transistor notch_ctrl without the overload inputs
.subckt notch_ctrl clk en ovl_p ovl_n fsel_1 fsel_0 run rst rst_n ready
+ bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0 vdd vss
xcells clk en vss vss fsel_1 fsel_0 run rst rst_n ready bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0
+ vdd vss notch_ctrl
.include ../build/synth/notch_ctrl.spice
.ends notch_ctrl

.param fcode = 1 tramp = 1u ten = 3.2u duty = 0.5 shift = 0 tedge = 1n
.include harness.inc
.include filter.inc
.end
