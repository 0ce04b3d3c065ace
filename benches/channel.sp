lundet channel: power-up search by the logic, then off, -30, -20 and -10 dBm at 4 GHz
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice
.include benches/sar_logic.inc

* TIMELINE
* Reset until 200 ns, search done near 8.9 us with RF off, then from 9.3 us three RF bursts, each
* ramped in over 20 ns from off, held 110 ns and followed by 30 ns off. Each reading is the mean of
* its burst's last 25 ns (100 carrier cycles).
.param f_rf = 4e9
.param t_reset = 200n
.param t_rf = 9.3u
.param t_level = 160n
.param t_burst = 130n
.param t_ramp = 20n
.param t_stop = {t_rf + 2*t_level + t_burst}
.param e30 = {2*sqrt(2*50*1e-3*10**(-30/10))}
.param e20 = {2*sqrt(2*50*1e-3*10**(-20/10))}
.param e10 = {2*sqrt(2*50*1e-3*10**(-10/10))}
.csparam t_end = {t_stop}
.csparam t_off_from = {t_rf - 100n}
.csparam t_off_to = {t_rf}
.csparam t_30_from = {t_rf + t_burst - 25n}
.csparam t_30_to = {t_rf + t_burst}
.csparam t_20_from = {t_rf + t_level + t_burst - 25n}
.csparam t_20_to = {t_rf + t_level + t_burst}
.csparam t_10_from = {t_rf + 2*t_level + t_burst - 25n}
.csparam t_10_to = {t_rf + 2*t_level + t_burst}

VDD vdd 0 {vdd}
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision done channel
CLOAD vout 0 2p

* RF SOURCE
* 50 ohm source, EMF twice the incident wave, off during the search
VENV env 0 PWL(0 0 {t_rf} 0 {t_rf + t_ramp} {e30} {t_rf + t_burst} {e30} {t_rf + t_burst + 1n} 0
+ {t_rf + t_level} 0 {t_rf + t_level + t_ramp} {e20} {t_rf + t_level + t_burst} {e20}
+ {t_rf + t_level + t_burst + 1n} 0
+ {t_rf + 2*t_level} 0 {t_rf + 2*t_level + t_ramp} {e10})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

* LOGIC
* the code comes from the search; the override stays low
VCLK clk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
VRST rst_n 0 PWL(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
VOVR ovr 0 0
VIN5 in5 0 0
VIN4 in4 0 0
VIN3 in3 0 0
VIN2 in2 0 0
VIN1 in1 0 0
VIN0 in0 0 0
XLOGIC clk rst_n ovr in5 in4 in3 in2 in1 in0 decision c5 c4 c3 c2 c1 c0 strobe done vdd 0 sar_logic

.control
* One transient holds the search and the RF levels, and the search needs long steps, so the step is
* left free at ngspice's default accuracy. That reads the rise 13 to 18% low or high by level, which
* the row, the least step between levels, does not feel; the rise row has its own bench.
option reltol=1e-3
save v(vout) v(vref) v(vdd) v(done)
tran 1n $&t_end

meas tran done_level find v(done) at=$&t_off_to
meas tran supply find v(vdd) at=$&t_off_to
meas tran v_off avg v(vout) from=$&t_off_from to=$&t_off_to
meas tran ref_off avg v(vref) from=$&t_off_from to=$&t_off_to
meas tran v_30 avg v(vout) from=$&t_30_from to=$&t_30_to
meas tran v_20 avg v(vout) from=$&t_20_from to=$&t_20_to
meas tran v_10 avg v(vout) from=$&t_10_from to=$&t_10_to
let offset = 1000*(v_off - ref_off)
let step_30 = 1000*(v_30 - v_off)
let step_20 = 1000*(v_20 - v_30)
let step_10 = 1000*(v_10 - v_20)
let step = step_30
if step_20 < step
  let step = step_20
end
if step_10 < step
  let step = step_10
end
echo "offset_mv = $&offset"

* a search that never finished leaves no figure
if done_level gt supply/2
  echo "min_step_mv = $&step"
end
.endc
.end
