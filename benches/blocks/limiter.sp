limiter block bench: 625 MHz 1010 input, delay, duty cycle, skew, gain
* ==============================================================================
* limiter.sp                limiter block bench at one corner
* ==============================================================================

.param vcm=0.85 vdiff=0.1 edge=100p period=1.6n start=0.5n

* ------------------------------------------------------------------------------
* Supply and bias unit
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
iref    0 vbn 20u
rshunt  vbn 0 1meg
xunit   vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* ------------------------------------------------------------------------------
* CTLE stand-in: 1010 at 625 MHz through 500 ohm a side
* ------------------------------------------------------------------------------
* The pattern starts a hair below the mid level, so that the offset loop
* settles in the operating point with no input, as it does in the lane, and
* the first crossing is still a clean rise.
vsrcp srcp 0 dc {vcm} ac 0.5
+ pwl(0 {vcm-vdiff/400} {start} {vcm-vdiff/400} {start+edge} {vcm+vdiff/4} {start+period/2} {vcm+vdiff/4}
+ {start+period/2+edge} {vcm-vdiff/4} {start+period} {vcm-vdiff/4} {start+period+edge} {vcm+vdiff/4})
+ r={start+edge}
vsrcn srcn 0 dc {vcm} ac 0.5 180
+ pwl(0 {vcm+vdiff/400} {start} {vcm+vdiff/400} {start+edge} {vcm-vdiff/4} {start+period/2} {vcm-vdiff/4}
+ {start+period/2+edge} {vcm+vdiff/4} {start+period} {vcm+vdiff/4} {start+period+edge} {vcm-vdiff/4})
+ r={start+edge}
rsrcp srcp inp 500
rsrcn srcn inn 500

xdut inp inn outp outn vbn vdd 0 limiter

* ------------------------------------------------------------------------------
* First data cell input, taken as one inverter of about 10 fF a side
* ------------------------------------------------------------------------------
xloadpp loadp outp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xloadpn loadp outp 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xloadnp loadn outn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xloadnn loadn outn 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.control
set wr_singlescale

* ------------------------------------------------------------------------------
* Transient cases: nominal first, then the corners of input range
* ------------------------------------------------------------------------------
compose cases_cm    values 0.85 0.75 0.95 0.75 0.95
compose cases_vdiff values 0.1  0.06 0.06 0.6  0.6
set dce_worst = 0
set skew_worst = 0
set high_worst = 1000
set low_worst = -1000
compose ac_cm values 0.85 0.75 0.95
let case = 0
let point = 0
while case < 5
  let cm = cases_cm[case]
  let vd = cases_vdiff[case]
  alterparam vcm = $&cm
  alterparam vdiff = $&vd
  reset
  tran 20p 19.2n

  meas tran vsupply avg v(vdd) from=9.6n to=19.2n
  meas tran isupply avg i(vsupply) from=9.6n to=19.2n
  meas tran high_p max v(outp) from=9.6n to=19.2n
  meas tran low_p  min v(outp) from=9.6n to=19.2n
  meas tran high_n max v(outn) from=9.6n to=19.2n
  meas tran low_n  min v(outn) from=9.6n to=19.2n
  let half = vsupply/2
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)

* averages over edges 5 to 10
  let delay_sum = 0
  let high_p_sum = 0
  let high_n_sum = 0
  let skew_rise_sum = 0
  let skew_fall_sum = 0
  let edge = 5
  while edge < 11
    meas tran t_in_rise   when vin=0 rise=$&edge
    meas tran t_in_fall   when vin=0 fall=$&edge
* each output edge is the first after its input edge, since the offset loop
* leaves the output state at the start undefined
    let next_rise = t_in_rise + 1.6n
    meas tran t_out_rise  when vout=0 td=$&t_in_rise rise=1
    meas tran t_out_fall  when vout=0 td=$&t_in_fall fall=1
    meas tran t_p_rise    when v(outp)=$&half td=$&t_in_rise rise=1
    meas tran t_p_fall    when v(outp)=$&half td=$&t_in_fall fall=1
    meas tran t_n_rise    when v(outn)=$&half td=$&t_in_fall rise=1
    meas tran t_n_fall    when v(outn)=$&half td=$&t_in_rise fall=1
    meas tran t_n_fall_next when v(outn)=$&half td=$&next_rise fall=1
    let delay_sum = delay_sum + t_out_rise - t_in_rise + t_out_fall - t_in_fall
    let high_p_sum = high_p_sum + t_p_fall - t_p_rise
    let high_n_sum = high_n_sum + t_n_fall_next - t_n_rise
    let skew_rise_sum = skew_rise_sum + t_p_rise - t_n_fall
    let skew_fall_sum = skew_fall_sum + t_p_fall - t_n_rise
    let edge = edge + 1
  end
  let delay_ps = 1e12*delay_sum/12
  let dce_p_ps = 1e12*(high_p_sum/6 - 0.8n)
  let dce_n_ps = 1e12*(high_n_sum/6 - 0.8n)
  let skew_rise_ps = 1e12*skew_rise_sum/6
  let skew_fall_ps = 1e12*skew_fall_sum/6
  let idd_ma = -1e3*isupply
  let out_high_pct = 100*min(high_p, high_n)/vsupply
  let out_low_pct = 100*max(low_p, low_n)/vsupply
  let dce_case = max(abs(dce_p_ps), abs(dce_n_ps))
  let skew_case = max(abs(skew_rise_ps), abs(skew_fall_ps))
  echo "case $&case at $&cm V and $&vd Vppd: delay $&delay_ps ps, dce $&dce_p_ps and $&dce_n_ps ps, skew $&skew_rise_ps and $&skew_fall_ps ps, levels $&out_high_pct and $&out_low_pct %, $&idd_ma mA"

  if case = 0
    echo "delay_ps = $&delay_ps"
    echo "dce_ps = $&dce_p_ps"
    echo "skew_ps = $&skew_case"
    echo "idd_ma = $&idd_ma"
  end
  let worst = max($dce_worst, dce_case)
  set dce_worst = "$&worst"
  let worst = max($skew_worst, skew_case)
  set skew_worst = "$&worst"
  let worst = min($high_worst, out_high_pct)
  set high_worst = "$&worst"
  let worst = max($low_worst, out_low_pct)
  set low_worst = "$&worst"
  let case = case + 1
end
echo "dce_worst_ps = $dce_worst"
echo "skew_worst_ps = $skew_worst"
echo "out_high_min_pct = $high_worst"
echo "out_low_max_pct = $low_worst"

* ------------------------------------------------------------------------------
* Small-signal gain of the CML stages, input pins to converter gates
* ------------------------------------------------------------------------------
set gain_worst = 100
while point < 3
  let cm = ac_cm[point]
  alterparam vcm = $&cm
  reset
  ac dec 20 1meg 20g
  let gain = db((v(xdut.s3p) - v(xdut.s3n))/(v(inp) - v(inn)))
  meas ac gain_dc find gain at=1meg
  meas ac gain_625 find gain at=625meg
  let gain_corner = gain_dc - 3
  meas ac f_3db when gain=$&gain_corner fall=1
  let bw_ghz = f_3db/1e9
  echo "gain at $&cm V: $&gain_dc dB, $&gain_625 dB at 625 MHz, $&bw_ghz GHz"
  if point = 0
    echo "gain_db = $&gain_dc"
    echo "gain_625_db = $&gain_625"
    echo "bandwidth_ghz = $&bw_ghz"
  end
  let worst = min($gain_worst, gain_dc)
  set gain_worst = "$&worst"
  let point = point + 1
end
echo "gain_min_db = $gain_worst"
.endc
.end
