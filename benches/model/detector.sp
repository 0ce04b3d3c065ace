lundet model, detector: the pair's mean shift against RF amplitude at 4 GHz, and its source resistance
.include cells/rfcore.spice
.include cells/bias_ref.spice

.param f_rf = 4e9
.param v_inp = 0.29
.param v_inn = 0.29
.param v_out = 0.4
.param p1 = -26
.param p2 = -22
.param p3 = -18
.param p4 = -15
.param p5 = -12
.param p6 = -10
.param p7 = -8
.param p8 = -6
.param t_off = 10n
.param t_ramp = 3n
.param t_level = 60n
.param t_stop = {t_off + 8*t_level}
.csparam t_end = {t_stop}
.csparam t_first = {t_off}
.csparam t_step = {t_level}

VDD vdd 0 {vdd}
XL rfin b inductor
XCORE rfin b vb itail sd sr vdd 0 rfcore
XBIAS itail ioa idac vb vcm vdd 0 bias_ref

* NEXT STAGES
* The op-amp holds INP, INN and OUT at their operating values. Each 1 H choke carries the load
* current of the channel's operating point and opens for anything faster than 100 us, so SD and
* SR give their open-circuit shift.
XFB sd_load sr_load inp inn out vcm 0 fbnet
LSD sd sd_load 1
LSR sr sr_load 1
VINP inp 0 {v_inp}
VINN inn 0 {v_inn}
VOUT out 0 {v_out}
XMopamp ioa ioa vdd vdd sg13_lv_pmos w=16u l=1u ng=2         ; op-amp bias diode
XMdac idac idac vdd vdd sg13_lv_pmos w=5.1u l=10u ng=17    ; trim DAC reference

* WIRE LOADS
XWB b 0 cparasitic c=15f
XWSD sd 0 cparasitic c=8f
XWSR sr 0 cparasitic c=8f
XWITAIL itail 0 cparasitic c=10f
XWVB vb 0 cparasitic c=15f
XWVCM vcm 0 cparasitic c=20f

* TEST CURRENTS
ISD 0 sd dc 0 ac 1
ISR 0 sr dc 0 ac 0

* RF SOURCE
* Eight levels, each ramped in and held; the incident wave is half the EMF
.param a1 = {2*sqrt(0.1*10**(p1/10))}
.param a2 = {2*sqrt(0.1*10**(p2/10))}
.param a3 = {2*sqrt(0.1*10**(p3/10))}
.param a4 = {2*sqrt(0.1*10**(p4/10))}
.param a5 = {2*sqrt(0.1*10**(p5/10))}
.param a6 = {2*sqrt(0.1*10**(p6/10))}
.param a7 = {2*sqrt(0.1*10**(p7/10))}
.param a8 = {2*sqrt(0.1*10**(p8/10))}
VENV env 0 PWL(0 0 {t_off} 0
+ {t_off + t_ramp} {a1} {t_off + t_level} {a1}
+ {t_off + t_level + t_ramp} {a2} {t_off + 2*t_level} {a2}
+ {t_off + 2*t_level + t_ramp} {a3} {t_off + 3*t_level} {a3}
+ {t_off + 3*t_level + t_ramp} {a4} {t_off + 4*t_level} {a4}
+ {t_off + 4*t_level + t_ramp} {a5} {t_off + 5*t_level} {a5}
+ {t_off + 5*t_level + t_ramp} {a6} {t_off + 6*t_level} {a6}
+ {t_off + 6*t_level + t_ramp} {a7} {t_off + 7*t_level} {a7}
+ {t_off + 7*t_level + t_ramp} {a8} {t_off + 8*t_level} {a8})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

.control
* OPERATING POINT AND LOAD CURRENTS
op
echo "op_sd = $&v(sd)"
echo "op_sr = $&v(sr)"
let isd = lsd#branch
let isr = lsr#branch
echo "op_isd = $&isd"
echo "op_isr = $&isr"

* SOURCE RESISTANCES
ac lin 1 100k 100k
let rsd = real(v(sd))
echo "rs_sd = $&rsd"
alter ISD ac = 0
alter ISR ac = 1
ac lin 1 100k 100k
let rsr = real(v(sr))
echo "rs_sr = $&rsr"

* MEAN SHIFT AT EACH LEVEL
* The 12 ps trapezoidal step cap is the rise bench's. Each level is averaged over its last
* 6 ns, 24 whole cycles at 4 GHz, and over the 6 ns before them to show how far it has settled.
save v(sd) v(sr)
option method=trap
tran 12p $&t_end
let k = 0
while k < 9
  let t_to = t_first + k*t_step
  let t_from = t_to - 6e-9
  let t_early = t_to - 12e-9
  meas tran sd_avg avg v(sd) from=$&t_from to=$&t_to
  meas tran sr_avg avg v(sr) from=$&t_from to=$&t_to
  meas tran sd_early avg v(sd) from=$&t_early to=$&t_from
  meas tran sr_early avg v(sr) from=$&t_early to=$&t_from
  echo "level $&k $&sd_avg $&sr_avg $&sd_early $&sr_early"
  let k = k + 1
end
.endc
.end
