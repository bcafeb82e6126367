* aboard-notch top level

.include integ1.spice
.include integ2.spice

.subckt notch inp inn outp outn clk en iref ready vdd vss

* control, buffered onto the clock generator, the reset switches and the pin
* The x2 buffers drive the reset switches of both integrators (28 um of NMOS
* gate on rst, 30 um of PMOS gate on rstb).
xctrl clk en ovl_p ovl_n run_q rst_q rstb_q ready_q vdd vss notch_ctrl
xbrun run run_q vdd vss sg13g2_buf_2
xbrst rst rst_q vdd vss sg13g2_buf_2
xbrstb rstb rstb_q vdd vss sg13g2_buf_2
xbready ready ready_q vdd vss sg13g2_buf_2
xclk clk run p1 p1b p2 p2b p1d p1db p2d p2db vdd vss clkgen

* bias and references
xbias iref bp bpc bnc bref vocm vicm vdd vss bias

* overload flags, sampled by the logic at the end of p2
xovd outp outn vicm bp ovl_pa ovl_na vdd vss ovdet
xbovp ovl_p ovl_pa vdd vss sg13g2_buf_1
xbovn ovl_n ovl_na vdd vss sg13g2_buf_1

* integrators
xint1 inp inn outp outn v1p v1n p1 p1b p2 p2b p1d p1db p2d p2db
+ rst rstb bp bpc bnc bref vocm vicm vdd vss integ1
xint2 v1p v1n inp inn outp outn outp outn cmc2 cmc2 sum2p sum2n
+ p1 p1b p2 p2b p1d p1db p2d p2db rst rstb bp bpc bnc bref vocm vicm vdd vss integ2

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
