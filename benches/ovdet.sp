* ovdet trip levels, speed and current

* supplies
vdet vdd_det_s 0 {vdd}
rdet vdd_det_s vdd_det 0.5
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vref vdd_ref 0 {vdd}
iref vdd_ref iref 10u
rrefp vdd_ref iref 100meg

* blocks
xbias iref bp bpc bnc bref vocm vicm vdd_bias 0 bias
xdet outp outn vicm bp ovl_p ovl_n vdd_det 0 ovdet

* load each flag with a kit buffer
xbufp bufp ovl_p vdd_buf 0 sg13g2_buf_1
xbufn bufn ovl_n vdd_buf 0 sg13g2_buf_1

* drive each output from vocm through 1 kOhm
* The ramp ends at 23 us and runs first. The steps after it take their levels
* from the ramp's vocm, vicm and trip levels (alterparam), so the second run
* holds both: an excursion to vicm - 0.1 V that returns to 0.19 V from vocm at
* 24.4 us and 25.8 us, and a step from there to 50 mV past the trip level at
* 27.8 us and 29.8 us, each with a 5 ns edge.
.param vocm_v=0.6 vicm_v=0.25 trip_pos=0.7 trip_neg=0.7
.param deep={vicm_v - 0.1 - vocm_v} valid=0.19
.param over_pos={trip_pos/2 + 0.05} over_neg={trip_neg/2 + 0.05}
vsp outp_s vocm pwl(0 0 1u 0 11u 0.5 12u 0 22u -0.5 23u 0
+ 24u 0 24.005u {deep} 24.4u {deep} 24.405u {-valid}
+ 25.4u {-valid} 25.405u {-deep} 25.8u {-deep} 25.805u {valid}
+ 26.8u {valid} 26.805u {-valid} 27.8u {-valid} 27.805u {-over_neg}
+ 28.8u {-over_neg} 28.805u {valid} 29.8u {valid} 29.805u {over_pos} 30.8u {over_pos})
vsn outn_s vocm pwl(0 0 1u 0 11u -0.5 12u 0 22u 0.5 23u 0
+ 24u 0 24.005u {-deep} 24.4u {-deep} 24.405u {valid}
+ 25.4u {valid} 25.405u {deep} 25.8u {deep} 25.805u {-valid}
+ 26.8u {-valid} 26.805u {valid} 27.8u {valid} 27.805u {over_neg}
+ 28.8u {over_neg} 28.805u {-valid} 29.8u {-valid} 29.805u {-over_pos} 30.8u {-over_pos})
routp outp_s outp 1k
routn outn_s outn 1k

.control
set num_threads=1
save v(outp) v(outn) v(ovl_p) v(ovl_n) v(vocm) v(vicm) v(vdd_det) i(vdet)

* A failed measure leaves its vector as it was, so every time below starts at
* -1 and a figure is printed only when its measure has run.
let failed = 0

* run the slow ramp
tran 2n 23u 0 2n
let vh = 0.5 * vecmax(v(vdd_det))
let vod = v(outp) - v(outn)

* read the levels and the block current before the ramp
meas tran vocm_v find v(vocm) at=1u > /dev/null
meas tran vicm_v find v(vicm) at=1u > /dev/null
meas tran idd_avg avg i(vdet) from=0.5u to=1u > /dev/null
let idd_ua = -1e6 * idd_avg
echo "vocm_v = $&vocm_v"
echo "vicm_v = $&vicm_v"
echo "idd_ua = $&idd_ua"

* read the trip levels on the way up and on the way down
let t_trip_n = -1
let t_trip_p = -1
meas tran t_trip_n when v(ovl_n)=$&vh rise=1 td=1u > /dev/null
meas tran t_trip_p when v(ovl_p)=$&vh rise=1 td=12u > /dev/null
if t_trip_n > 0 & t_trip_p > 0
  meas tran vod_n find vod at=$&t_trip_n > /dev/null
  meas tran vod_p find vod at=$&t_trip_p > /dev/null
  let trip_pos_v = vod_n
  let trip_neg_v = -vod_p
  echo "trip_pos_v = $&trip_pos_v"
  echo "trip_neg_v = $&trip_neg_v"
else
  echo "error: a flag did not rise on the ramp"
  let failed = 1
end

* run the steps with the measured levels
if failed = 0
  alterparam vocm_v = $&vocm_v
  alterparam vicm_v = $&vicm_v
  alterparam trip_pos = $&trip_pos_v
  alterparam trip_neg = $&trip_neg_v
  reset
  tran 2n 30.8u 0 2n
  let vh = 0.5 * vecmax(v(vdd_det))

  * time each flag from the start of its step
  let t_clear_p = -1
  let t_clear_n = -1
  let t_set_p = -1
  let t_set_n = -1
  meas tran t_clear_p when v(ovl_p)=$&vh fall=1 td=24.4u > /dev/null
  meas tran t_clear_n when v(ovl_n)=$&vh fall=1 td=25.8u > /dev/null
  meas tran t_set_p when v(ovl_p)=$&vh rise=1 td=27.8u > /dev/null
  meas tran t_set_n when v(ovl_n)=$&vh rise=1 td=29.8u > /dev/null
  if t_clear_p > 0 & t_clear_n > 0 & t_set_p > 0 & t_set_n > 0
    let clear_p = t_clear_p - 24.4u
    let clear_n = t_clear_n - 25.8u
    let set_p = t_set_p - 27.8u
    let set_n = t_set_n - 29.8u
    let clear_ns = 0.5e9 * (clear_p + clear_n + abs(clear_p - clear_n))
    let set_ns = 0.5e9 * (set_p + set_n + abs(set_p - set_n))
    echo "clear_ns = $&clear_ns"
    echo "set_ns = $&set_ns"
  else
    echo "error: a flag did not follow its step"
  end
end
.endc
.end
