# Design notes

Each note is a design failure met on the way to the first cut, with its cause and fix. Figures name
the bench and corner that made them. "Schematic" means the hand-written netlists with estimated wire
loads; nothing here is drawn or extracted yet.

## Bias: an rsil share alone did not hold the pair's Vov

A plain beta multiplier with an rsil share in its resistor gave the pair a Vov from 0.217 to
0.342 V over the four corners, against 0.18 to 0.22 V. The cause is that rsil's own corner (about
+-14%) is paired with ss and ff in the corner set, so it moves the current the same way as the
mobility does. We changed the core to a threshold-difference beta multiplier: a short (10/0.15) and a
long (20/4) NMOS with an 8.1 kohm rsil resistor, whose current follows Vt(short) - Vt(long) rather
than 1/(mu R^2). The pair-size diode then reads Vov 0.196 to 0.199 V at the four corners (block bench
of `bias_ref` with a pair-size diode at 20 uA).

## Bias: VB could not come from a resistor drop

Holding SD at 0.30 V by stacking a pair-size diode on a drop of I x R failed, because the drop follows
mu R and moved SD outside +-0.05 V. A small loop now holds the diode's source at 7/30 of VDD. SD reads
0.278 to 0.337 V over the corners (block bench of `bias_ref`).

## Op-amp: 80 MHz at tt left the slow corner short

The bias tracks mobility and the input pair runs in weak inversion, so the GBW at slow_hot is about
0.67 of its tt value. Sized for 80 MHz at tt, slow_hot fell near 54 MHz against 65 MHz. The op-amp is
now sized for about 100 MHz at tt: `pm` reads 99.9 MHz at tt and 67.8 MHz at slow_hot, with phase
margins of 66.8 and 71.3 degrees.

## CS stage: a gain of 4.0 at 4 GHz and the S11 budget did not fit together

The input capacitance at A is mostly Miller capacitance, so it grows with both the device width and
the gain. A 132 um device reached a gain of 3.9 at 4 GHz but put about 430 fF at A, and the T-coil
then missed S11 (-13 dB at 6 GHz nominal, -8 dB over the +-10% spread). A cascode did no better
because headroom limits the load resistor, and more current did not help because the load resistor
had to fall with it. We kept a 59.4 um device (36 fingers) with a 370 ohm load: the gain is 3.40 at tt
and 3.11 to 3.52 over the corners (block `.ac` of `cs_amp` into `det_core`). The channel's rise still
meets its row at tt (17.7 mV, `rise`, tt).

## Detector: the square-law estimate reads the rise about 20% high

At tt the gate swing is 54.4 mV peak, for which v^2/(8 Vov) predicts 1.80 mV at SD, while the
transient gives 1.435 mV (rfcore block bench, ideal bias). The pair is not deep in strong inversion,
so the budget's formula is an upper bound. We budget the rise from simulation from here on.

## Benches: the default accuracy read the detector's shift high

At ngspice's default reltol with free time steps the rise came out 18% high at -20 dBm and 24% high
at -26 dBm, because the mean shift is a small difference of large swings. The RF benches now run
with a 4 ps time step, which caps ngspice's step. With that cap, reltol 1e-4 read the rise at tt
within 0.4% of reltol 1e-5 (17.59 against 17.52 mV, 150 ns runs of `rise` at tt). The `channel`
bench, whose search must take long steps, runs at reltol 1e-5 with free steps instead.

## Trim DAC: stacked current sources made every channel run slow

The DAC's first cut built each binary source from five stacked 10 um segments, 68 transistors in
all. In a 150 ns `rise` run at tt with the 4 ps step it took 103 s, and 41 s with the DAC and
comparator taken out, so the DAC cost more than half of every channel run. Each source is now one
device 50 um long with the same width and finger count (34 transistors). The layout will still
split each into five segments. The `trim` bench at tt behaves as before (largest step 2.86 to
3.22 mV over ten seeds, against 2.86 to 3.13 mV) and `rise` at tt takes 2 min 22 s for 300 ns, against 4 min 25 s before
with the 4 ps step.

## Channel bench: a second transient hung the co-simulation

