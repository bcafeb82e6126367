ctrl_cells: notch_ctrl on the kit's transistor cells beside its gate-level model

* Not a bench of the configuration (make ctrl-cells).  Both copies of the
* sequencer get the same clk and en, and each output drives the input of
* the kit buffer that takes it in the filter.  The post script compares
* the two at every falling edge of clk.  MODELS is replaced by the make
* rule, to run the kit's MOS models as they are and a copy with swigate = 0.

.lib MODELS/cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2
.temp 27

* transistor sequencer, wrapped so that its name differs from the model's
.subckt ctrl_cells clk en ovl_p ovl_n fsel_1 fsel_0 run rst rst_n ready
+ bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0 vdd vss
xcells clk en ovl_p ovl_n fsel_1 fsel_0 run rst rst_n ready bank_2 bank_1 bank_0 bank_n_2 bank_n_1 bank_n_0
+ vdd vss notch_ctrl
.include ../build/synth/notch_ctrl.spice
.ends ctrl_cells
.include ctrl_gates.inc

* supply, clock through 100 ohm with 1 ns edges, en as in the filter deck
.param tclk = 800n tramp = 1u ten = 3.2u
.param tclkon = {tclk*ceil(tramp/tclk + 1)}
.param tstop = {ten + 26*tclk}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vclk clks 0 pulse(0 {vdd} {tclkon} 1n 1n {tclk/2 - 1n} {tclk})
rclk clks clk 100
ven ens 0 pwl(0 0 {ten + 0.3*tclk} 0 {ten + 0.3*tclk + 2n} {vdd})
ren ens en 100

* both sequencers at code 1, overload inputs low, each compared output
* into a buffer input
xcells clk en 0 0 0 vdd t_run t_rst t_rst_n t_ready t_bank2 t_bank1 t_bank0 t_bank2n t_bank1n t_bank0n
+ vdd 0 ctrl_cells
xgates clk en 0 0 0 vdd g_run g_rst g_rst_n g_ready g_bank2 g_bank1 g_bank0 g_bank2n g_bank1n g_bank0n
+ vdd 0 notch_ctrl
xbtr tb_run t_run vdd 0 sg13g2_buf_2
xbts tb_rst t_rst vdd 0 sg13g2_buf_2
xbtn tb_rst_n t_rst_n vdd 0 sg13g2_buf_2
xbty tb_ready t_ready vdd 0 sg13g2_buf_2
xbgr gb_run g_run vdd 0 sg13g2_buf_2
xbgs gb_rst g_rst vdd 0 sg13g2_buf_2
xbgn gb_rst_n g_rst_n vdd 0 sg13g2_buf_2
xbgy gb_ready g_ready vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 chgtol=1e-12
.save v(clk) v(en) v(t_run) v(t_rst) v(t_rst_n) v(t_ready) v(g_run) v(g_rst) v(g_rst_n) v(g_ready)
.save v(xcells.xcells.armed) v(xcells.xcells.count_0) v(xcells.xcells.count_1) v(xcells.xcells.count_2) v(xcells.xcells.count_3)
.tran 1n {tstop} 0 uic

.control
run
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata ctrl_cells.dat v(clk) v(en) v(t_run) v(t_rst) v(t_rst_n) v(t_ready) v(g_run) v(g_rst) v(g_rst_n) v(g_ready) v(xcells.xcells.armed) v(xcells.xcells.count_0) v(xcells.xcells.count_1) v(xcells.xcells.count_2) v(xcells.xcells.count_3)
.endc
.end
