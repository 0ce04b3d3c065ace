lundet model, channel at rest: operating point, tap and gain, trim ends and output noise
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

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
* A 1 V EMF makes a 0.5 V incident wave on 50 ohm
VAC emf 0 dc 0 ac 1
RSRC emf rfin 50

.control
* OPERATING POINT
op
echo "op_vout = $&v(vout)"
echo "op_vref = $&v(vref)"
echo "op_sd = $&v(xch.sd)"
echo "op_sr = $&v(xch.sr)"
echo "op_inp = $&v(xch.inp)"
echo "op_inn = $&v(xch.inn)"
echo "op_vb = $&v(xch.vb)"

* TAP AND CS GAIN
ac lin 11 1e9 6e9
let tap = 2*mag(v(xch.xcore.a))
let gain = 2*mag(v(xch.xcore.d))
let n = length(frequency)
let k = 0
while k < n
  let f_k = real(frequency[k])
  let tap_k = tap[k]
  let gain_k = gain[k]
  echo "ac $&f_k $&tap_k $&gain_k"
  let k = k + 1
end

* OUTPUT NOISE
* KLU breaks .noise, and the default solver is kept here.
noise v(vout) VAC dec 20 1 1g
setplot noise1
let density = onoise_spectrum
wrdata noise_vout.txt density

* TRIM ENDS
alter VC5 dc = 0
op
echo "op_vout_code0 = $&v(vout)"
alter VC5 dc = $&supply
alter VC4 dc = $&supply
alter VC3 dc = $&supply
alter VC2 dc = $&supply
alter VC1 dc = $&supply
alter VC0 dc = $&supply
op
echo "op_vout_code63 = $&v(vout)"
.endc
.end
