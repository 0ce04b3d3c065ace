lundet settle: output settling after a step from -40 to -15 dBm at 4 GHz
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

.param f_rf = 4e9
.param v_low = {sqrt(2*50*1e-3*10**(-40/10))}
.param v_high = {sqrt(2*50*1e-3*10**(-15/10))}
.param t_step = 150n
.param t_stop = 850n
.csparam t_end = {t_stop}
.csparam t_jump = {t_step}
.csparam t_before = {t_step - 40n}
.csparam t_final = {t_stop - 100n}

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
* -40 dBm ramped in from the RF-off state, then a 1 ns step to -15 dBm
VENV env 0 PWL(0 0 10n 0 30n {2*v_low} {t_step} {2*v_low} {t_step + 1n} {2*v_high})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

.control
* The 12 ps trapezoidal step cap is the rise bench's.
save v(vout)
option method=trap
tran 12p $&t_end

* Final value from the last 100 ns of a 700 ns record after the step, 9 time constants at the
* 77 ns that 2% in 300 ns allows. A 200 ns time constant still reads about 600 ns here.
meas tran vout_before avg v(vout) from=$&t_before to=$&t_jump
meas tran vout_final avg v(vout) from=$&t_final to=$&t_end
let band = 0.02*abs(vout_final - vout_before)
let outside = abs(v(vout) - vout_final) - band
meas tran t_in when outside=0 cross=last
let settle = 1e9*(t_in - t_jump)
let step_mv = 1000*(vout_final - vout_before)
echo "step_mv = $&step_mv"
echo "settle_ns = $&settle"
.endc
.end
