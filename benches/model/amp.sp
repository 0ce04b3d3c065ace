lundet model, difference amplifier: output against the pair's open-circuit source voltages
.include cells/bias_ref.spice

.param v_sd = 0.28
.param v_sr = 0.28
.param rs_sd = 1.6k
.param rs_sr = 1.6k

VDD vdd 0 {vdd}
XFB sd sr inp inn vout vcm 0 fbnet
XOA inp inn vout ioa vdd 0 opamp
XDAC c5 c4 c3 c2 c1 c0 done inn idac vdd 0 trim_dac
XBIAS itail ioa idac vb vcm vdd 0 bias_ref
CLOAD vout 0 2p

* PAIR AS ITS THEVENIN SOURCE
VSD sd_open 0 dc {v_sd} ac 0
RSD sd_open sd {rs_sd}
VSR sr_open 0 dc {v_sr} ac 0
RSR sr_open sr {rs_sr}

* CODE 100000, SEARCH DONE
VC5 c5 0 {vdd}
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VDONE done 0 {vdd}

* BIAS LOADS
XMtailin itail itail 0 0 sg13_lv_nmos w=24u l=6u ng=4      ; det_core mirror

* WIRE LOADS
XWSD sd 0 cparasitic c=8f
XWSR sr 0 cparasitic c=8f
XWINP inp 0 cparasitic c=5f
XWINN inn 0 cparasitic c=8f
XWOUT vout 0 cparasitic c=20f
XWREF vcm 0 cparasitic c=20f

.control
* Each gain is the small-signal slope at the operating point, taken at 1 Hz where every capacitor
* is open. A dc sweep 1 mV either side read gain_sd 9.5 % high at fast, where its first point
* settled 0.9 mV of VOUT away from an op at the same input.
op
let vout_mid = v(vout)
echo "op_vout = $&vout_mid"
alter VSD acmag = 1
ac lin 1 1 1
let gain_sd = real(v(vout))
echo "gain_sd = $&gain_sd"
alter VSD acmag = 0
alter VSR acmag = 1
ac lin 1 1 1
let gain_sr = real(v(vout))
echo "gain_sr = $&gain_sr"
.endc
.end
