lundet rise: output rise for -20 dBm at 4 GHz, code held at 100000
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

.param f_rf = 4e9
.param p_dbm = -20
.param v_inc = {sqrt(2*50*1e-3*10**(p_dbm/10))}
.param t_on = 20n
.param t_ramp = 20n
.param t_stop = 300n
.csparam t_end = {t_stop}
.csparam t_rf = {t_on}
.csparam t_avg = {t_stop - 25n}

VDD vdd 0 {vdd}
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision vdd channel
CLOAD vout 0 2p

* CODE AND STROBE HELD
VC5 c5 0 {vdd}
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VSTROBE strobe 0 0

* RF SOURCE
* 50 ohm source, EMF twice the incident wave, envelope ramped from zero
VENV env 0 PWL(0 0 {t_on} 0 {t_on + t_ramp} {2*v_inc})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

.control
* The step is capped, because free steps at the default accuracy read the detector's mean shift
* 18% high.
* Trapezoidal steps capped at 12 ps, 20 a 4 GHz period, read the rise at tt as gear steps capped
* at 6 ps do (25.656 and 25.655 mV, both 0.5% under gear at 4 ps) with half the points. The noise,
* power, sweep and settle benches and the model's decks take the same cap.
* The pair's gate-source voltage stands in for its Vov, because the extracted core has neither
* device names to probe for vth nor the inner net G1. At DC, G1 sits at VB through Rg.
save v(vout) v(vref) v(xch.sd) v(xch.sr) v(xch.vb)
op
let vgs = v(xch.vb) - v(xch.sd)
echo "vgs_v = $&vgs"
option method=trap
tran 12p $&t_end
meas tran vout_off avg v(vout) from=0 to=$&t_rf
meas tran vout_on avg v(vout) from=$&t_avg to=$&t_end
meas tran sd_off avg v(xch.sd) from=0 to=$&t_rf
meas tran sd_on avg v(xch.sd) from=$&t_avg to=$&t_end
meas tran sr_on avg v(xch.sr) from=$&t_avg to=$&t_end
let rise = 1000*(vout_on - vout_off)
let delta = 1000*(sd_on - sd_off)
let sd_sr = 1000*(sd_on - sr_on)
echo "rise_mv = $&rise"
echo "delta_mv = $&delta"
echo "sd_minus_sr_mv = $&sd_sr"
.endc
.end
