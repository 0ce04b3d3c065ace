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
* One finger of XM1 alone, its gate and drain copied from A and D, because the drawn core's
* devices cannot be probed by name. The copies are controlled sources, so the probe draws nothing
* from the channel.
XPROBE probe_d probe_g 0 0 sg13_lv_nmos w=3.3u l=0.13u
EPROBED probe_d 0 xch.xcore.d 0 1
EPROBEG probe_g 0 xch.xcore.a 0 1

.control
* CS STAGE AT REST
op
let d_dc = v(xch.xcore.d)
echo "d_dc_v = $&d_dc"
let vdsat = @n.xprobe.nsg13_lv_nmos[vdss]
echo "xm1_vdsat_v = $&vdsat"

* The 12 ps trapezoidal step cap is the rise bench's. The probe is grounded through this run, which
* needs no Vdsat, so that it stays out of the run's steps and convergence.
save v(vout) i(vdd) v(xch.xcore.d)
alter EPROBED gain = 0
alter EPROBEG gain = 0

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
* 24 ps, 41 a 1 GHz period. It also empties the save list and puts the probe's gains back to one.
save v(vout) v(xch.xcore.d) @n.xprobe.nsg13_lv_nmos[vdss]
tran 24p $&t_end
meas tran vout_1g avg v(vout) from=$&t_avg to=$&t_end
meas tran d_min min v(xch.xcore.d) from=$&t_avg to=$&t_end
echo "vout_m10dbm_1ghz_v = $&vout_1g"
echo "d_min_1ghz_v = $&d_min"

* CS STAGE AT ITS LEAST HEADROOM
* A window outside the run reads 0 at time 0 without failing, so the least point's time and the
* run's own end are checked before the figure is printed.
let margin = 1000*(v(xch.xcore.d) - @n.xprobe.nsg13_lv_nmos[vdss])
meas tran cs_headroom min margin from=$&t_avg to=$&t_end
meas tran t_least min_at margin from=$&t_avg to=$&t_end
meas tran vdsat_least find @n.xprobe.nsg13_lv_nmos[vdss] at=$&t_least
let t_last = time[length(time) - 1]
let found = 0
if t_last >= t_end and t_least >= t_avg and t_least <= t_end and vdsat_least > 0
  let found = 1
end
if found
  echo "cs_headroom_mv = $&cs_headroom"
  echo "xm1_vdsat_1ghz_v = $&vdsat_least"
else
  echo "ERROR: XM1's least headroom at 1 GHz was not measured"
end
let top = vout_1g
if $vout_4ghz > vout_1g
  let top = $vout_4ghz
end
let headroom = 1000*(supply - 0.15 - top)
echo "headroom_mv = $&headroom"
.endc
.end
