lundet powerup: the search released 5 us after a 10 us supply ramp reaches 1.08 V, RF off
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice
.include benches/sar_logic.inc

* TIMELINE
* VDD enters its range at 1.08 V, 10 us at the slow corners and earlier where the ramp ends higher.
* CAL_DONE rises 86 cycles after RST_N, and the offset is read 20 us later, once the bias has
* had 35 us to settle at every corner.
.param t_ramp = 10u
.param t_range = {t_ramp*1.08/vdd}
.param t_wait = 5u
.param t_release = {t_range + t_wait}
.csparam t_end = {t_release + 30u}
.csparam t_read = {t_release + 29.5u}
.csparam t_last = {t_release + 29.99u}
.csparam t_pre_from = {t_release + 2.9u}
.csparam t_pre_to = {t_release + 3.15u}
.csparam t_ramp_end = {t_ramp}
.csparam t_released = {t_release}

* SUPPLY
* No operating point: the transient starts with every node at 0 V.
Vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision done channel
CLOAD vout 0 2p

* RF OFF
RSRC rfin 0 50

* LOGIC
VCLK clk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
VRST rst_n 0 PWL(0 0 {t_release} 0 {t_release + 1n} {vdd})
VOVR ovr 0 0
VIN5 in5 0 0
VIN4 in4 0 0
VIN3 in3 0 0
VIN2 in2 0 0
VIN1 in1 0 0
VIN0 in0 0 0
XLOGIC clk rst_n ovr in5 in4 in3 in2 in1 in0 decision c5 c4 c3 c2 c1 c0 strobe done vdd 0 sar_logic

.control
save v(vout) v(vref) v(vdd) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done)
* the trim bench's 10 ns step cap
tran 10n $&t_end uic

let error = v(vout) - v(vref)
meas tran pre avg error from=$&t_pre_from to=$&t_pre_to
meas tran post avg error from=$&t_read to=$&t_last
meas tran done_level find v(done) at=$&t_last
meas tran supply find v(vdd) at=$&t_last

* FINAL CODE
meas tran b5 find v(c5) at=$&t_last
meas tran b4 find v(c4) at=$&t_last
meas tran b3 find v(c3) at=$&t_last
meas tran b2 find v(c2) at=$&t_last
meas tran b1 find v(c1) at=$&t_last
meas tran b0 find v(c0) at=$&t_last
let half = supply/2
let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let pre_mv = 1000*pre
let post_mv = 1000*post
let release_us = ($&t_released - $&t_ramp_end)*1e6
echo "release_after_ramp_us = $&release_us"
echo "final_code = $&code"
echo "offset_pretrim_mv = $&pre_mv"

* a search that never finished leaves no offset figure
if done_level gt half
  echo "offset_mv = $&post_mv"
end
.endc
.end
