OTA transfer curve with CMFB and bias, loaded as integrator 2

* supplies
vota vdd_ota 0 {vdd}
vbias vdd_bias 0 {vdd}
vref vdd_ref 0 {vdd}
iref vdd_ref iref 10u
rrefp vdd_ref iref 100meg

* non-overlapping clocks, p1 while clk is low
vp1 p1_s 0 pulse({vdd} 0 392n 2n 2n 406n 800n)
vp1b p1b_s 0 pulse(0 {vdd} 392n 2n 2n 406n 800n)
vp2 p2_s 0 pulse(0 {vdd} 400n 2n 2n 392n 800n)
vp2b p2b_s 0 pulse({vdd} 0 400n 2n 2n 392n 800n)
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100

* blocks
xbias iref bp bpc bnc bref vocm vicm vdd_bias 0 bias
xota sump sumn outp outn cmc bp bpc bnc vdd_ota 0 ota
xcmfb outp outn cmc vocm bref p1 p1b p2 p2b vdd_ota 0 cmfb

* integrator 2 load, integrating phase
* Cf 2 pF, Cin 1.19 pF and the OTA input give beta 0.55, CL 6.1 pF brings the load to 7 pF
xcfp outp sumn cap_cmim w=36.5u l=36.5u
xcfn outn sump cap_cmim w=36.5u l=36.5u
xcip sump drvp cap_cmim w=28.2u l=28.2u
xcin sumn drvn cap_cmim w=28.2u l=28.2u
xclp outp 0 cap_cmim w=63.7u l=63.7u
xcln outn 0 cap_cmim w=63.7u l=63.7u

* Staircase of differential input steps, one a clock period, after nsettle
* periods at zero: up to nstep steps, down to -nstep, back to zero.  Each
* step rises in 2 ns from the start of a period, where p1's rising edge
* already puts a breakpoint.
.param tclk=800n nsettle=12 nstep=80 dstep=0.034
.param tstop={tclk*(nsettle + 4*nstep + 1)}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam nsettle={nsettle}
.csparam nstep={nstep}
bstair stair 0 v={dstep*(
+ (floor(time/tclk) - nsettle <= 0) ? 0 :
+ (floor(time/tclk) - nsettle <= nstep) ? (floor(time/tclk) - nsettle - 1 + min((time/tclk - floor(time/tclk))*tclk/2n, 1)) :
+ (floor(time/tclk) - nsettle <= 3*nstep) ? (2*nstep - floor(time/tclk) + nsettle + 1 - min((time/tclk - floor(time/tclk))*tclk/2n, 1)) :
+ (floor(time/tclk) - nsettle <= 4*nstep) ? (floor(time/tclk) - nsettle - 4*nstep - 1 + min((time/tclk - floor(time/tclk))*tclk/2n, 1)) : 0)}
estpp stpp vicm stair 0 0.5
estpn stpn vicm stair 0 -0.5
rstpp stpp drvp 100
rstpn stpn drvn 100

* bench-only DC paths for the floating nodes, as in the ota bench
rdcp sump vicm {rdc}
rdcn sumn vicm {rdc}
ecm cmref 0 vol='(v(outp)+v(outn))/2 - v(vocm) + v(bref)'
rdcc cmc cmref {rdc}
.param rdc=100meg

.control
save v(p2) v(outp) v(outn) v(sump) v(sumn) v(stair)
save @n.xota.xm1.nsg13_lv_pmos[cgg] @n.xota.xm2.nsg13_lv_pmos[cgg]
tran 2n $&tstop 0 4n

* record sampled by the model's reader at each falling edge of p2
* Write 12 digits, because the default 8 repeat a time point when the step
* is cut to a few femtoseconds at an edge.
let p2v = v(p2)
let vod = v(outp) - v(outn)
let vid = v(sump) - v(sumn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata curve.dat p2v vod vid
echo "curve_tstop = $&tstop"
echo "curve_nsettle = $&nsettle"
echo "curve_nstep = $&nstep"

* OTA input capacitance at the operating point, end of the settling periods
let tcap = (nsettle - 0.01)*tclk
meas tran cgg_m1 find @n.xota.xm1.nsg13_lv_pmos[cgg] at=$&tcap
meas tran cgg_m2 find @n.xota.xm2.nsg13_lv_pmos[cgg] at=$&tcap
let cin_ota_ff = 1e15*(cgg_m1 + cgg_m2)/2
echo "cin_ota_ff = $&cin_ota_ff"
.endc
.end
