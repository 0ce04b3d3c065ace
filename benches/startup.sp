lundet startup: every bias output of the whole channel from a 10 us supply ramp, search held in reset
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

* SUPPLY
* The op uses the DC value and the transient ramps from zero.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision done channel
CLOAD vout 0 2p
RSRC rfin 0 50

* RESET CODE
* Kit buffers on the ramping supply hold the pins as the search does while RST_N is low:
* code 100000, STROBE and CAL_DONE low.
Xbuffer5 c5 vdd vdd 0 sg13g2_buf_1
Xbuffer4 c4 0 vdd 0 sg13g2_buf_1
Xbuffer3 c3 0 vdd 0 sg13g2_buf_1
Xbuffer2 c2 0 vdd 0 sg13g2_buf_1
Xbuffer1 c1 0 vdd 0 sg13g2_buf_1
Xbuffer0 c0 0 vdd 0 sg13g2_buf_1
Xstrobe strobe 0 vdd 0 sg13g2_buf_2
Xdone done 0 vdd 0 sg13g2_buf_1

* REFERENCE
* Seeding the live state lets the op find the beta multiplier's working
* point even where the start-up branch is broken.
.nodeset v(xch.xbias.xcore.nbias)=0.4 v(xch.xbias.pbias)={vdd-0.6}

.control
op
let core_ref = @n.xch.xbias.xcore.xmlong.nsg13_lv_nmos[ids]
let itail_ref = @n.xch.xbias.xcore.xmtail.nsg13_lv_pmos[ids]
let ioa_ref = @n.xch.xbias.xcore.xmopampcasc.nsg13_lv_nmos[ids]
let idac_ref = @n.xch.xbias.xcore.xmdaccasc.nsg13_lv_nmos[ids]
let dacref_ref = @n.xch.xdac.xmref.nsg13_lv_pmos[ids]
let vb_ref = v(xch.vb)
let vref_ref = v(vref)

save @n.xch.xbias.xcore.xmlong.nsg13_lv_nmos[ids] @n.xch.xbias.xcore.xmkick.nsg13_lv_nmos[ids]
save @n.xch.xbias.xcore.xmtail.nsg13_lv_pmos[ids] @n.xch.xbias.xcore.xmopampcasc.nsg13_lv_nmos[ids]
save @n.xch.xbias.xcore.xmdaccasc.nsg13_lv_nmos[ids] @n.xch.xdac.xmref.nsg13_lv_pmos[ids]
save v(xch.vb) v(vref) v(vdd)
tran 20n 40u 0 50n

* ERRORS AGAINST THE OPERATING POINT
let e_core = abs(@n.xch.xbias.xcore.xmlong.nsg13_lv_nmos[ids]/op1.core_ref - 1)
let e_itail = abs(@n.xch.xbias.xcore.xmtail.nsg13_lv_pmos[ids]/op1.itail_ref - 1)
let e_ioa = abs(@n.xch.xbias.xcore.xmopampcasc.nsg13_lv_nmos[ids]/op1.ioa_ref - 1)
let e_idac = abs(@n.xch.xbias.xcore.xmdaccasc.nsg13_lv_nmos[ids]/op1.idac_ref - 1)
let e_dacref = abs(@n.xch.xdac.xmref.nsg13_lv_pmos[ids]/op1.dacref_ref - 1)
let e_vb = abs(v(xch.vb)/op1.vb_ref - 1)
let e_vref = abs(v(vref)/op1.vref_ref - 1)
let kick = @n.xch.xbias.xcore.xmkick.nsg13_lv_nmos[ids]
let last = length(e_core) - 1
let kick_pct = 100*abs(kick[last]/op1.core_ref)
let dacref_ua = 1e6*op1.dacref_ref
echo "kick_pct = $&kick_pct"
echo "dac_reference_ua = $&dacref_ua"

* START OF EACH OUTPUT
* An output starts when it last enters 2% of its operating value, counted from the end of the
* ramp, so one that settles during the ramp reads negative and one still outside at 40 us reads
* 30 us. The row takes the latest, at zero or above.
let cap = 30
let t_core = cap
if e_core[last] < 0.02
  meas tran entered when e_core=0.02 cross=last
  let t_core = (entered - 10e-6)*1e6
end
let t_itail = cap
if e_itail[last] < 0.02
  meas tran entered when e_itail=0.02 cross=last
  let t_itail = (entered - 10e-6)*1e6
end
let t_ioa = cap
if e_ioa[last] < 0.02
  meas tran entered when e_ioa=0.02 cross=last
  let t_ioa = (entered - 10e-6)*1e6
end
let t_idac = cap
if e_idac[last] < 0.02
  meas tran entered when e_idac=0.02 cross=last
  let t_idac = (entered - 10e-6)*1e6
end
let t_dacref = cap
if e_dacref[last] < 0.02
  meas tran entered when e_dacref=0.02 cross=last
  let t_dacref = (entered - 10e-6)*1e6
end
let t_vb = cap
if e_vb[last] < 0.02
  meas tran entered when e_vb=0.02 cross=last
  let t_vb = (entered - 10e-6)*1e6
end
let t_vref = cap
if e_vref[last] < 0.02
  meas tran entered when e_vref=0.02 cross=last
  let t_vref = (entered - 10e-6)*1e6
end
let start = t_core
if t_itail > start
  let start = t_itail
end
if t_ioa > start
  let start = t_ioa
end
if t_idac > start
  let start = t_idac
end
if t_dacref > start
  let start = t_dacref
end
if t_vb > start
  let start = t_vb
end
if t_vref > start
  let start = t_vref
end
if start < 0
  let start = 0
end
echo "core_us = $&t_core"
echo "itail_us = $&t_itail"
echo "ioa_us = $&t_ioa"
echo "idac_us = $&t_idac"
echo "dac_reference_us = $&t_dacref"
echo "vb_us = $&t_vb"
echo "vref_us = $&t_vref"

* JUDGEMENT
* The start-up branch must be off once the bias runs.
if kick_pct < 1
  echo "start_us = $&start"
end
.endc
.end
