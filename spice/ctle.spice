* ==============================================================================
* ctle.spice                two-stage CTLE, one code for both stages
* ==============================================================================

.subckt ctle inp inn outp outn c0 c1 c2 vbn vdd vss
xs1 inp inn mid_p mid_n c0 c1 c2 vbn vdd vss ctle_stage
xs2 mid_p mid_n outp outn c0 c1 c2 vbn vdd vss ctle_stage
.ends ctle
