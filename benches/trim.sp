lundet trim: power-up offset search by the logic, then codes at the pins
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice
.include benches/sar_logic.inc

* TIMELINE
* reset until 200 ns, 32 wait cycles, 6 bits of 9 cycles, done near 8.9 us;
* then codes 30 to 33 forced through the override, 300 ns each
.param t_reset = 200n
.param t_ovr = 9.3u
.param t_hold = 300n
.param t_stop = {t_ovr + 4*t_hold}
.csparam t_end = {t_stop}
.csparam t_pre_from = {t_reset + 2.9u}
.csparam t_pre_to = {t_reset + 3.15u}
.csparam t_post_from = {t_ovr - 250n}
.csparam t_post_to = {t_ovr}
.csparam t_code30 = {t_ovr + 1*t_hold}
.csparam t_code31 = {t_ovr + 2*t_hold}
.csparam t_code32 = {t_ovr + 3*t_hold}
.csparam t_code33 = {t_ovr + 4*t_hold}
.csparam t_read30 = {t_ovr + 1*t_hold - 100n}
.csparam t_read31 = {t_ovr + 2*t_hold - 100n}
.csparam t_read32 = {t_ovr + 3*t_hold - 100n}
.csparam t_read33 = {t_ovr + 4*t_hold - 100n}

VDD vdd 0 {vdd}
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision done channel
CLOAD vout 0 2p

* RF OFF
* the 50 ohm source stays connected with no EMF
RSRC rfin 0 50

* LOGIC
VCLK clk 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
VRST rst_n 0 PWL(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
VOVR ovr 0 PWL(0 0 {t_ovr} 0 {t_ovr + 1n} {vdd})
* code_in 30, 31, 32, 33 (011110, 011111, 100000, 100001)
VIN5 in5 0 PWL(0 0 {t_ovr + 2*t_hold} 0 {t_ovr + 2*t_hold + 1n} {vdd})
VIN4 in4 0 PWL(0 {vdd} {t_ovr + 2*t_hold} {vdd} {t_ovr + 2*t_hold + 1n} 0)
VIN3 in3 0 PWL(0 {vdd} {t_ovr + 2*t_hold} {vdd} {t_ovr + 2*t_hold + 1n} 0)
VIN2 in2 0 PWL(0 {vdd} {t_ovr + 2*t_hold} {vdd} {t_ovr + 2*t_hold + 1n} 0)
VIN1 in1 0 PWL(0 {vdd} {t_ovr + 2*t_hold} {vdd} {t_ovr + 2*t_hold + 1n} 0)
VIN0 in0 0 PWL(0 0 {t_ovr + t_hold} 0 {t_ovr + t_hold + 1n} {vdd} {t_ovr + 2*t_hold} {vdd} {t_ovr + 2*t_hold + 1n} 0 {t_ovr + 3*t_hold} 0 {t_ovr + 3*t_hold + 1n} {vdd})
XLOGIC clk rst_n ovr in5 in4 in3 in2 in1 in0 decision c5 c4 c3 c2 c1 c0 strobe done vdd 0 sar_logic

.control
save v(vout) v(vref) v(vdd) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done)
* a 10 ns step cap reads the offset after the search as a 1 ns cap does, within 4 uV at tt,
* with 40% of the points; the clock's edges and the latch set the steps that matter
tran 10n $&t_end

* offsets at the reset code (end of the wait) and after the search
let error = v(vout) - v(vref)
meas tran pre avg error from=$&t_pre_from to=$&t_pre_to
meas tran post avg error from=$&t_post_from to=$&t_post_to
meas tran done_level find v(done) at=$&t_post_to
meas tran supply find v(vdd) at=$&t_post_to

* final code from the DAC pins
meas tran b5 find v(c5) at=$&t_post_to
meas tran b4 find v(c4) at=$&t_post_to
meas tran b3 find v(c3) at=$&t_post_to
meas tran b2 find v(c2) at=$&t_post_to
meas tran b1 find v(c1) at=$&t_post_to
meas tran b0 find v(c0) at=$&t_post_to
let half = supply/2
let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)

* steps of one code through the LSB (30-31, 32-33) and MSB (31-32) transitions
meas tran v30 avg v(vout) from=$&t_read30 to=$&t_code30
meas tran v31 avg v(vout) from=$&t_read31 to=$&t_code31
meas tran v32 avg v(vout) from=$&t_read32 to=$&t_code32
meas tran v33 avg v(vout) from=$&t_read33 to=$&t_code33
let step_lsb_low = 1000*abs(v31 - v30)
let step_msb = 1000*abs(v32 - v31)
let step_lsb_high = 1000*abs(v33 - v32)
let step = step_msb
if step_lsb_low > step
  let step = step_lsb_low
end
if step_lsb_high > step
  let step = step_lsb_high
end
let pre_mv = 1000*pre
let post_mv = 1000*post
echo "final_code = $&code"
echo "step_msb_mv = $&step_msb"
echo "step_lsb_mv = $&step_lsb_high"

* a search that never finished leaves no offset figure
if done_level gt half
  echo "offset_pretrim_mv = $&pre_mv"
  echo "offset_mv = $&post_mv"
  echo "step_mv = $&step"
end
.endc
.end
