lundet power: supply power, output headroom and the CS stage's headroom with -10 dBm at 4 and 1 GHz
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

.param f_rf = 4e9
.param p_dbm = -10
.param v_inc = {sqrt(2*50*1e-3*10**(p_dbm/10))}
.param t_on = 20n
.param t_ramp = 20n
.param t_stop = 300n
.csparam t_end = {t_stop}
.csparam t_avg = {t_stop - 25n}
.csparam t_idd = {t_stop - 50n}
.csparam supply = {vdd}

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
VENV env 0 PWL(0 0 {t_on} 0 {t_on + t_ramp} {2*v_inc})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

* VDSAT PROBE
* One finger of XM1 alone, set to XM1's operating point once it is known, because the drawn
* core's devices cannot be probed by name.
XPROBE probe_d probe_g 0 0 sg13_lv_nmos w=3.3u l=0.13u
VPROBED probe_d 0 0
VPROBEG probe_g 0 0

.control
* CS STAGE AT REST
op
let d_dc = v(xch.xcore.d)
let a_dc = v(xch.xcore.a)
echo "d_dc_v = $&d_dc"
alter VPROBED dc = $&d_dc
alter VPROBEG dc = $&a_dc
op
let vdsat = @n.xprobe.nsg13_lv_nmos[vdss]
echo "xm1_vdsat_v = $&vdsat"
set vdsat = "$&vdsat"

* The 12 ps trapezoidal step cap is the rise bench's.
save v(vout) i(vdd) v(xch.xcore.d)

* supply power and the top of the range at 4 GHz
option method=trap
tran 12p $&t_end
meas tran idd avg i(vdd) from=$&t_idd to=$&t_end
meas tran vout_4g avg v(vout) from=$&t_avg to=$&t_end
let power = -1000*idd*supply
echo "power_mw = $&power"
echo "vout_m10dbm_4ghz_v = $&vout_4g"
set vout_4ghz = "$&vout_4g"

* the tap and gain are highest at the low end of the band
alterparam f_rf = 1e9
reset
* reset drops the trapezoidal option, so this run steps by the configuration's gear, capped at
* 24 ps, 41 a 1 GHz period
tran 24p $&t_end
meas tran vout_1g avg v(vout) from=$&t_avg to=$&t_end
meas tran d_min min v(xch.xcore.d) from=$&t_avg to=$&t_end
echo "vout_m10dbm_1ghz_v = $&vout_1g"
echo "d_min_1ghz_v = $&d_min"
let cs_headroom = 1000*(d_min - $vdsat)
echo "cs_headroom_mv = $&cs_headroom"
let top = vout_1g
if $vout_4ghz > vout_1g
  let top = $vout_4ghz
end
let headroom = 1000*(supply - 0.15 - top)
echo "headroom_mv = $&headroom"
.endc
.end
