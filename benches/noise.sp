lundet noise: sigma of a 10 us average at VOUT, beside the -26 dBm rise
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

.param f_rf = 4e9
.param p_dbm = -26
.param v_inc = {sqrt(2*50*1e-3*10**(p_dbm/10))}
.param t_on = 20n
.param t_ramp = 20n
.param t_stop = 300n
.csparam t_end = {t_stop}
.csparam t_rf = {t_on}
.csparam t_avg = {t_stop - 25n}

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
* VAC is the noise analysis's input; it adds nothing to the transient
VENV env 0 PWL(0 0 {t_on} 0 {t_on + t_ramp} {2*v_inc})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
VAC emf src dc 0 ac 1
RSRC src rfin 50

.control
* OUTPUT NOISE OF A 10 US AVERAGE
* The boxcar average has |H(f)|^2 = sinc^2(pi f T). The noise analysis runs first, before any save
* list, so that it keeps every vector, and its last argument keeps each device's spectrum for
* lundet.noise.
noise v(vout) VAC dec 20 1 1g 1
setplot noise1
set wr_vecnames
wrdata noise_devices.txt all
let f = frequency
let n = length(f)
let x = pi*f*10e-6
let g = onoise_spectrum^2*(sin(x)/x)^2
let df = f[1,n-1] - f[0,n-2]
let area = 0.5*(g[1,n-1] + g[0,n-2])*df
let from_1k = area*(f[0,n-2] ge 1e3)
let sigma_1hz = 1000*sqrt(mean(area)*length(area))
let sigma_1khz = 1000*sqrt(mean(from_1k)*length(from_1k))
echo "sigma_1hz_mv = $&sigma_1hz"
echo "sigma_1khz_mv = $&sigma_1khz"
set sigma_1hz = "$&sigma_1hz"
set sigma_1khz = "$&sigma_1khz"

* RISE AT -26 DBM
* The 12 ps trapezoidal step cap is the rise bench's.
save v(vout)
option method=trap
tran 12p $&t_end
meas tran vout_off avg v(vout) from=0 to=$&t_rf
meas tran vout_on avg v(vout) from=$&t_avg to=$&t_end
let signal = 1000*(vout_on - vout_off)
echo "rise_m26dbm_mv = $&signal"
let share_1hz = 300*$sigma_1hz/signal
let share_1khz = 300*$sigma_1khz/signal
echo "three_sigma_1hz_pct = $&share_1hz"
echo "three_sigma_1khz_pct = $&share_1khz"
.endc
.end
