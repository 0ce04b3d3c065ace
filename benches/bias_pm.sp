bias level loop gain, Middlebrook double injection at the level amplifier's output
.include cells/det_core.spice

VDD vdd 0 {vdd}
Xcore itail ioa idac vb vcm level tap force otatail pbias vdd 0 bias_core
Xlevel level tap amp otatail pbias vdd 0 level_amp

* NEXT STAGES
* D sits at VDD in DC because nothing but RL reaches it, which is harmless since Cc is a linear MIM.
Xdet d vb itail sd sr vdd 0 det_core
XRL vdd d 0 rppd w=8u l=8.326u                         ; one unit of the CS stage's RL
XMopamp ioa ioa vdd vdd sg13_lv_pmos w=16u l=1u ng=2    ; op-amp bias diode
XMdac idac idac vdd vdd sg13_lv_pmos w=5.1u l=10u ng=17 ; trim DAC reference
XCvb vb 0 cparasitic c=50f
XCvcm vcm 0 cparasitic c=50f

* FEEDBACK NETWORK
* The op-amp's nodes are held at the channel's operating point at tt with code 100000, as
* fractions of VDD, which move by 0.012 VDD at most over the corners and crossings.
Xfb sd sr inp inn out vcm 0 fbnet
VINP inp 0 {0.2443*vdd}
VINN inn 0 {0.2443*vdd}
VOUT out 0 {0.2993*vdd}
.nodeset v(xcore.nbias)=0.4 v(pbias)={vdd-0.6}

* LOOP BREAK
* The series source and the shunt current source sit between the amplifier's output, with its
* compensation capacitor, and the gates that it drives, so both sides keep their real impedances.
Vinj force amp dc 0 ac 1
Iinj 0 force dc 0 ac 0

.control
op
let level_v = v(level)
let tap_v = v(tap)
echo "level_v = $&level_v"
echo "tap_v = $&tap_v"

ac dec 40 1 10g
let tv = -v(amp)/v(force)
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
let dc_gain = 20*log10(loopmag[0])
echo "loop_dc_gain_db = $&dc_gain"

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
  let fc_khz = fc/1e3
  echo "pm_deg = $&pm"
  echo "fc_khz = $&fc_khz"
else
  echo "ERROR: the loop gain never crosses unity, so no phase margin is printed"
end
.endc
.end
