bias start-up from a 10 us supply ramp, judged against the live operating point
.include cells/bias_ref.spice
.include cells/det_core.spice

* SUPPLY
* The op uses the DC value and the transient ramps from zero.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xbias itail ioa idac vb vcm vdd 0 bias_ref

* NEXT STAGES
* D sits at VDD in DC because nothing but RL reaches it, which is harmless since Cc is a linear MIM.
Xdet d vb itail sd sr vdd 0 det_core
XRL vdd d 0 rppd w=8u l=8.326u                         ; one unit of the CS stage's RL
XMopamp ioa ioa vdd vdd sg13_lv_pmos w=16u l=1u ng=2  ; op-amp bias diode
XMdac idac idac vdd vdd sg13_lv_pmos w=25.5u l=50u ng=17 ; trim DAC reference
XCvb vb 0 cparasitic c=50f
XCvcm vcm 0 cparasitic c=50f

* FEEDBACK NETWORK
* The op-amp's nodes follow the supply at the channel's operating point at tt with code 100000,
* as fractions of VDD, which move by 0.012 VDD at most over the corners and crossings.
Xfb sd sr inp inn out vcm 0 fbnet
EINP inp 0 supply 0 0.2443
EINN inn 0 supply 0 0.2443
EOUT out 0 supply 0 0.2993

* REFERENCE
* Seeding the live state lets the op find the beta multiplier's working
* point even where the start-up branch is broken.
.nodeset v(xbias.xcore.nbias)=0.4 v(xbias.pbias)={vdd-0.6}

.control
op
let reference = @n.xbias.xcore.xmlong.nsg13_lv_nmos[ids]

save @n.xbias.xcore.xmlong.nsg13_lv_nmos[ids] @n.xbias.xcore.xmkick.nsg13_lv_nmos[ids] vdd
tran 10n 20u 0 20n
let bias = @n.xbias.xcore.xmlong.nsg13_lv_nmos[ids]
let kick = @n.xbias.xcore.xmkick.nsg13_lv_nmos[ids]
let last = length(bias) - 1
let final = bias[last]
let kick_final = abs(kick[last])
let reference = op1.reference
let ratio = final/reference
let kick_pct = 100*kick_final/abs(reference)
let reference_ua = reference*1e6
let final_ua = final*1e6
echo "reference_ua = $&reference_ua"
echo "final_ua = $&final_ua"
echo "kick_pct = $&kick_pct"

* JUDGEMENT
let start = 20
if ratio > 0.8
  if ratio < 1.2
    if kick_pct < 1
      let error = abs(bias/final - 1)
      meas tran entered when error=0.02 cross=last
      let start = (entered - 10e-6)*1e6
      if start < 0
        let start = 0
      end
    end
  end
end
echo "start_us = $&start"
.endc
.end
