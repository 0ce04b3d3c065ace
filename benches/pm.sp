output amplifier loop gain, Middlebrook double injection at the op-amp output
.include cells/bias_ref.spice

VDD vdd 0 {vdd}
Xbias itail ioa idac vb vcm vdd 0 bias_ref

* BIAS LOADS
XMtail itail itail 0 0 sg13_lv_nmos w=24u l=6u ng=4
XMdac idac idac vdd vdd sg13_lv_pmos w=5.1u l=10u ng=17
XCvb vb 0 cparasitic c=50f

* DETECTOR NODES
* SD and SR at their DC level, near VB's level node, behind the pair's own source resistance
VSD sdsrc 0 {7*vdd/30 + 0.01}
VSR srsrc 0 {7*vdd/30 + 0.01}
RSD sdsrc sd 1.9k
RSR srsrc sr 0.45k                    ; the replica, four times the pair, has a quarter of its source resistance

* AMPLIFIER AND FEEDBACK
Xamp inp inn amp ioa vdd 0 opamp
Xfb sd sr inp inn out vcm 0 fbnet
XCdac inn 0 cparasitic c=100f                 ; trim DAC output
XCadc out 0 cap_cmim w=36.5u l=36.5u          ; 2 pF of the chip's ADC
XCcmp out 0 cparasitic c=50f                  ; comparator input

* LOOP BREAK
* The series source and the shunt current source sit between the op-amp
* output and its load, so both sides keep their real impedances.
Vinj out amp dc 0 ac 1
Iinj 0 out dc 0 ac 0

.control
ac dec 40 1 10g
let tv = -v(amp)/v(out)
let gain = v(amp)/(v(inp) - v(inn))
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 1 10g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loopmag = mag(loop)
let loopphase = 180/pi*cph(loop)
let freq = real(frequency)

* FIRST UNITY CROSSING
let n = length(loopmag)
let k = 0
let found = 0
while k < n - 1
  if loopmag[k] >= 1
    if loopmag[k+1] < 1
      let found = 1
      break
    end
  end
  let k = k + 1
end

if found = 1
  let x = (log(loopmag[k]))/(log(loopmag[k]) - log(loopmag[k+1]))
  let fc = freq[k]*exp(x*log(freq[k+1]/freq[k]))
  let phase = loopphase[k] + x*(loopphase[k+1] - loopphase[k])
  let pm = 180 + phase
  let fc_mhz = fc/1e6
  echo "pm_deg = $&pm"
  echo "fc_mhz = $&fc_mhz"
else
  echo "ERROR: the loop gain never crosses unity, so no phase margin is printed"
end

* OPEN-LOOP GAIN OF THE LOADED OP-AMP
* gbw_mhz is |A| times f at 1 MHz, on the -20 dB/decade slope.
let again = mag(ac1.gain)
let dc_gain = 20*log10(again[0])
echo "dc_gain_db = $&dc_gain"
let k = 0
while freq[k] < 1e6
  let k = k + 1
end
let x = log(1e6/freq[k-1])/log(freq[k]/freq[k-1])
let gbw = 1e6*exp(log(again[k-1]) + x*(log(again[k]) - log(again[k-1])))
let gbw_mhz = gbw/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
