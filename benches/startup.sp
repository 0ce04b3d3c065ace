bias start-up from a 10 us supply ramp, judged against the live operating point
.include cells/bias_ref.spice

* SUPPLY
* The op uses the DC value and the transient ramps from zero.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Rsupply supply vdd 2

Xbias itail ioa idac vb vcm vdd 0 bias_ref

* NEXT STAGES
XMtailin itail itail 0 0 sg13_lv_nmos w=24u l=6u ng=4   ; det_core mirror, 1:4
XMtail sd itail 0 0 sg13_lv_nmos w=96u l=6u ng=16
XMpair vdd vb sd 0 sg13_lv_nmos w=6u l=0.75u ng=2      ; MD2
XMpairb vdd vb sd 0 sg13_lv_nmos w=18u l=0.75u ng=6     ; MD1 through Rg
XMrep vdd vb sr 0 sg13_lv_nmos w=48u l=0.75u ng=16      ; MR1 and MR2
XMtailr sr itail 0 0 sg13_lv_nmos w=192u l=6u ng=32
XMopamp ioa ioa vdd vdd sg13_lv_pmos w=16u l=1u ng=2  ; op-amp bias diode
XMdac idac idac vdd vdd sg13_lv_pmos w=12.75u l=50u ng=17 ; trim DAC reference
XCvb vb 0 cparasitic c=50f
XCvcm vcm 0 cparasitic c=50f
XCsd sd 0 cap_cmim w=20u l=20u
XCsr sr 0 cap_cmim w=20u l=20u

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