The first `channel` bench searched in one transient and applied RF in a second one after `reset`,
with the code forced through the override pins, so that only the RF part ran with the 6 ps step.
After `reset`, ngspice reloaded the Icarus model with no ports ("mismatched XSPICE/co-simulator
input counts: 10/0") and at tt the run hung on a lock until it was stopped. A `d_cosim` instance
cannot be reset here. The bench is now one transient with free steps at ngspice's default accuracy,
and it prints only the least step between levels, which that accuracy does not disturb. The rise
row has its own bench with the 6 ps step.

## Rise at fast: 10.5 mV against 12 mV

The first full run gave 10.55 mV at fast, 17.7 mV at tt, 23.7 mV at slow and 15.4 mV at slow_hot
(`signoff run`, `rise`, schematic). At fast the tap (0.46 to 0.48), the CS gain and the pair's
delta are all at their lowest together, as the review of the changed plan predicted.

- Attempt 1, the first cut: G = 12 (Rin 10 kohm), tap centred on 0.50 at tt. 10.55 mV at fast.
- Attempt 2: the tap was also over its row at slow_hot (0.587 against 0.58), so the sizing module
  now centres it on 0.49 at tt (C = 90.9 fF, L = 1.468 nH), which lowers the fast tap further, and
  G was raised to 15 by making Rin 7.5 kohm from the same rppd unit. Rise at fast 12.42 mV, tt
  21.2 mV, slow 28.8 mV, slow_hot 18.4 mV; tap 0.449 to 0.580 over the corners (`signoff sim`
  `rise` and `s11`, four corners). Both rows are met with little margin, 3.5% on the rise at fast
  and 0.0005 on the tap at slow_hot.

## Noise: the pair's flicker sets the floor of the calibrated range

`make noise` runs `.noise` of the whole channel at VOUT with RF off and integrates the output
spectrum through a 10 us boxcar average, |H(f)|^2 = sinc^2(pi f T). Beside it the same bench
applies -26 dBm at 4 GHz for 300 ns. This is an estimate from `.noise`, because ngspice's devices
are silent in a transient. Results (`make noise`, schematic):

| corner | rise at -26 dBm | sigma, flicker from 1 Hz | sigma, from 1 kHz | 3 sigma / rise, 1 Hz | 3 sigma / rise, 1 kHz |
|---|---|---|---|---|---|
| tt | 5.34 mV | 0.442 mV | 0.266 mV | 24.8% | 14.9% |
| slow_hot | 4.64 mV | 0.471 mV | 0.285 mV | 30.4% | 18.4% |

The output is proportional to power, so a reading 3 sigma high is 10 log10(1.25) = 0.96 dB high at
tt with flicker from 1 Hz, and 1.15 dB at slow_hot. The calibrated figure is worse again, because
both calibration readings carry the same noise and the two-point formula multiplies it by about 1.4.
The cal_error row (+-0.5 dB from -26 to -10 dBm) therefore cannot be met by this first cut. The
budget allowed 3 sigma of 8% of the rise, so the noise at the pair must fall by about three times
against the signal, which means roughly nine times the pair's area at the same Vov and current, and
a CS stage that can drive the larger gate. The row stays pending until the model and that resizing
are done. We did not check here that the `rppd` resistors make thermal noise in `.noise`.

## Comparator: a plain StrongARM missed the 1 mV offset budget

The first cell was a plain StrongARM with a PMOS input pair (40/1 um). With both inputs near VDD/3
the pair's drains can rise only to about 0.8 V before the pair leaves saturation, and the stacked
latch had not regenerated by then, so the latch's own mismatch set the decision. It measured an
offset sigma of 1.47 mV over 30 seeds at tt against 1 mV. Split runs at tt (12 seeds each) gave
1.04 mV with only the latch devices varying and 0.63 mV with only the input pair.

The comparator is now a StrongARM behind a dynamic preamplifier. The preamplifier is a clocked PMOS
pair (64/1 um) that integrates onto its two drains from VSS. These drains are the gates of the
StrongARM's NMOS input pair, so the StrongARM draws no current until they pass its threshold near
0.4 V, while the PMOS pair is still saturated. The preamplifier thus both amplifies the difference
and moves the common mode from VDD/3 to where an NMOS pair works. At the moment the drains' mean
passes 0.4 V, their difference is 6 (slow_hot) to 17 (tt) times the difference at the gates (nominal
devices, 1 mV input, block deck run in ngspice). At slow the latch has already fired by then. The
StrongARM is the usual one: an NMOS input pair (12/2 um, two fingers) on one clocked tail,
cross-coupled NMOS and PMOS devices, and precharge devices on both outputs and both inner nodes. The
SR latch after it is unchanged.

The cut before this one gave each of the two latch inputs its own footer (a double-tail latch).
They now share one tail, and the preamplifier's tail was cut from 2/0.5 um to 1/1 um, which
lowers the pair's current density and raises the integrating gain. That took the offset at fast
from 0.96 to 0.75 mV (10 seeds) and the decision time at tt from 5.4 to 9.2 ns. A 1/2 um tail
gave 0.72 mV at fast but 13.3 ns at tt, which leaves too little for the slow corners.

Results (`signoff sim signoff/lundet.toml comparator`, schematic, seeds 1 to N):

| corner | seeds | offset sigma | offset range | decision time, 0.5 mV |
|---|---|---|---|---|
| tt | 30 | 0.540 mV | -1.32 to +0.71 mV | 9.17 ns |
| slow | 10 | 0.561 mV | -1.12 to +0.58 mV | 12.24 ns |
| slow_hot | 10 | 0.627 mV | -1.28 to +0.65 mV | 13.44 ns |
| fast | 10 | 0.750 mV | -1.63 to +0.81 mV | 8.18 ns |

The decision time is that of the nominal devices, and no seed took more than 13.49 ns. Between
strobes the comparator bench draws 1 nA at tt and 30 nA at fast, against 11.8 uA averaged over the
strobe at tt (nominal devices, block deck run in ngspice, strobe and load buffers included).

Ten seeds give a loose estimate. At fast, 30 seeds gave 0.639 mV, of which 0.477 mV comes from the
input pair alone and 0.367 mV from every other device (block deck run in ngspice, mismatch turned
off per device with the kit's `mm_ok`). The comparator bench takes 3.4 s of CPU a run (105 s for
the 31 runs at tt), so the 64 runs of its rows take about 4 CPU-minutes.

We first tried a static preamplifier ahead of a PMOS StrongARM: a PMOS pair into 21 kohm `rppd`
loads, biased only while strobed, with the StrongARM clocked about 6 ns later through an RC delay.
With equal 50 kohm input filters it measured 2.49 mV over 30 seeds at tt. With inputs at VDD/3 the
pair's drains must stay below about 0.7 V, so the load drop, and with it the gain (about 3), stayed
small, and the latch fired before the preamplifier had settled (its outputs were at 0.22 V of their
0.35 V).

## Comparator: the preamplifier's kick decayed into a difference

Each strobe turns on the 64 um2 pair, and its charge moves both 1 pF filter capacitors in common
mode (about 30 mV within the first 10 ns in the static trial above, and about 0.1 V by the end of
the strobe in the present comparator at tt). With equal 50 kohm filters, INP recovers through 50
kohm from the op-amp's low output resistance but INN through 70 kohm, since VCM adds its 20 kohm
Thevenin resistance. The common-mode kick then decays into a difference with the same sign at every
strobe. In the static trial it reached 3.8 mV within 100 ns of the strobe. INP now has 20 kohm of
`rppd` in series ahead of its 50 kohm, so both sides recover with the same time constant. INP must
therefore be the low-impedance input. In the present comparator the nominal offset went from +0.19,
+0.21 and +0.17 mV to -0.03 mV at tt, slow and fast (block deck with nominal devices, run in
ngspice). The comparator bench feeds INP through 100 ohm with 2 pF and INN through 20 kohm of `rppd`
with 20 fF, as in the channel.

## Comparator: the SR latch took a glitch during reset

In reset the rising StrongARM output shared charge through the latch and dipped the other output,
which could set the SR latch before a strobe. The SR latch's inputs are now held off by the
inverted strobe, and its input inverters switch low (near 0.25 V), below the common dip of both
outputs to about 0.45 V.

## Feedback network: resistor bodies tied to the global ground

The plan's port list for `fbnet` has no VSS, so its first cut tied the `rppd` bodies and wire loads
to node 0 inside the subcircuit. That only works while VSS is node 0 in every bench. `fbnet` now has
a VSS port after VCM, and `channel` and the `pm` bench connect it. The phase margin at tt (73.4
degrees) and the rise at fast (12.42 mV) read as before (`signoff sim`, `pm` and `rise`).

## Trim: the search left a one-sided residual

The search keeps a bit only while VOUT stays below VCM, so it truncates, and the output after trim
lay between one step below VCM and zero. With the present comparator the `trim` bench gave -4.54 to
-0.67 mV at tt and -3.79 to -0.69 mV at fast (mean -2.09 mV at fast), ten seeds each.

Sinking a fixed half unit more does not help, because the search simply truncates again on the
shifted codes. With a 31.5-unit sink the residual at tt was -3.28 to -1.05 mV (mean -2.06 mV, ten
seeds). The half unit must change after the search. The DAC now has a half-unit source with its own
steering pair and a HALF input, driven by the logic's CAL_DONE through a new `channel` port. During
the search the half unit feeds IOUT and the 31.5-unit sink balances it at code 32. Once CAL_DONE
rises, it is dumped to VSS and the output rises by half a step. Benches without the logic tie
CAL_DONE to VDD, as after the search.

| corner | residual after trim, ten seeds | mean | step |
|---|---|---|---|
| tt | -1.49 to +0.76 mV | -0.21 mV | 2.84 to 3.15 mV |
| slow | -1.73 to +0.99 mV | -0.51 mV | 2.50 to 2.82 mV |
| slow_hot | -0.71 to +0.99 mV | +0.16 mV | 2.51 to 2.75 mV |
| fast | -1.85 to +1.53 mV | -0.50 mV | 3.19 to 3.47 mV |

(`signoff sim signoff/lundet.toml trim`, schematic, seeds 1 to 10.) The cost is five devices and one
port on `trim_dac` and on `channel`.

