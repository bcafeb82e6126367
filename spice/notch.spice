* aboard-notch top level

.include integ1.spice
.include integ2.spice

.subckt notch inp inn outp outn clk en fsel0 fsel1 iref ready vdd vss

* control, buffered onto the clock generator, the reset switches and the pin
* The x2 buffers drive the reset switches of both integrators (28 um of NMOS
* gate on rst, 30 um of PMOS gate on rstb).
* The nets follow the ports of the synthesised netlist in their order,
* each vector most significant bit first (scripts/v2spice.tcl): fsel[1],
* fsel[0], bank[2:0], bank_n[2:0].
xctrl clk en ovl_p ovl_n fsel1 fsel0 run_q rst_q rstb_q ready_q
+ bank2_q bank1_q bank0_q bank2n_q bank1n_q bank0n_q vdd vss notch_ctrl
xbrun run run_q vdd vss sg13g2_buf_2
xbrst rst rst_q vdd vss sg13g2_buf_2
xbrstb rstb rstb_q vdd vss sg13g2_buf_2
xbready ready ready_q vdd vss sg13g2_buf_2

* static bank lines, each with an estimate of a kit buffer's output and its
* wire in place of the cell, for the reason given at the overload flags
rbank0 bank0_q bank0 500
rbank1 bank1_q bank1 500
rbank2 bank2_q bank2 500
rbank0n bank0n_q bank0n 500
rbank1n bank1n_q bank1n 500
rbank2n bank2n_q bank2n 500
cwbank0 bank0 vss 30f
cwbank1 bank1 vss 30f
cwbank2 bank2 vss 30f
cwbank0n bank0n vss 30f
cwbank1n bank1n vss 30f
cwbank2n bank2n vss 30f

xclk clk run p1 p1b p2 p2b p1d p1db p2d p2db vdd vss clkgen

* bias and references
xbias iref bp bpc bnc bref vocm vicm vdd vss bias

* overload flags, sampled by the logic at the end of p2
* Each flag carries an estimate of a kit buffer's input and its wire, not
* the cell itself: two more kit cells on transistors stopped filter_half at
* slow_cold with "timestep too small" (design notes).
xovd outp outn vicm bp ovl_p ovl_n vdd vss ovdet
cwovp ovl_p vss 5f
cwovn ovl_n vss 5f

* integrators
xint1 inp inn outp outn v1p v1n v1p v1n cmc1 cmc1 sum1p sum1n
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb bank0 bank1 bank2 bank0n bank1n bank2n
+ bp bpc bnc bref vocm vicm vdd vss integ1
xint2 v1p v1n inp inn outp outn outp outn cmc2 cmc2 sum2p sum2n
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb bank0 bank1 bank2 bank0n bank1n bank2n
+ bp bpc bnc bref vocm vicm vdd vss integ2

* wire-load estimates on the phase and bias lines
cwp1 p1 vss 40f
cwp2 p2 vss 40f
cwp1d p1d vss 40f
cwp2d p2d vss 40f
cwp1b p1b vss 40f
cwp2b p2b vss 40f
cwp1db p1db vss 40f
cwp2db p2db vss 40f
cwv1p v1p vss 20f
cwv1n v1n vss 20f
.ends notch
