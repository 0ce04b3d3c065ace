lundet model, whole channel at 4 GHz: output at three levels for the model's check
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

.param f_rf = 4e9
.param p1 = -26
.param p2 = -18
.param p3 = -10
.param t_off = 20n
.param t_ramp = 5n
.param t_level = 200n
.param t_stop = {t_off + 3*t_level}
.csparam t_end = {t_stop}
.csparam t_first = {t_off}
.csparam t_step = {t_level}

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
.param a1 = {2*sqrt(0.1*10**(p1/10))}
.param a2 = {2*sqrt(0.1*10**(p2/10))}
.param a3 = {2*sqrt(0.1*10**(p3/10))}
VENV env 0 PWL(0 0 {t_off} 0
+ {t_off + t_ramp} {a1} {t_off + t_level} {a1}
+ {t_off + t_level + t_ramp} {a2} {t_off + 2*t_level} {a2}
+ {t_off + 2*t_level + t_ramp} {a3} {t_off + 3*t_level} {a3})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

.control
* The 12 ps trapezoidal step cap is the rise bench's. Each level is averaged over its last
* 10 ns, 40 whole cycles at 4 GHz, and over the 10 ns before them to show how far it has settled.
save v(vout)
option method=trap
tran 12p $&t_end
let k = 0
while k < 4
  let t_to = t_first + k*t_step
  let t_from = t_to - 10e-9
  let t_early = t_to - 20e-9
  meas tran vout_avg avg v(vout) from=$&t_from to=$&t_to
  meas tran vout_early avg v(vout) from=$&t_early to=$&t_from
  echo "level $&k $&vout_avg $&vout_early"
  let k = k + 1
end
.endc
.end
