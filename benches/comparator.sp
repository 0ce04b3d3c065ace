lundet comparator: offset by bisection, decision time at 0.5 mV overdrive

VDD vdd 0 {vdd}

* INPUT SOURCES
* INP sits behind the op-amp's low output resistance and its 2 pF load, INN behind the
* reference divider's 20 kohm. VDIFF steps between the two strobes of a run.
VCM cm 0 {vdd/3}
VDIFF drive cm PWL(0 0 1u 0)
ROUT drive inp 100
XCLOAD inp 0 cap_cmim w=36.5u l=36.5u        ; 2 pF of the chip's ADC
XWINP inp 0 cparasitic c=20f
XRREF cm inn 0 rppd w=0.5u l=38.9u           ; 20 kohm
XWINN inn 0 cparasitic c=20f

* STROBE
* 100 ns high from 50 ns and again from 950 ns, as in the search, through the logic's strobe buffer
VCLK clkin 0 PULSE(0 {vdd} 50n 50p 50p 100n 900n)
XBUF strobe clkin vdd 0 sg13g2_buf_2
XWSTROBE strobe 0 cparasitic c=5f

* COMPARATOR AND ITS LOAD
XCMP inp inn strobe decision vdd 0 comparator
XWDEC decision 0 cparasitic c=5f
XLOAD sampled decision vdd 0 sg13g2_buf_1

* The symmetric SR latch has a metastable operating point, and starting from it the transient
* stopped on a too-small time step at the first strobe (ff, seed 6). The latch starts low instead.
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}

.control
save v(decision) v(strobe) v(vdd)

* Vectors that outlive a run are made in the const plot.
setplot const
let bound = 0.01
let steps = 10
let half = 0
let lower = 0
let upper = 0
let middle = 0
let saw_low = 0
let saw_high = 0
let bracketed = 0
let k = 0
let offset = 0
let offset_low = 0
let offset_high = 0
let test_up = 0
let test_down = 0
let worst = 0
let found = 0

* BISECTION
* The flip counts as found only if both decisions were seen, so no run is spent on the bounds.
let lower = -bound
let upper = bound
while k < steps
  let const.middle = (lower + upper)/2
  alter @vdiff[pwl] = [ 0 $&middle 1u $&middle ]
  destroy all
  tran 2n 150n
  let const.half = v(vdd)[0]/2
  meas tran level find v(decision) at=145n
  if level gt half
    let const.upper = middle
    let const.saw_high = 1
  else
    let const.lower = middle
    let const.saw_low = 1
  end
  let const.k = k + 1
end
let const.offset = (lower + upper)/2
let const.bracketed = saw_low and saw_high

* DECISION TIME
* The first strobe leaves OUT at the other level, so the second strobe must move it.
let const.offset_low = offset - 0.002
let const.offset_high = offset + 0.002
let const.test_up = offset + 0.0005
let const.test_down = offset - 0.0005
let const.worst = 0
let const.found = 1

alter @vdiff[pwl] = [ 0 $&offset_low 160n $&offset_low 161n $&test_up ]
destroy all
tran 5n 1060n
let t_clk = -1
let t_out = -1
let before = -1
meas tran before find v(decision) at=945n
meas tran t_clk when v(strobe)=half rise=2
meas tran t_out when v(decision)=half rise=1 td=945n
if (t_clk gt 0) and (t_out gt 0) and (before lt half)
  let const.worst = t_out - t_clk
else
  let const.found = 0
end

alter @vdiff[pwl] = [ 0 $&offset_high 160n $&offset_high 161n $&test_down ]
destroy all
tran 5n 1060n
let t_clk = -1
let t_out = -1
let before = -1
meas tran before find v(decision) at=945n
meas tran t_clk when v(strobe)=half rise=2
meas tran t_out when v(decision)=half fall=1 td=945n
if (t_clk gt 0) and (t_out gt 0) and (before gt half)
  if t_out - t_clk gt worst
    let const.worst = t_out - t_clk
  end
else
  let const.found = 0
end

if bracketed
  let offset_mv = 1000*offset
  echo "offset_mv = $&offset_mv"
else
  echo "ERROR: the decision does not flip within +-10 mV, so no offset is printed"
end
if found and bracketed
  let decision_ns = 1e9*worst
  echo "decision_ns = $&decision_ns"
else
  echo "ERROR: OUT did not cross mid-supply after a strobe, so no decision time is printed"
end
.endc
.end
