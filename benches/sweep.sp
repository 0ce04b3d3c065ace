lundet sweep: output against power, -40 to -8 dBm in 4 dB steps at 4 GHz
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

* STAIRCASES
* three short runs of three levels each, every run from the RF-off operating point; a level lasts
* 100 ns and ramps in over 5 ns, and its reading is the mean of its last 20 ns (80 carrier cycles)
.param f_rf = 4e9
.param p_first = -40
.param t_start = 10n
.param t_level = 100n
.param t_ramp = 5n
.param t_stop = {t_start + 3*t_level}
.csparam t_end = {t_stop}
.csparam t_first = {t_start}
.csparam t_width = {t_level}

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
* 50 ohm source; the envelope is the EMF's peak, twice the incident wave
.param e1 = {2*sqrt(0.1*10**(p_first/10))}
.param e2 = {2*sqrt(0.1*10**((p_first + 4)/10))}
.param e3 = {2*sqrt(0.1*10**((p_first + 8)/10))}
VENV env 0 PWL(0 0 {t_start} 0
+ {t_start + t_ramp} {e1} {t_start + 1*t_level} {e1}
+ {t_start + 1*t_level + t_ramp} {e2} {t_start + 2*t_level} {e2}
+ {t_start + 2*t_level + t_ramp} {e3})
BRF emf 0 V = v(env)*sin(2*pi*f_rf*time)
RSRC emf rfin 50

.control
* The 12 ps trapezoidal step cap is the rise bench's.
save v(vout)

* one reading a level, and the least step between neighbours
set previous = none
set least = 1e9
set levels = 0
foreach first -40 -28 -16
  alterparam p_first = $first
  reset
  option method=trap
  tran 12p $&t_end
  if $levels = 0
    meas tran vout_off avg v(vout) from=0 to=$&t_first
    echo "vout_off_v = $&vout_off"
  end
  foreach place 1 2 3
    let level = $first + 4*($place - 1)
    let read_to = t_first + $place*t_width
    let read_from = read_to - 20e-9
    meas tran vout_level avg v(vout) from=$&read_from to=$&read_to
    echo "level $&level dBm: vout $&vout_level V"
    if $levels > 0
      let step = 1000*(vout_level - $previous)
      if step < $least
        set least = "$&step"
      end
    end
    let counted = $levels + 1
    set levels = "$&counted"
    set previous = "$&vout_level"
  end
end

* a level that was not read leaves no figure
if $levels = 9
  echo "min_step_mv = $least"
end
.endc
.end
