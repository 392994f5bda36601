clkbuf block bench: 312.5 MHz CMOS clock through 50 ohm, delay, duty cycle, skew
* ==============================================================================
* clkbuf.sp                 clock buffer block bench at one corner
* ==============================================================================

.param edge=100p period=3.2n

* ------------------------------------------------------------------------------
* Supply and PLL clock through 50 ohm
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpll    pll 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rpll    pll clkin 50

xdut clkin clkp clkn vdd 0 clkbuf

* ------------------------------------------------------------------------------
* Phase delay input, taken as one inverter of about 10 fF a side
* ------------------------------------------------------------------------------
xloadpp loadp clkp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xloadpn loadp clkp 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xloadnp loadn clkn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xloadnn loadn clkn 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.control
tran 20p 32n

meas tran vsupply avg v(vdd) from=12.8n to=32n
meas tran isupply avg i(vsupply) from=12.8n to=32n
meas tran high_p max v(clkp) from=12.8n to=32n
meas tran low_p  min v(clkp) from=12.8n to=32n
meas tran high_n max v(clkn) from=12.8n to=32n
meas tran low_n  min v(clkn) from=12.8n to=32n
let half = vsupply/2

* averages over edges 4 to 9
let delay_sum = 0
let high_p_sum = 0
let high_n_sum = 0
let skew_rise_sum = 0
let skew_fall_sum = 0
let edge = 4
while edge < 10
  meas tran t_in_rise when v(clkin)=$&half rise=$&edge
  meas tran t_in_fall when v(clkin)=$&half fall=$&edge
  meas tran t_p_rise  when v(clkp)=$&half rise=$&edge
  meas tran t_p_fall  when v(clkp)=$&half fall=$&edge
  meas tran t_n_rise  when v(clkn)=$&half rise=$&edge
  meas tran t_n_fall  when v(clkn)=$&half fall=$&edge
  meas tran t_n_fall_next when v(clkn)=$&half fall=$&edge+1
  let delay_sum = delay_sum + t_p_rise - t_in_rise + t_p_fall - t_in_fall
  let high_p_sum = high_p_sum + t_p_fall - t_p_rise
  let high_n_sum = high_n_sum + t_n_fall_next - t_n_rise
  let skew_rise_sum = skew_rise_sum + t_p_rise - t_n_fall
  let skew_fall_sum = skew_fall_sum + t_p_fall - t_n_rise
  let edge = edge + 1
end

let delay_ps = 1e12*delay_sum/12
let dce_p_ps = 1e12*(high_p_sum/6 - 1.6n)
let dce_n_ps = 1e12*(high_n_sum/6 - 1.6n)
let skew_rise_ps = 1e12*skew_rise_sum/6
let skew_fall_ps = 1e12*skew_fall_sum/6
let dce_ps = max(abs(dce_p_ps), abs(dce_n_ps))
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let idd_ma = -1e3*isupply
let out_high_min_pct = 100*min(high_p, high_n)/vsupply
let out_low_max_pct = 100*max(low_p, low_n)/vsupply
echo "clkp high time off by $&dce_p_ps ps, clkn by $&dce_n_ps ps"
echo "clkp rise to clkn fall $&skew_rise_ps ps, clkp fall to clkn rise $&skew_fall_ps ps"
echo "delay_ps = $&delay_ps"
echo "dce_ps = $&dce_ps"
echo "skew_ps = $&skew_ps"
echo "idd_ma = $&idd_ma"
echo "out_high_min_pct = $&out_high_min_pct"
echo "out_low_max_pct = $&out_low_max_pct"
.endc
.end
