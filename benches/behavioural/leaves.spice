* ==============================================================================
* leaves.spice              behavioural leaves of the development lane
* ==============================================================================
* Every subcircuit has the name and ports of the transistor leaf that it stands
* in for, so the project's SPICE levels run on it unchanged. Used only by the
* behavioural lane; never by a signoff bench.

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
.subckt rx_pad pad core vdd vss
cpad pad vss 150f
rpad pad core 1
.ends rx_pad

.subckt rx_term inp inn vcm vdd vss
rp inp vcm 50
rn inn vcm 50
rtop vdd vcm 5k
rbot vcm vss 10k
cdec vcm vss 10p
.ends rx_term

* zero at 1/(r1 c1), boost (r1 + r2)/r2 = 2.3 (7.2 dB) a stage
.subckt ctle_stage inp inn outp outn c0 c1 c2 vbn vdd vss
egain x vss inp inn 1.0
r1 x y 1.3k
c1 x y 0.5p
r2 y vss 1k
eout z vss y vss 2.3
rpole z w 100
cpole w vss 0.64p
bp outp vss v = 0.85 + 0.5*v(w)
bn outn vss v = 0.85 - 0.5*v(w)
.ends ctle_stage

.subckt limiter inp inn outp outn vbn vdd vss
bp xp vss v = 0.5*v(vdd)*(1 + tanh((v(inp) - v(inn))/0.05))
bn xn vss v = 0.5*v(vdd)*(1 - tanh((v(inp) - v(inn))/0.05))
rp xp outp 100
rn xn outn 100
cp outp vss 100f
cn outn vss 100f
.ends limiter

.subckt bias_gen iref vbn idac idll icp vdd vss
rref iref vss 25k
rvbn vbn vss 25k
rdac idac vss 25k
rdll idll vss 25k
rcp icp vss 25k
.ends bias_gen

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------
.subckt clkbuf clkin clkp clkn vdd vss
bp xp vss v = 0.5*v(vdd)*(1 + tanh((v(clkin) - 0.5*v(vdd))/0.05))
bn xn vss v = 0.5*v(vdd)*(1 - tanh((v(clkin) - 0.5*v(vdd))/0.05))
rp xp clkp 100
rn xn clkn 100
cp clkp vss 100f
cn clkn vss 100f
.ends clkbuf

.subckt phase_dac d0 d1 d2 d3 d4 d5 ibias iout vdd vss
rout iout vss 100k
.ends phase_dac

* the phase code does not move this stand-in; a fixed line of 1 ns
.subckt phase_delay inp inn outp outn ictl vdd vss
ein xt vss inp vss 1
tline xt vss xp vss z0=50 td=1n
rterm xp vss 50
bp yp vss v = 0.5*v(vdd)*(1 + tanh((v(xp) - 0.5*v(vdd))/0.05))
bn yn vss v = 0.5*v(vdd)*(1 - tanh((v(xp) - 0.5*v(vdd))/0.05))
rp yp outp 100
rn yn outn 100
cp outp vss 50f
cn outn vss 50f
rictl ictl vdd 10k
.ends phase_delay

* ------------------------------------------------------------------------------
* Sampler cells
* ------------------------------------------------------------------------------
* 200 ps of line ahead of a regenerating stage that adds 10 ps
.subckt delay_cell inp inn outp outn vbn vbp vdd vss
ein xt vss inp vss 1
tline xt vss xp vss z0=50 td=190p
rterm xp vss 50
bp yp vss v = 0.5*v(vdd)*(1 + tanh((v(xp) - 0.5*v(vdd))/0.05))
bn yn vss v = 0.5*v(vdd)*(1 - tanh((v(xp) - 0.5*v(vdd))/0.05))
rp yp outp 100
rn yn outn 100
cp outp vss 100f
cn outn vss 100f
.ends delay_cell

.model flop_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model flop_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model flop_dff d_dff(clk_delay=80p set_delay=80p reset_delay=80p ic=0 rise_delay=1p fall_delay=1p)

.subckt tspc_flop d clk q vdd vss
aadc [d clk vss] [dd dclk dlow] flop_adc
aff dd dclk dlow dlow dq dqb flop_dff
aout [dq] [q] flop_dac
.ends tspc_flop

.subckt rt_buf in out vdd vss
r1 in x 1k
c1 x vss 100f
bp y vss v = 0.5*v(vdd)*(1 + tanh((v(x) - 0.5*v(vdd))/0.05))
r2 y out 100
c2 out vss 100f
.ends rt_buf

.subckt clk_div clk out vdd vss
aadc [clk vss] [dclk dlow] flop_adc
aff dqb dclk dlow dlow dq dqb flop_dff
aout [dq] [out] flop_dac
.ends clk_div

* ------------------------------------------------------------------------------
* DLL: the stand-in chain is fixed, so the loop is open and reads as locked
* ------------------------------------------------------------------------------
.subckt dll_pfd ref fb rst up dn vdd vss
rup up vss 10k
rdn dn vss 10k
.ends dll_pfd

.subckt dll_cp up dn vctl rst ibias vdd vss
rctl vctl vss 10k
rbias ibias vss 25k
.ends dll_cp

.subckt dll_bias vctl ibias vbn vbp vdd vss vss_sense
rbn vbn vss 10k
rbp vbp vdd 10k
rbias ibias vss 25k
.ends dll_bias

.subckt dll_lock c0 c4 c16 lock vdd vss
rlock lock vdd 1k
.ends dll_lock
