ota_duty45: OTA settling in a 340 ns phase at 45 % clock duty

* supplies
vsup vdd 0 {vdd}
vref vdd_ref 0 {vdd}

* phases at 45 % duty: p2 is 340 ns long between 10 ns gaps, p1 fills the rest
vp1 p1_s 0 pulse({vdd} 0 400n 2n 2n 358n 800n)
vp1b p1b_s 0 pulse(0 {vdd} 400n 2n 2n 358n 800n)
vp2 p2_s 0 pulse(0 {vdd} 410n 2n 2n 338n 800n)
vp2b p2b_s 0 pulse({vdd} 0 410n 2n 2n 338n 800n)
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100

* one OTA with its CMFB and bias, loaded as one filter phase
.subckt fixture p1 p1b p2 p2b vdd vdd_ref wcf=36.5u wcin=28.2u wcl=63.7u step=0.4
iref vdd_ref iref 10u
rrefp vdd_ref iref 100meg
xbias iref bp bpc bnc bref vocm vicm vdd 0 bias
xota sump sumn outp outn cmc bp bpc bnc vdd 0 ota
xcmfb outp outn cmc vocm bref p1 p1b p2 p2b vdd 0 cmfb
xcfp outp sumn cap_cmim w={wcf} l={wcf}
xcfn outn sump cap_cmim w={wcf} l={wcf}
xcip sump drvp cap_cmim w={wcin} l={wcin}
xcin sumn drvn cap_cmim w={wcin} l={wcin}
xclp outp 0 cap_cmim w={wcl} l={wcl}
xcln outn 0 cap_cmim w={wcl} l={wcl}

* differential step on top of vicm at the start of p2
vstpp stpp vicm pulse(0 {step/2} {tstep} 2n 2n 1 2)
vstpn stpn vicm pulse(0 {-step/2} {tstep} 2n 2n 1 2)
rstpp stpp drvp 100
rstpn stpn drvn 100

* bench-only DC paths, as in the ota bench
rdcp sump vicm 100meg
rdcn sumn vicm 100meg
ecm cmref 0 vol='(v(outp)+v(outn))/2 - v(vocm) + v(bref)'
rdcc cmc cmref 100meg
.ends

* Integrator 2 integrating (beta 0.55, 7 pF) and integrator 1 in its slowest
* phase (beta 0.33, 4 pF), the loads of the ota_loop bench. Each step gives
* about 0.24 V of differential output, the largest change in one period at
* 0.8 Vpp and fp.
.param tstep = 10.01u
xint2i p1 p1b p2 p2b vdd vdd_ref fixture wcf=36.5u wcin=28.2u wcl=63.7u step=0.4
xint1b p1 p1b p2 p2b vdd vdd_ref fixture wcf=31.6u wcin=41.6u wcl=44.7u step=0.138

* Tight tolerances, because the residual of 12 time constants is a few
* microvolts on outputs near 0.6 V.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-12
.csparam tstep = {tstep}

.control
set num_threads=1
save v(xint2i.outp) v(xint2i.outn) v(xint1b.outp) v(xint1b.outn)
tran 1n 12.0u 9.0u 1n

* Take the residual 339 ns after the step, at the end of p2. The settled value
* comes from the same point one and two periods later, which removes the slow
* drift through the 100 Mohm DC paths. The levels are taken relative to the
* first of them, in microvolts, because meas keeps seven digits.
let tbefore = tstep - 1n
let tend = tstep + 339n
let tlate1 = tend + 800n
let tlate2 = tend + 1600n
let tearly1 = tstep + 60n
let tearly2 = tstep + 120n
foreach fixture int2i int1b
  let vod = v(x{$fixture}.outp) - v(x{$fixture}.outn)
  meas tran before find vod at=$&tbefore
  meas tran base find vod at=$&tlate1
  let shifted = 1e6*(vod - base)
  meas tran late1 find shifted at=$&tlate1
  meas tran late2 find shifted at=$&tlate2
  meas tran atend find shifted at=$&tend
  meas tran early1 find shifted at=$&tearly1
  meas tran early2 find shifted at=$&tearly2

  * extrapolate the settled level back along the drift
  let drift = (late2 - late1)/800n
  let residual_uv = atend - (late1 - drift*800n)
  let error1 = early1 - (late1 - drift*(tlate1 - tearly1))
  let error2 = early2 - (late1 - drift*(tlate1 - tearly2))
  let step_mv = 1000*(base - before)
  let residual_ppm = abs(residual_uv/step_mv)*1e3
  let tau_ns = 1e9*(tearly2 - tearly1)/ln(error1/error2)
  let drift_uv = drift*800n
  echo "step_{$fixture}_mv = $&step_mv"
  echo "residual_{$fixture}_uv = $&residual_uv"
  echo "residual_{$fixture}_ppm = $&residual_ppm"
  echo "tau_{$fixture}_ns = $&tau_ns"
  echo "drift_{$fixture}_uv = $&drift_uv"
end
.endc
.end
