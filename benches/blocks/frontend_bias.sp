bias_gen copies into 0.4 to 0.6 V loads, vbn and supply current
* ==============================================================================
* frontend_bias.sp          bias_gen mirror accuracy over load voltage
* ==============================================================================

vsupply vdd  0 {vdd}
iiref   vdd  iref 20u
rshunt  iref 0    1meg
xbias   iref vbn idac idll icp vdd 0 bias_gen

* load voltage of the downstream NMOS diodes, swept below
vload load 0 0.5
vdac  idac load 0
vdll  idll load 0
vcp   icp  load 0

.control
op
let vbn_v = v(vbn)
let bias_supply_ua = -1e6*i(vsupply)
echo "vbn_v = $&vbn_v"
echo "bias_supply_ua = $&bias_supply_ua"

dc vload 0.4 0.6 0.01
let idac_ua = 1e6*i(vdac)
let idll_ua = 1e6*i(vdll)
let icp_ua  = 1e6*i(vcp)
meas dc idac_min_ua min idac_ua
meas dc idac_max_ua max idac_ua
meas dc idll_min_ua min idll_ua
meas dc idll_max_ua max idll_ua
meas dc icp_min_ua  min icp_ua
meas dc icp_max_ua  max icp_ua
.endc
.end
