ctle boost at 625 MHz over DC for every code, from the pads to the limiter
* ==============================================================================
* ctle.sp                   CTLE boost, DC gain and supply current
* ==============================================================================

.include spice/ctle.spice
.param bit0=0 bit1=0 bit2=0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply vdd  0 {vdd}
vctle   vddc 0 {vdd}
iiref   vdd  iref 20u
rshunt  iref 0    1meg

* downstream diodes of the bias copies
xdac  idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xdll  idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xcp   icp  icp  0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

* ------------------------------------------------------------------------------
* Source: 100 ohm differential, AC-coupled through 100 nF on the board
* ------------------------------------------------------------------------------
vsrcp  srcp 0 dc 0 ac 0.5
esrcn  srcn 0 srcp 0 -1
vsense srcp sensep 0
rsrcp  sensep boardp 50
rsrcn  srcn   boardn 50
ccplp  boardp padp 100n
ccpln  boardn padn 100n

* ------------------------------------------------------------------------------
* Code lines from the logic, through its output impedance
* ------------------------------------------------------------------------------
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
rcode0 code0 c0 1k
rcode1 code1 c1 1k
rcode2 code2 c2 1k

* ------------------------------------------------------------------------------
* Receiver front end
* ------------------------------------------------------------------------------
xpadp padp inp vdd 0 rx_pad
xpadn padn inn vdd 0 rx_pad
xterm inp inn vcm vdd 0 rx_term
xbias iref vbn idac idll icp vdd 0 bias_gen
xctle inp inn outp outn c0 c1 c2 vbn vddc 0 ctle

* next stage, with gate loads of the first data cell on its outputs
xlim   outp outn datap datan vbn vdd 0 limiter
cdatap datap 0 10f
cdatan datan 0 10f

* ------------------------------------------------------------------------------
* Operating point, then every code
* ------------------------------------------------------------------------------
.control
op
let ctle_supply_ma = -1000*i(vctle)
let out_cm_v = (v(outp)+v(outn))/2
let mid_cm_v = (v(xctle.mid_p)+v(xctle.mid_n))/2
let in_cm_v = v(vcm)
echo "ctle_supply_ma = $&ctle_supply_ma"
echo "out_cm_v = $&out_cm_v"
echo "mid_cm_v = $&mid_cm_v"
echo "in_cm_v = $&in_cm_v"
destroy all

* every plot is destroyed after its code, so that a failed measure finds no
* value of the code before and voids the run
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  ac dec 40 1meg 10g
  let gain_db = vdb(outp,outn) - vdb(inp,inn)
  let zin = mag(v(inp)-v(inn))/mag(i(vsense))
  meas ac gain_dc find gain_db at=1meg
  meas ac gain_625 find gain_db at=625meg
  meas ac zin_10meg find zin at=10meg
  let boost = gain_625 - gain_dc
  echo "boost_code{$code}_db = $&boost"
  echo "dc_gain_code{$code}_db = $&gain_dc"
  if $code = 0
    set boost_min = "$&boost"
    set dc_gain = "$&gain_dc"
    echo "term_ohm = $&zin_10meg"
  end
  if $code = 7
    echo "boost_min_db = $boost_min"
    echo "boost_max_db = $&boost"
    echo "dc_gain_db = $dc_gain"
  end
  destroy all
end
.endc
.end
