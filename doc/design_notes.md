# Design notes

Each note is a design failure met on the way, with its cause and fix. Figures name the bench and
corner that made them. "Schematic" means the hand-written netlists with estimated wire
loads, and "extracted" means the drawn RF core as Magic extracts it, with the other blocks still
schematic.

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

## Noise: the op-amp and the pair's operating point set the floor

The `noise` bench now writes ngspice's per-device output spectra and `lundet/noise.py` weights each
by the 10 us window, so every block and device gets its share of the variance at VOUT (flicker from
1 Hz, RF off). The figure judged is 3 sigma of one 10 us reading over the rise at -26 dBm. On the
first cut (`make noise`, schematic) it was 24.8% at tt, 30.4% at slow_hot and 32.0% at 6 GHz and tt:

| share of variance, first cut | tt | slow_hot |
|---|---|---|
| op-amp (its PMOS input pair) | 43.5% (37.0%) | 43.8% (37.6%) |
| pair MD1, MD2, MR1, MR2 | 35.5% | 36.0% |
| tails | 19.0% | 18.3% |
| fbnet, trim DAC, the rest | 2.0% | 1.9% |

The row of our own asks for 8% at every corner. Three attempts were recorded, each run with
`signoff sim signoff/lundet.toml noise` on the schematic:

- Attempt 1: pair MD1 and MR1 at 12/0.75 um and MD2 and MR2 at 24/1.5 um (39 uA a tail), tails of
  12/3 um units, G lowered from 15 to 10.7, op-amp unchanged. 8.83% at tt and 13.98% at fast. The
  op-amp now held 75% of the variance. The review of the changed plan (P1 to P3) showed that fast is
  the worst corner and that the mixed lengths split the tail unevenly, so the pair was changed again.
- Attempt 2: all four pair devices at 12/0.75 um with 29 uA a tail, an op-amp input pair of
  192/2 um (eight times the area) with 16/8 um loads, phase-advance capacitors across Rf, G of 8.9. 5.06% at
  tt, 6.31% at slow_hot and 8.03% at fast. Rin's thermal noise (15 kohm) was now 11% of the variance.
- Attempt 3: the feedback network at half the impedance (Rin 7.5 kohm, Rf 75 kohm, a DAC unit of
  40 nA to keep the 3 mV step) and tail units of 24/6 um. 4.66% at tt, 3.63% at slow, 5.87% at
  slow_hot and 7.30% at fast; at 6 GHz 5.99, 4.75, 7.86 and 9.17%. The row is met on the schematic.
  The tails were then split into four units a side, as the layout wants, with the same current.

| share of variance, attempt 3 | tt | slow_hot |
|---|---|---|
| pair, 15.5% each device | 62.0% | 61.6% |
| op-amp (its input pair) | 26.1% (21.2%) | 26.5% (21.6%) |
| tails | 3.6% | 3.8% |
| fbnet | 6.4% | 6.5% |
| trim DAC, bias | 1.8% | 1.6% |

The pair now dominates, and its share cannot fall much further without more compression (next
note). On the drawn core, after the CS stage and the T-coil were resized for its wiring (layout
notes below), the row reads 5.04% at tt, 4.31% at slow, 6.43% at slow_hot and 7.95% at fast, and
the 6 GHz figure 7.34, 6.33, 9.90 and 11.28% (`signoff sim signoff/lundet.toml noise`, four
corners, extracted core with the other blocks as schematics). The row is met with little margin at
fast, and the 6 GHz figure, which is printed only, is above 8% at slow_hot and fast.

## Detector: the pair near weak inversion compresses at -10 dBm

Moving the pair toward weak inversion raised I''/I' and so the delta for a given gate swing, and
this is what brought the noise down. The same curvature makes the rise at -10 dBm fall short of ten
times the -20 dBm rise. The `power` bench prints this shortfall: 14.2% at slow with a 29 uA tail
(attempt 3, schematic), where the first cut's strong-inversion pair gave 1.4% at tt. Block runs of the pair
alone (ideal tails, a 370 ohm source) showed that noise and compression trade along one curve over
sizes from 12/0.75 to 24/0.75 um and tails from 20 to 39 uA: less noise always costs more
compression. By a quadratic fit, the error after two-point calibration at -24 and -12 dBm is about
0.39 times the compression at both ends of the range, about 0.24 dB at slow, so the noise and the
compression must share the 0.5 dB of the cal_error row. That row belongs to the model, which is not
built yet, so the compression is printed at every corner (row `compression`, no limit) rather than
held by a limit of its own.

## Detector: mixed lengths split the tail unevenly

Attempt 1 gave MD2 and MR2 the W/L of MD1 at four times the area, for flicker. A 1.5 um device has a
lower threshold than a 0.75 um one in this process, so MD2 took 26 of the 39 uA and MD1 13 uA
(block run at tt), and the pair compressed 11 to 13.5% at ss and -10 C. All four devices now have one
size.

## Op-amp: a large input pair took the phase margin

A larger input pair puts its gate capacitance on INN and INP (the review measured 1.56 pF at
96/2 um), and with Rin || Rf it makes a pole near the loop's crossover. Block runs of the op-amp and
fbnet at a G of 8.9 with a 96/2 um pair and no phase-advance capacitors gave 32 to 40 degrees over the
corners, and retuning the Miller capacitor alone could not hold both 60 degrees and the GBW. Phase-advance
capacitors across both Rf (0.44 pF, with Rf of 75 kohm) cancel that pole. The `pm` bench reads 67.4
to 78.6 degrees with GBW 64 to 102 MHz (schematic, four corners), and the difference gain rolls off
near 5 MHz. The `pm` bench now holds SD at the level that the bias loop sets at each corner instead
of 0.3 V, because at slow the op-amp's tail has least headroom there.

## Feedback network: the reference side's current offsets VREF

The reference side of the difference amplifier returns to VCM, whose 20 kohm Thevenin resistance is
part of Rf. The DC current from VCM through that side to SD (about 0.1 V over 82.5 kohm) lowers
VREF, the node the comparator and the ADC see, by about 26 to 29 mV over the corners (by hand from
the `power` and `rise` operating points), while VOUT's zero
stays at the unloaded VDD/3. The search trims this out, and it is the larger part of the untrimmed
offset (`trim` at tt, schematic: +35 to +44 mV over two seeds). It takes about 40% of the trim range
of +-96 mV. Halving the network's impedance for noise doubled it.

## Crossings: what the corners did not show

`make crossings` ran s11, rise, power, startup, pm, bias_pm, trim (two seeds) and channel once at
each of five crossings of the ranges, on the drawn core's extraction (`doc/crossings.md`). No block
stopped working, and every row that holds at all four corners held there too. The least rise was
14.98 mV (ff, bcs passives, 1.08 V, 85 C) and the least tap 0.428 (ss, bcs passives, -10 C). Two
figures went past a limit that does not apply there:

- Supply power reached 4.56 mW at ss, wcs, 1.32 V and -10 C. The power row is stated at the typical
  corner (3.55 mW), so this is printed, not judged. Most of it is the CS stage at 1.32 V.
- S11 to 10 GHz, a stretch row, read -9.2 to -9.6 dB at three crossings with wcs passives or the
  fast transistors at high supply, as it does at slow and slow_hot.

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

## Comparator: the SR latch's pull-ups remembered the last decision

The set inverters' pull-ups were two PMOS in series with the output-gated device at VDD, so their
middle node floated during reset at about 0.76 V on one side and 1.30 V on the other, depending on
the last decision. The threshold moved by 0.11 to 0.26 mV toward repeating the previous answer, as
the fresh review of the comparator showed with second-strobe bisections (C1). The clkb-gated device
now sits at VDD, which recharges the middle node at every strobe.

## Comparator bench: a run started from the SR latch's metastable point

In the first full CI run one of the 30 comparator runs at fast (seed 6) stopped with "timestep too
small" at the first strobe. Its operating point had left the SR latch at its metastable point, with
both outputs near 0.65 V. The bench now sets the latch's starting state with a `.nodeset`, and that
run then gives 0.71 mV and 8.2 ns, as its neighbours do.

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

(`signoff sim signoff/lundet.toml trim`, schematic, seeds 1 to 10, run with the first cut's
detector and feedback network.) The cost is five devices and one
port on `trim_dac` and on `channel`.

## Layout: the first DRC and LVS runs of the drawn core

The RF core is drawn by `layout/rfcore.tcl` on the kit's Magic generators. The first runs of
`signoff run signoff/lundet_core.toml --only drc,lvs` failed in these ways.

- Our label helper was first called `port`, which replaced Magic's own `port` command. The kit's
  generators call that command, so 37 of them stopped with "wrong # args". The helper is now `pin`.
- LVS found ITAIL, VDD and VSS on one net. The tail row's gate tracks (ITAIL and the dummies' VSS)
  started at the same left end as its source and drain tracks, inside the pair array's channel,
  where they ran over the pair's VDD and VSS tracks on metal3. They now start at the tail row.
- M2.b, 33 times in the tail row. On the 12.5 um fingers the nmos generator leaves 0.15 um between
  the source and drain strips on metal2 and the gate bar. The tail units are drawn with `viasrc 90
  viadrn 90`, which shortens the strips, and every drop now starts at the device's centre.
- M2.b and M3.b notches. Via landings 0.32 um wide on 0.2 um stubs and 0.3 um tracks left steps of
  0.01 to 0.06 um, and the gate stubs ran beside the landings of the gate bar's vias. Where a wire of
  each level covers a via, only the cut is drawn now, tracks and straps are 0.32 um wide, and the gate
  stub starts with a bar that covers those landings.
- M2.d, where a via1 and via2 stack ties a substrate strip to its VSS track. With 0.2 um cuts the
  metal2 landing had 0.10 um2 against 0.144 um2. These stacks use 0.3 um cuts.
- V2.b and V2.c1. RL had vias of its own on the D track next to M1's drain drops, and R3's strap
  ended at its via's centre. RL's strap now joins the drain drops on metal2, and R3's strap runs past
  the via.

The `rise` bench then stopped on the extracted core, because it probed the vth of the pair's device
by name and the extracted netlist renumbers its devices. The inner net `xch.xcore.xdet.g1` was not
found either, since the extracted core names it `xdet_g1`. The bench now prints the pair's
gate-source voltage at the operating point from VB and SD (`rise.vgs_v`), which works on both
netlists because G1 sits at VB through Rg at DC.

## Layout: the drawn core's wiring takes the rise at fast and the tap out of their rows

The estimated wire loads of the schematic were 10 fF on A, 8 fF on D and none on G1. Magic's
extraction of the first DRC- and LVS-clean core gave 44 fF on D (34 fF of it to VSS) and 27 fF on
G1 (10 fF of it to VB). G1 loads D directly, because Cc is 1 pF. The rise at fast fell from 13.5 mV
on the schematic to 8.1 mV on the extracted core (`signoff sim signoff/lundet.toml rise`, fast,
`--schematic` against the default). The schematic runs here have no wire loads in `rfcore`.

Two changes to the drawing recovered part of it.

- XM1's sources now stay on metal1 (`viadrn 0`) and reach the substrate tie through short stubs.
  With metal2 on both sides of every one of the 36 fingers, each drain strip ran between two VSS
  strips on two levels. D to VSS fell from 34 to 22 fF.
- The G1 tracks of the pair array keep a spare track from their neighbours, its strap keeps a spare
  strap from VB's, and every track now ends at the last device or strap on its net. G1 to VB fell
  from 10 to 1.2 fF.

The core now carries 32 fF on D, 19 fF on G1 (14 fF of it to VSS) and 17 fF on A, of which 2.3 fF
is to D inside XM1. An AC probe of the core alone at tt puts the gain from A to D at 4 GHz at 3.13
against 3.64 on the schematic. The rows below are run on the extracted core, with the other blocks
as schematics.

| row | limit | schematic | extracted |
|---|---|---|---|
| rise, tt | >= 12 mV | 23.06 mV | 15.58 mV |
| rise, fast | >= 12 mV | 13.47 mV | 9.03 mV |
| tap_min, fast | >= 0.42 | 0.461 | 0.418 |
| tap_max, slow_hot | <= 0.58 | 0.590 | 0.585 |
| s11, fast | <= -10 dB | -18.4 dB | -18.7 dB |

Without the core's wire loads the schematic misses tap_max at slow_hot as well, so that row was met
only through the 10 fF estimate at A. We expect most of what is left to sit inside XM1's finger
array and on Cc's bottom plate, but we have not split it by shape. The drawing alone will not close
the rise at fast. The T-coil has to be centred again on the extracted load at A, and the CS stage
needs back the gain it loses at D and G1. Neither change has been made.

## Layout: the new detector sizes, and the rise won back on the extracted core

We redrew the detector for the new `det_core`. Each pair device is two units of two 3 um fingers.
The two rows of the array hold MD1, MD2, MR1 and MR2 once each between dummies, the second row in
reverse order. The nine tail units (each one finger, 24 um wide and 6 um long) stand in one row
between two dummies, with the diode in the middle and the SD and SR units alternating outwards in
mirror order. The tail row now starts just above the VSS rail, so the row of capacitors stays low.
These failures came up on the way.

- LVS found SD and VSS shorted. The two-finger units made the pair array 2.3 um wider, which moved
  its VSS strap under the via landings where SD climbs to CSD's top plate. SD now climbs at least
  2 um right of that strap.
- LVS found A and D shorted once XM1 had 3.3 um fingers. The gate track sat at a fixed height,
  which now ran through the taller device. It now sits 0.9 um above the gate bar.

With the new sizes and the first cut's wiring, the extracted core gave a rise of 13.40 mV at fast
and 22.28 mV at tt (`rise`), and a tap from 0.418 (fast) to 0.585 (slow_hot) (`s11`), so both tap
rows were missed. We then took wiring off the RF nets, step by step. The figures are the sums of
the capacitors on each net in the netlist of `signoff extract signoff/lundet_core.toml rfcore`, in
fF.

| step | D | G1 | A |
|---|---|---|---|
| new detector sizes, first cut's wiring | 32.4 | 20.6 | 16.7 |
| XM1 as 18 fingers of 3.3 um instead of 36 of 1.65 um | 29.4 | 20.6 | 12.5 |
| RL's top head under the D track, G1's strap cut to its lowest track | 27.4 | 19.8 | 12.5 |
| XM1's source stubs 0.2 um wide, ending at the diffusion | 26.5 | 19.8 | 12.5 |
| XM1 at 24 fingers (79.2 um), RL at 278 ohm | 31.3 | 19.8 | 14.3 |
| T-coil bridge at 137.9 fF | 31.3 | 19.8 | 15.0 |
| D on metal5 up to Cc, TopMetal1 only below the plate | 30.9 | 19.7 | 15.0 |

Of D's 30.9 fF, 2.4 fF is to G1, in parallel with Cc, and costs nothing. By the extraction rules'
area and edge capacitance of metal5, about 8 fF of G1's load to VSS is Cc's own bottom plate, which
`det_core` fixes. D already sits on Cc's top plate, the side with less capacitance to the substrate.
A trial build without the route from XM1 to Cc left 20.6 fF on D, so most of D's load sits at XM1
and RL.

The CS stage was then made a third wider, with RL cut in proportion. That keeps the DC drop, and the
pole at D moves up because the gate of MD1 and the wiring do not grow with it. An AC probe of the
`s11` deck at tt puts the gain from A to D at 4 GHz at 3.62, against 3.15 on the first cut's wiring
and the old stage. XMB's 1.65 um finger has a higher threshold than XM1's 3.3 um fingers, so XM1
draws about 53 times IBCS (2.6 mA at tt) rather than 48. D then sits at 0.48 V at tt and 0.27 V
at slow.

The larger Miller load at A needed a larger bridge, and the tap was centred again on the extracted
load. We fitted cs_amp's input admittance at tt on the extracted core from 1 to 6 GHz (the `s11`
deck with the bridge and R3 taken off A), which gives 42.0 fF from gate to source, 53.4 fF from gate
to drain, a drain gain of 3.66 and a drain pole at 5.55 GHz. `python3 -m lundet.tcoil` on that load,
with 3.4 fF on RFIN and 18.3 fF on B, centres the tap at 0.476 with C = 137.9 fF, L = 2.185 nH and
R2 = 78.8 ohm. The larger bridge also narrows the tap's spread over the corners, from 0.167 to 0.112.

That network fails the module's own check. Over a spread of +-10% on every passive, taken one by
one, the tap spans 0.416 to 0.538 and |S11| reaches -12.5 dB, against 0.42 and -15 dB. No R1 from 70
to 200 ohm, R3 from 1 to 20 kohm or C from 80 to 170 fF passes both on this load. The fitted load
scaled to 0.75, near the old stage, misses the tap by 0.001 at best. The four corners of the `s11`
bench stay inside both rows (below), so we have left the check as it is. The channel's network is
now sized without the check, and the check fails on its own: `python3 -m lundet.tcoil` exits 1 with
the spread, and the two tests of `tests/test_tcoil.py` that assert the spread are listed misses
(`tcoil-spread` in `signoff/pending`).

| row | limit | extracted | schematic |
|---|---|---|---|
| rise, fast | >= 12 mV | 17.39 mV | 23.61 mV |
| rise, tt | >= 12 mV | 28.58 mV | 38.36 mV |
| rise, slow | >= 12 mV | 33.96 mV | 44.20 mV |
| rise, slow_hot | >= 12 mV | 24.47 mV | 34.00 mV |
| s11, worst of four corners | <= -10 dB | -14.56 dB (slow_hot) | -14.33 dB (slow_hot) |
| tap_min, fast | >= 0.42 | 0.441 | 0.454 |
| tap_max, slow_hot | <= 0.58 | 0.553 | 0.572 |
| core_s11, worst of four corners | <= -10 dB | -14.33 dB (slow_hot) | not run |
| headroom, slow | >= 0 mV | 188 mV | not run |
| power, tt | <= 4 mW | 3.55 mW | not run |

The drawn core measures 10787 um2 (`rfcore.area_um2`) and carries 434.9 fF of wiring capacitance
(`rfcore.wiring_fF`), both from `signoff run signoff/lundet_core.toml`. The extracted rows above
come from `signoff sim signoff/lundet.toml BENCH --corner C -j 1`, and the schematic ones from the
same command with `--schematic`, which now has no wire loads in the core.

The stretch row s11_10ghz is now missed at slow (-9.49 dB) and slow_hot (-9.27 dB). With the
first cut's T-coil and stage it read -13.1 dB at slow_hot on the extracted core. At -10 dBm and slow
the output compresses by 15.8% (`power`, extracted), which we expect comes from D sitting at
0.27 V there.

## Layout: the core redrawn around its RF current loops

The schematics moved on to the replica bias (XMB under twelve units of RL), a pair of 18 and 6 um,
a replica at twice the pair and eight replica tail units, so the drawn core no longer matched them.
A review of the old drawing also found XM1's 2.6 mA source current leaving on one Metal4 strap,
0.32 by 28.9 um, with a single Via3 cut at each end, about 26 ohm. Extraction gives capacitance
only, so no simulated figure had shown it, and with gm R near 0.6 it took a third of the stage's
gain. We redrew the core around its RF current loops.

- XM1 stands on a VSS bus, a sandwich of Metal1 to Metal5, 3.6 um tall and 36 um long, with full
  via arrays (525 cuts a level). The sources drop into it on Metal1, the VSS heads of R1 and R2
  stand on it, and the VSS pin sits on it under XM1.
- XM1's drains rise on Metal2 over the gate bar into a D bus of Metal2 and Metal3, 1.25 um wide,
  which ends on RL's top head. The bar stays on Metal1 for them and is widened to 0.3 um.
- RL is the first unit of a row of thirteen identical rppd units, 8.9 um apart, and the replica's
  twelve follow it in series. RL is the end unit next to XM1, because the row is 115 um long and
  D has to stay short.
- CVDD (78 by 25.8 um, 3.1 pF), CSD and CSR stand over the tail row. Their bottom plates form one
  Metal5 plane, which joins the VSS bus along its whole length. CVDD's top plate comes up on
  TopMetal1 under the VDD heads of RL and XRLB1 into a VDD block of Metal1 to Metal5, which holds
  the VDD pin.
- CC stands over XM1 and RL, so D climbs one short stack from its bus into CC's top plate. CDEC
  stands at the right end, and a Metal5 strap over the load row joins its bottom plate to the
  plane.
- The RFIN and B pins sit on the top heads of R1 and R2, so the stacks from those heads up to the
  bridge's top plates stay out of the terminations' own current paths.

The pair array holds two rows of six two-finger units between dummies. Each unit's mirror image
through the array's centre belongs to the same device, except that MD2's image is a unit of MD1.
The pair (MD1, MD2), the replica (MR1, MR2), MR1 and MR2 therefore all centre on the array's centre.
MD2 is a single unit and sits next to it, half a unit pitch (1.6 um) and half a row (5.1 um) away,
and MD1's centroid lies a sixth of each (0.5 and 1.7 um) the other way.

| row | units, left to right |
|---|---|
| 0 | MR1 MR2 MD1 MD2 MR1 MR1 |
| 1 | MR1 MR1 MD1 MD1 MR2 MR1 |

The tail row holds the diode in the middle with SR SD SR SR SD SR on each side, counted outwards
and mirrored. Both tails then centre on the diode and no two SD units touch. Of the orders that keep
the SD units apart, this one gives the two tails the closest spread, with a mean square distance
from the diode of 14.5 unit pitches squared for SD and 15.5 for SR.

We counted each loop from the kit's typical figures in `SG13G2_os_process_spec.pdf` (sections 2.13
and 2.14): 17 ohm a contact on diffusion, 9 ohm a cut of Via1 to Via4, 2.2 ohm a TopVia1,
0.110 ohm a square of Metal1, 0.088 of Metal2 to Metal5 and 0.018 of TopMetal1. The cuts are
counted in `build/gds/rfcore.gds`. The bus counts as 0.0183 ohm a square with its five levels in
parallel. A strip that collects current along its length counts a third of that length, and the
contacts weigh each strip by the square of its share of the current (the end strips carry half).

| loop | path | counted |
|---|---|---|
| XM1's sources to the VSS pin | 117 contacts on 13 strips (0.151 ohm), Metal1 strips 0.26 by 3.2 um (0.048), 182 Via1 under XM1 (0.049), the bus to the pin (0.024) | 0.27 ohm |
| XM1's drains to RL | 108 contacts on 12 strips (0.157), 96 Via1 (0.094), Metal2 strips 0.2 um wide up to the D bus (0.066), the D bus, 1.25 by 21 um with 153 Via2 (0.285), 57 Via1 at RL's head (0.158) | 0.76 ohm |
| RL's VDD end to the VDD pin | 57 Via1 at RL's head, 19 of them the head's own (0.158), Metal2 to the pin (0.013) | 0.17 ohm |
| R1's VSS end to the VSS pin | head Metal1 and Metal2 straight into the bus, then 24.4 um along it | 0.16 ohm |
| R2's VSS end to the VSS pin | the same, 13.2 um along the bus | 0.10 ohm |
| CDEC's bottom plate to the VSS pin | Metal5 strap 27 by 12.7 um (0.041), the plane, 27 um tall, over 94.5 um (0.31), Via4, Via3 and Via2 of 525 cuts each into the bus (0.051), plate and bus (0.05) | 0.46 ohm |
| CVDD's bottom plate to the VSS pin | the plane (0.044), Via4, Via3 and Via2 of 525 cuts each (0.051), the bus (0.03) | 0.13 ohm |
| CVDD's top plate to the VDD pin | TopMetal1 16.8 um wide (0.02), 19 TopVia1 (0.116), Via4, Via3 and Via2 of 120 cuts each (0.225) | 0.36 ohm |

The gate paths carry only the current of the capacitance they drive. A reaches XM1's gates from CB's
plate through 6.4 ohm (Metal5 1.3 um wide, four levels of 9 cuts, and the 0.3 um bar fed from its
left end), D reaches CC's top plate through 2.6 ohm, and RFIN and B reach the bridge's top plates
through 1.1 and 0.7 ohm. Each is under 3% of the reactance it feeds at 6 GHz. G1 keeps single cuts
and 0.32 um tracks, because metal there loads D through Cc. Its path from CC's plate to MD1's gates
counts about 12 ohm to the two units of the upper row and 19 ohm to the unit of the lower row, which
hangs on a further strap with a cut at each end. That is at most 5% of their reactance (about 68 fF)
at 6 GHz, and it lowers their swing by under 0.2%. XMB's source returns through about 5 ohm at
0.18 mA, a drop of 0.9 mV against 0.6 mV at XM1's sources (2.1 mA), so the mirror sees 0.3 mV between
them.

These failures came up on the way.

- LVS found VB and VSS shorted once the capacitors over XM1 were raised 0.7 um to clear the D
  stack, because RG's VB track then lay on the pair's lowest track, which is VSS. The pair array
  now starts 0.8 um above the capacitors.
- DRC M5.f. The kit's KLayout deck asks 0.6 um between Metal5 wider than 5 um over a run of 10 um,
  where Magic's own rule starts at 10 um, and the VDD block stood 0.55 um from the plane. It now
  stands 0.65 um away, and its TopVia1 region is drawn by hand to keep the 0.62 um it needs.
- The kit's `cap_cmim` generator clamps w and l to 30 um, which caps one device at 1.37 pF. CVDD
  passes `wmax` and `lmax` of 80 um. MIM.g allows 5625 um2, and MIMs need no slits (Slt.e1).

The wiring capacitance on the RF nets, in fF, is the sum of the capacitors on each net in the
netlist of `signoff extract signoff/lundet_core.toml rfcore`.

| drawing | D | G1 | A |
|---|---|---|---|
| previous drawing, previous schematics | 30.9 | 19.7 | 15.0 |
| first cut of this drawing | 28.1 | 21.7 | 14.6 |
| A stack 2 um, gate bar 0.36 um, D bus up to Metal4 | 29.7 | 21.8 | 15.5 |
| 1.2 um A stack, D bus on Metal2 and Metal3, MD1 and MD2 swapped in the first row, VBCS track 3 um over CC | 28.1 | 20.9 | 14.3 |
| gate bar 0.3 um | 28.2 | 20.9 | 14.5 |
| G1 track first over the gates, G1 strap between MD1's columns, CC 2 um further from CB (this drawing) | 28.1 | 19.3 | 14.4 |

G1 to VSS fell from 14.7 to 14.3 fF. G1 grew on D (2.8 against 2.4 fF), which is in parallel with
Cc, and on VDD, SD and VB beside MD1's gate stubs, because MD1 now has three units instead of two.
A to VSS fell from 10.9 to 8.7 fF, and A to D rose from 1.85 to 2.3 fF where the drains cross the
bar. The total wiring capacitance rose from 434.9 to 753.9 fF, mostly on quiet nets: ITAIL's gates
in the longer tail row (273 fF to VSS) and SD and SR under the capacitor plane.

The last row moved only G1. Its track in each row of the pair array is now the first over the gates,
with the spare track above it, so MD1's gate stubs are 0.9 um long instead of 2.7 um, and the row
below no longer ends next to the VSS track of the row above. A Metal4 strap between MD1's two
columns joins the rows, and only the upper row's track runs out to RG, whose head now stands on it.
CC moved 2 um away from CB, whose plate is A. G1 to VSS fell from 14.3 to 12.1 fF, while G1 to VB,
SD and VDD rose by 0.55 fF where the track crosses the other gate stubs. A to G1 fell from 0.26 to
0.17 fF and D to B from 0.34 to 0.25 fF. The total wiring capacitance is now 753.7 fF. The CS stage,
the bus and every supply return stay as they were drawn, so the loop table above still holds, and a
comparison of the two GDS files shows no change in any of its paths.

Most of the rest is bound to the devices rather than the wiring. We split each net into labelled
pieces in trial drawings and extracted them with the same Magic commands (sums to VSS, in fF, on the
previous drawing).

| net | piece | to VSS |
|---|---|---|
| D | XM1's own drain and source contact strips, Metal1 0.25 um apart along all 79.2 um of width | 14.7 |
| D | CC's top plate, whose edge field reaches past the 0.6 um margin of the bottom plate | 3.1 |
| D | RL's head and the D bus beside it | 2.2 |
| D | the D bus over XM1 | 1.6 |
| G1 | CC's bottom plate, with RG's head and the Metal5 link | 8.1 |
| G1 | MD1's gate bars and stubs | 3.3 |
| G1 | the straps and tracks in the pair array | 2.8 |
| A | XM1's gate bar, its poly and the A stack | 5.2 |
| A | the bridge's bottom plates | 3.5 |

Magic's extraction counts coupling out to 8 um, so a gap of 1 um to VSS metal still leaves about a
quarter of the coupling at 0.3 um. Of XM1's 14.7 fF, 0.8 fF is to the VSS bus 0.25 um below the
strip ends. Raising XM1 1 um off the bus would remove most of it for 0.03 ohm more on the source
loop, and it has not been drawn. These trials gave little or nothing and were not kept.

- XM1 as 12 fingers of 6.6 um, XMB as one finger of 6.6 um. D fell to 26.4 fF (20.7 fF to VSS) and
  A to 11.9 fF (1.5 fF of it to D), because the gate bar and the drain crossings halve. The source
  loop then counts 0.42 ohm, since the longer Metal1 strips and half as many Via1 under XM1 carry the
  same current, and the gate poly 9.9 ohm against 2.5 ohm (7 ohm a square, contacted at one end).
  The 6.6 um fingers also need 13 mV less Vgs, so the replica sets VG and D 13 mV lower at tt and
  the stage draws 2.3% more current. T = 2|V(D)| at 6 GHz in an AC run of the `s11` deck rose 4.2%
  at tt, but 3.3% of that is the bias, seen as well at 1 GHz. With the counted source, gate and
  drain resistance added as lumped resistors, T at 6 GHz over T at 1 GHz came out 0.6% below that
  of the 24-finger stage with the same G1 wiring. A bias change of this kind, if wanted, belongs to
  the schematic.
- The D bus 1.0 um over the gate bar instead of 0.4 um. A to D fell by 0.18 fF and T rose 0.1%.
- The D bus on Metal3 and Metal4. D to VSS rose by 0.2 fF.
- RL 1 or 2 um further from XRLB1, or 0.6 um lower. The 0.95 fF beside RL's head is to a floating
  node that Magic makes of RL's body, and it did not move.
- CC lowered over the D bus and RL. G1 lost 1.4 fF to VSS and took 3.7 fF to VDD and the load
  row's nets.
- A Metal5 margin of 1 to 4 um around CC's bottom plate. G1 to VSS rose faster than D to VSS fell.
- G1's strap, or its link from RG, on Metal5. Each changed G1 by about 0.1 fF in all.

The core passes `signoff run signoff/lundet_core.toml` (DRC, LVS, extraction, the planted fault
caught by LVS), with core_s11 at -14.80 dB (tt), -14.07 dB (slow), -13.91 dB (slow_hot) and
-15.39 dB (fast). The rows below come from `signoff sim signoff/lundet.toml s11 rise --corner
tt,slow_hot,fast -j 2` on the extracted core, for this drawing and for the previous one, run on the
same branch. Since extraction has no resistance, the loops do not show in them. The AC run above
puts T at 6 GHz 0.47% (tt), 0.55% (slow_hot) and 0.40% (fast) above the previous drawing's. The
schematic runs were not repeated.

| row | limit | tt, previous | tt | slow_hot, previous | slow_hot | fast, previous | fast |
|---|---|---|---|---|---|---|---|
| rise | >= 12 mV | 23.42 mV | 23.63 mV | 18.73 mV | 18.92 mV | 18.69 mV | 18.85 mV |
| s11 | <= -10 dB | -15.03 dB | -15.03 dB | -14.22 dB | -14.23 dB | -15.56 dB | -15.56 dB |
| tap_min | >= 0.42 | 0.478 | 0.478 | 0.554 | 0.554 | 0.426 | 0.426 |
| tap_max | <= 0.58 | 0.508 | 0.508 | 0.585 | 0.584 | 0.445 | 0.445 |
| s11_10ghz (stretch) | <= -10 dB | -10.21 dB | -10.21 dB | -9.09 dB | -9.09 dB | -11.36 dB | -11.36 dB |

tap_max misses its limit at slow_hot on both drawings, and s11_10ghz misses there too. The bridge
has not been centred again on this load, so the tap at fast still sits 0.006 above its limit. The
slow corner and the other rows have not been run on this core.

## Flow: the offset search through the stock OpenROAD flow

`flow/run.sh` (or `make flow`) takes `rtl/sar_trim.sv` through OpenROAD-flow-scripts for
ihp-sg13g2, from the SystemVerilog (read by slang) to the routed design with the flow's own OpenRCX
parasitics. It works in `build/flow/orfs`, or in `$SIGNOFF_DIR` when the `flow` bench runs it, and
clears that folder first. The flow repairs at the platform's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners together, with a hold margin of 0.1 ns. The router's seed is fixed
(`OR_SEED = 1`), and two runs gave the same DEF. Then the script reads the violation count from the
detailed router's metrics, checks it against `5_route_drc.rpt`, and judges setup and hold in one
OpenROAD session for each corner. Each session loads that corner's Liberty alone, the committed SDC
and `6_final.spef`, with propagated clocks and a derate of 0.95 early and 1.05 late. The script
exits 1 when the flow fails, a file is missing, the two counts differ or a figure can't be read, and
a slack that the timer reports with no constrained path counts as unreadable.

For this kit we set the following:

- a 140 um die with a 100 um core, because the platform's power ring needs about 20 um outside the
  core (the cells fill 22% of it);
- tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, on the cells' grid, and a global
  routing adjustment of 0.3;
- clock-tree clusters of 8 sinks at most, because Liberty limits every net to a fanout of 8, and
  buffers every 100 um;
- fill cells without decap cells, because decap cells beside fill break rule M1.b.

The SDC is `flow/sar_trim.sdc`. Every input is driven by `sg13g2_buf_1` and every output carries
10 fF, about a kit buffer's input and its wire.

| port | constraint | reason |
|---|---|---|
| clk | 100 ns, uncertainty 0.5 ns setup and 0.1 ns hold | the search clock is 10 MHz |
| cmp | input delay 30 ns max, 0 ns min | the comparator decides within 20 ns of the strobe, which leaves on a clock edge |
| code, cmp_clk, done | output delay 20 ns max, 0 ns min | a fifth of the cycle for the buffers and the DAC or comparator behind them |
| rst_n | max delay 10 ns, latency ignored, no hold check | released with no relation to clk (below) |
| ovr, code_in | false path | set before the search and held, and they reach only the code outputs through the mux |

The reset is released asynchronously, so its recovery check is replaced by a bound on the reset
net. With every register reached within 10 ns, the release lands in two adjacent cycles at most.
This is safe because only the wait counter moves in the first 32 cycles after reset, and a bit that
leaves reset one cycle late lengthens the wait by one cycle. The floorplan and the slack sessions
warn that these eight inputs (rst_n, ovr, code_in) have no input delay, which is expected. The RTL
gave no other complaint. Yosys found no latches and no problems in its check, and slang printed no
warnings.

The figures below were printed by `signoff sim signoff/lundet.toml flow --corner tt --out
build/flow_tt -j 2`, and `bash flow/run.sh` printed the same. The worst setup path at both corners
is the reset bound. The worst path on clk itself is the comparator input, with 68.3 ns of slack at
slow and 69.0 ns at fast. The worst hold path is a counter bit at fast, met by 0.097 ns after the
0.1 ns hold uncertainty. The flow placed six hold delay cells, one of them on cmp.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 8.527 |
| hold_slack_slow_ns | 0.372 |
| setup_slack_fast_ns | 9.382 |
| hold_slack_fast_ns | 0.097 |

The routed block has 132 cells, five of them clock buffers. One run of `bash flow/run.sh` took 62
to 71 s of wall time and about 77 to 87 s of CPU time (user and system) with `NUM_CORES=2`. Detailed
routing takes 16 s of it.

The script stops at the flow's final report, so metal density fill, the GDS and KLayout's DRC and LVS
are not run. The figures need none of them, and the stock `make lvs` fails as installed. Timing uses
the flow's nominal extraction rules at both corners rather than separate minimum and maximum RC,
which the 5% derate is meant to cover.

## Logic: the search's testbench and reset test

`tb/sar_trim_tb.sv` runs `rtl/sar_trim.sv` in Icarus against `tb/channel_model.sv`, a behavioural
channel. The model's output is VOUT - VCM = raw offset + (code - 32) x step, plus half a step once
CAL_DONE is high. VOUT rises with the code as in `trim_dac`, where a low bit feeds its unit into the
op-amp's inverting node. The comparator decides 20 ns after each strobe (the comparator_decision
limit), with an input offset and, in some cases, Gaussian noise from `$dist_normal` with a fixed
seed. Its output is unknown until its first strobe, as the SR latch is on silicon.

The figures typed into the bench come from the signoff run of `signoff/lundet.toml` on a clean
clone at commit 5172873:

- steps of 2.4, 2.7, 3.0 and 3.38 mV (trim_step reached 3.38 mV at fast and was smaller elsewhere)
- untrimmed offsets of +12.7 and +57.4 mV, the ends of offset_untrimmed over 40 seeds
- comparator offsets of 0 and +-2.25 mV, three times the 0.749 mV sigma at fast (0.542 mV at tt)

No transient run gives the decision noise, so we took a sigma of 1 mV, above both offset sigmas.

Every search is checked on these points, each counted as one check:

| check | expected |
|---|---|
| reset | RST_N low sets code 100000 and CAL_DONE and the strobe low at once, and holds them over clock edges |
| completion | CAL_DONE rises within 200 cycles of the release |
| strobes | six, each one cycle wide |
| wait | first strobe 40 cycles after the release (32 wait, 8 settle) |
| settle | each later strobe 8 cycles after its trial code is applied |
| CAL_DONE low | from the release until the last decision |
| CAL_DONE timing | rises at the edge that takes the last decision |
| after CAL_DONE | done stays high, no strobe, code held for 30 cycles |
| search steps | each trial code is the kept bits with the bit under test set, every decision is known, and a high decision clears its bit |
| final code | equals the noiseless reference, which is 0 above the trim range and 63 below it |
| residual | within the bound below, for raw offsets inside the trim range |

The residual bound is |VOUT - VCM| <= step/2 + |comparator offset| after CAL_DONE. The search leaves
VOUT in the step just below the comparator's threshold, and the half unit dumped by CAL_DONE moves it
to the middle of that step. A noisy decision can be wrong only where the noise exceeds the distance
to the threshold, so with noise we add 4 sigma. The largest noise drawn in the run was 3.64 sigma,
and it turned over 369 decisions.

The cases are raw offsets from -129.6 to +128.8 mV in 1.9 mV steps at every step and comparator
offset, the two ends of the trim range from 0.2 mV inside and outside, 100 mV beyond each end, and
the two untrimmed extremes. The noisy cases sweep -20 to +62 mV in 0.5 mV steps with comparator
offsets of 0 and -1.63 mV (three tt sigmas). Resets are applied in the wait, in two settles, while
a strobe is high and after CAL_DONE, and the restarted search is judged in full. The override is
checked during the wait and two settles (the code takes TRIM_IN at once, follows each change and
returns to the search's code when TRIM_OVR falls, and the search still ends at the right code),
after a search over all 64 codes, and held through a whole search, whose own code then ends at 0.
The bench prints each failed check and `failures = N`.

`tb/sar_trim_reset_tb.sv` asserts RST_N after time zero and checks all eight outputs for X or Z
before any clock edge, over three clock edges in reset, after the release before the first edge,
at every cycle of a search whose cmp is unknown until the first strobe, and at a second reset with
cmp unknown. It prints `unknown_outputs = N`, the number of output bits ever seen unknown. Note that
RST_N is driven low from an unknown level 5 ns after time zero. A reset set low by its declaration
gives the RTL's `negedge rst_n` no event, and the outputs then stay unknown in Icarus until the first
clock edge, whereas the flip-flops' reset on silicon acts on its level.

`tb/run.sh` compiles and runs both with `iverilog -g2012` and `vvp`, and exits non-zero when a
compile or run fails or a figure line is missing. `signoff sim signoff/lundet.toml logic --corner tt`
reads failures = 0 (34964 checks) and unknown_outputs = 0. The planted fault
`tests/faults/settle_count.patch` ends the settle count at 8, and the bench then counts 6128
failures. Copies of the RTL with the comparator's polarity inverted, the wrong bit cleared, a wait
of 33 cycles, a seventh strobe before CAL_DONE, the override mux removed and a synchronous reset were each
caught as well. The bench found no fault in `rtl/sar_trim.sv`.

The first run counted 6998 failed checks, all caused by the bench itself. Icarus 13 returns 1 for `$isunknown`
of a concatenation even when every bit is known, so the model's comparator held its output unknown.
The search's `if (cmp)` reads an unknown decision as low, so every bit was kept and every search
ended at 63 without any unknown output. The model now tests each signal alone, and the search-step
check requires a known decision at every strobe, because RTL simulation would otherwise hide one.

## Model: the channel from its own block runs

`lundet/model.py` holds the equations and `lundet/modelbench.py` runs the decks in `benches/model`
at the corner that signoff gives it, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the RF
core is the extracted one. For incident power P at frequency f:

- a = T(f) sqrt(2 Z0 P), where T = |V(D)| over the incident wave comes from an `.ac` of the whole
  channel at rest (`op.sp`). T is the tap times the CS gain with the detector's load on D.
- delta(a) = c1 a^2 + c2 a^4 + c3 a^6 + c4 a^8, fitted in relative error to eight levels of
  `detector.sp`: the drawn core fed at RFIN at 4 GHz from a 50 ohm source, 60 ns a level, with SD
  and SR loaded through 1 H chokes that carry the channel's operating currents and the far ends of
  fbnet held at the channel's operating point. The chokes make the shift that of the open-circuit
  source. The levels run from 1 dB below the smallest amplitude that 1, 4 and 6 GHz need at -26 dBm
  to 1 dB past the largest they need at -10 dBm, so the binding span never leaves the runs. Only the
  stretch span down to -32 dBm is carried below them by the law.
- VOUT = VREF + G delta(a) + residual. G is the slope of VOUT against the pair's open-circuit
  voltage in `amp.sp`, where fbnet, the op-amp, the DAC and the bias see the pair as a Thevenin
  source with the source resistance that `detector.sp` measures at 100 kHz. SR's small shift
  (VB moves with the RF) enters through its own slope.
- The residual follows the search, which sees half a step less until CAL_DONE. The step is
  (VOUT at code 63 - VOUT at code 0) / 63 from two operating points.
- Noise is ngspice's `.noise` at VOUT of the whole channel at rest, weighted by the boxcar of the
  averaging window, with flicker from 1 Hz. At milestone 0.3 a reading was a 10 us average and
  each calibration reading a 1 ms average, which the specification does not allow. From 0.4 on
  the reading and both calibration readings are each one 10 us average (see the last model note).
  The 1 kHz figure is printed beside it.

Two consistency checks run at every corner: the detector deck's SD and SR must sit within 0.1 mV
of the channel's, and the amplifier deck's VOUT within 1 mV (0.399733 against 0.399736 V at tt).
The chokes matter. With fbnet's far ends simply held, SD would see 7.5 kohm for the signal where
the channel gives it 82.5 kohm, because INP follows SD through the divider.

The two-point calibration fits a straight line through the readings at -24 and -12 dBm, in linear
power, for each frequency. The reading and both calibration readings add their noise through the
formula, with weights 1, (1 - u) and u, where u is the reading's place between the two calibration
readings. Each level's error is the worse end of +-3 sigma, and a level whose low end reaches zero
power is unbounded on its own.

`channel.sp` is the check on transistors: the whole channel with the code held, 20 ns off, then
-26, -18 and -10 dBm for 250 ns each, read over the last 10 ns. Both transient decks also read the
10 ns (check) or 6 ns (detector) before the last window, and the bench fails when a level still
moved by more than 1% of its shift between the two. At slow the figures were 0.15% (check) and
0.18% (detector).

The first cut of the bench used 30 ns detector levels and 200 ns check levels. Runs with longer
levels showed that neither had settled: at slow the 30 ns shifts were 1.2 to 2.2% above those of
400 ns levels (60 ns: 0.9 to 1.3%, 100 ns: 0.3 to 0.6%), because VB moves with the RF and the
level loop pulls it back over about 100 ns, and the check read 1.4 to 3.3% low at 200 ns against
500 ns at the slow corners. The two errors partly cancelled in `model_match`. With 60 and 250 ns the
check agrees within 2.4% at slow (0.105 dB) and 0.5% at tt, and the slow corner's calibrated error
rose from 0.616 to 0.645 dB. Longer levels would cost more than CI's budget allows. One corner takes about 7.5 CPU-minutes: 2 s
for `op.sp`, 120 s for `detector.sp`, 1 s for `amp.sp` and 330 s for the check.

To make room, the `compression` row (printed) moved from the `power` bench, where a third 300 ns
transient at -20 dBm measured it, to the model, which gives it from delta(a) (14.9% at slow against
15.8% on transistors). The `channel` bench's bursts were shortened from 200 to 130 ns (160 ns
apart). Its row asks only for a rise between levels, and the least one read 1.877 mV at fast
against 2.06 mV before.

The `noise` bench keeps the noise row (`noise_3sigma`). It now runs only the `.noise` analysis and
the -26 dBm transient at 4 GHz, and the 6 GHz figure, which is printed only, comes from the model's
rise (`model.three_sigma_1hz_6ghz_pct`). This saved a 300 ns transient at 4 ps steps at every corner.

The whole CI run on a clean clone took 2124 s of wall time and 173 CPU-minutes on 8 cores while
the planted op-amp fault named the noise row on the model bench (a2f9d0a), because the fault reran
that bench at every corner. With the row back on the `noise` bench it took 1287 s and 138
CPU-minutes (bd27e38).

Figures of the model bench in `bash .ci/run` on clean clones of commits a2f9d0a and bd27e38, which
gave the same figures (extracted core, the other blocks as schematics):

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| cal_error (dB) | 0.457 (6 GHz) | 0.645 (1 GHz) | 0.618 (6 GHz) | 0.687 (6 GHz) |
| the same without noise (dB) | 0.228 | 0.423 | 0.249 | 0.133 |
| match_db | 0.024 | 0.105 | 0.051 | 0.027 |
| compression at 4 GHz (%) | 6.93 | 14.87 | 6.98 | 3.99 |
| 3 sigma over the -26 dBm rise at 6 GHz, model (%) | 7.32 | 6.20 | 9.83 | 11.29 |
| sigma, 10 us and 1 ms (mV) | 0.121, 0.085 | 0.124, 0.088 | 0.132, 0.092 | 0.116, 0.081 |
| T at 1, 4, 6 GHz | 2.04, 1.75, 1.45 | 2.15, 1.84, 1.52 | 2.08, 1.73, 1.40 | 1.70, 1.47, 1.23 |
| G | 8.17 | 8.54 | 7.81 | 7.51 |
| step (mV) | 2.83 | 2.47 | 2.47 | 3.19 |

## Model: the calibrated error misses 0.5 dB at three corners

The row is met at tt (0.457 dB) and missed at slow (0.645 dB), slow_hot (0.618 dB) and fast
(0.687 dB). Two causes pull against each other.

- At 6 GHz the CS gain has fallen (T is 1.23 at fast against 1.70 at 1 GHz), so the -26 dBm rise is
  small against the noise. At fast 3 sigma of one reading is 11.3% of that rise, 0.52 dB before
  the calibration readings' noise or any compression.
- At 1 GHz the gain is highest, and at slow the pair's compression at -10 dBm leaves 0.423 dB after
  calibration without any noise.

Three attempts were recorded, each with the model's block runs at all four corners (the check on
transistors left out, since none of them changes the model's agreement). They were run on the
first cut of the bench (30 ns detector levels, a three-term fit), which read the committed design
at 0.487, 0.616, 0.647 and 0.694 dB, so they compare with those figures:

- Attempt 1, calibration averaging: each calibration reading averaged 10 us, as the reading is:
  0.560, 0.653, 0.751 and 0.815 dB. Averaged 1 ms (the choice kept): 0.487, 0.616, 0.647 and
  0.694 dB. Flicker from 1 Hz leaves a 1 ms average with 70% of a 10 us one's sigma, so longer
  averaging gains little, and even noiseless calibration readings leave fast at 0.56 dB.
- Attempt 2, 10% more current in the CS stage (bias_core's XMcs at 46/2 um, 3.86 mW at tt within
  the 4 mW row): 0.489, 0.633, 0.644 and 0.668 dB. At slow the larger drop on RL pushed XM1 toward
  triode and T fell from 1.84 to 1.71 at 4 GHz.
- Attempt 3, tails at 75% (bias_core's XMtail at 4.5/2 um): 0.480, 0.657, 0.613 and 0.650 dB. The
  pair moved deeper into weak inversion, which helped the noise at 6 GHz and cost compression at
  slow and 1 GHz.
- A 15% larger inductor, to tilt the tap up with frequency, made every corner worse (0.509 to
  0.729 dB), because T fell at 4 and 6 GHz on the extracted load.

None came within 0.15 dB of the row, so the design keeps its sizes, and the row stands on the
pending list with 0.687 dB on the committed design (the best attempt read 0.657 dB against the
first bench's 0.694 dB). Meeting it needs about 1.4 times the rise over the noise at 6 GHz and fast
while the compression at 1 GHz and slow falls. That means a flatter T over frequency and corners
(peaking in the CS stage, or a bias that holds gm times RL) together with a larger pair that the CS
stage can still drive, which is a redesign of the drawn core.

## Model: the planted fault

`tests/faults/opamp_pair_narrow.patch` enters the op-amp's input pair as 19.2 um where 192 um was
meant. The model's block runs give sigma of 0.234 mV at tt and 0.228 mV at fast against 0.121 and
0.116 mV, so the calibrated error moves to 0.95 and 1.49 dB (first cut of the bench), and 3 sigma
over the -26 dBm rise to about 10% at tt and 16% at fast. The fault names `noise_3sigma`, which
reads the same `.noise` sigma that the model takes. The calibrated error is already missed, and
`model_match` cannot see the slip, because the op-amp keeps its DC gain and the model takes its gain
from the same cells. Only a slip that the block runs cannot see, such as an output that has not
settled within the check, moves that row. Naming a row of the model bench would also rerun that
bench, about 7.5 CPU-minutes a corner, at every corner, which CI's budget cannot hold beside the
bench's own run.

## Model: the calibrated error on three 10 us readings

The row now takes the reading and both calibration readings as 10 us averages with independent
noise, flicker from 1 Hz. On the 0.3 design that read 0.53, 0.68, 0.72 and 0.81 dB (tt, slow,
slow_hot, fast). Beside it the model prints the figure for three readings inside one 1 ms frame
(low calibration reading at 0, the reading at 495 us, the high one at 990 us), computed from the
output spectrum through the two-point weights and the readings' times. Noise common to the three
readings cancels there, because the weights sum to zero.

## Front end: the CS stage biased by a replica of itself

On the 0.3 core T = |V(D)|/V_inc ran from 1.23 (fast, 6 GHz) to 2.15 (slow, 1 GHz). The stage took
a fixed current from the beta multiplier, so D moved with that current times RL, from 0.27 V at
slow to 0.72 V at fast. At slow XM1's Vdsat was 0.21 V, and at -10 dBm and 1 GHz the stage ran into
triode, which made 15.7 of the 16.0 % compression there.

XMB is now two fingers of XM1 under twelve units of RL in series, diode connected, and VBCS is its
gate through 2 kohm and 1 pF. XM1 draws twelve times XMB's current with its drain at the same Vgs
as XMB's, so the ratio holds at equal Vds without a loop, and the drop on RL is VDD - Vgs. The
replica load is drawn as units identical to RL, because each rppd head adds its own resistance (one
long strip would have set a ratio near 21). IBCS and its mirror in `bias_core` are gone.

| corner | D at rest | XM1's Vdsat | D at its lowest, -10 dBm, 1 GHz | cs_headroom |
|---|---|---|---|---|
| tt | 0.612 V | 0.196 V | 0.409 V | 213 mV |
| slow | 0.646 V | 0.162 V | 0.423 V | 261 mV |
| slow_hot | 0.608 V | 0.189 V | 0.402 V | 213 mV |
| fast | 0.569 V | 0.234 V | 0.392 V | 158 mV |

These come from the `power` bench of the clean-clone CI run of e1ad7e1 on the extracted core. The
bench prints D at rest, D at its lowest under -10 dBm at 1 GHz, and the Vdsat of one finger of XM1
set to XM1's operating point. The row `cs_headroom` of our own holds D's lowest point at least
100 mV above that Vdsat. On the first schematic of this stage XM1 drew 2.11 mA at tt, 1.43 mA at
slow, 1.53 mA at slow_hot and 2.96 mA at fast.

The stage's gain now rises with VDD and falls with the threshold, so it is highest at fast, where the
bridge capacitors are 10 % small and the tap is lowest. On the schematic T's spread over the corners
fell to 1.06 at 6 GHz and 1.17 at 1 GHz. The tap's own spread over the corners grew, because the
Miller load at A now moves against the bridge, and it fills the tap rows (below).

## Front end: what did not flatten T over frequency

T still falls by about a quarter from 1 to 6 GHz. The drain pole sits near 7.8 GHz on the schematic
(Av 4.2 at 1 GHz), and MD1's gate through Cc is about 45 % of the capacitance on D. These were
tried on the schematic (probe of T at four corners) and dropped:

- A source RC against the drain pole. With 12 ohm and 1.5 pF (zero near 8.6 GHz) T fell by the same
  13 % at 1 and 6 GHz. With 15 ohm and 9.6 pF it flattened 1 to 6 GHz from 1.28 to 1.18, but the
  smaller Miller load at 1 GHz lifted the tap there, so the bridge would have to shrink and T falls
  everywhere. It would also cost a 10 pF plate.
- R3 lowered to about 1 kohm with VBCS decoupled by 5.4 pF, so the tap rises with frequency. The
  spread fell from 1.43 to 1.37, but the tap at fast and 1 GHz fell under 0.42.
- A MIM shunt at A, to make the tap a ratio of MIMs. T fell at 6 GHz and the spread grew to 1.54.
- More current in the stage (RL 30 % lower). The gain at 1 GHz fell and at 6 GHz stayed, because
  XM1's gm barely grows at this density, and the power at tt rose to 3.8 mW.
- A cascode. At slow and 1.08 V it leaves D no room for the -10 dBm swing.

## Detector: a narrower reference device in the pair

MD2 and MR2 now have fewer fingers than MD1 and MR1 at the same length and finger width, so the
driven device carries most of the tail and the split follows the finger counts at every corner.
The pair near weak inversion then gives more delta for a given swing and compresses less at
-10 dBm, at the cost of more flicker from the smaller device. Model block runs on the schematic
(the model bench's block runs without its check, four corners, 0.3 T-coil, tails of 29 uA and G
near 8 unless the row says otherwise), calibrated error on three 10 us readings in dB:

| MD1 : MD2 (3 um fingers), tail | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 4 : 4, 29 uA (0.3 pair, replica bias) | 0.425 | 0.421 | 0.569 | 0.530 |
| 4 : 5 | 0.464 | 0.451 | 0.607 | 0.572 |
| 4 : 3 | 0.386 | 0.388 | 0.534 | 0.489 |
| 4 : 2 | 0.348 | 0.379 | 0.494 | 0.451 |
| 4 : 1 | 0.350 | 0.412 | 0.456 | 0.411 |
| 5 : 2 | 0.340 | 0.442 | 0.433 | 0.399 |
| 6 : 2, 34 uA | 0.354 | 0.463 | 0.408 | 0.366 |
| 6 : 2, 34 uA, replica at twice the pair, G near 5.5 | 0.363 | 0.476 | 0.381 | 0.357 |

Mixed lengths were not tried again (see "mixed lengths split the tail unevenly"), and two devices in
series per unit, to get four times the area at one length, split the tail 0.72 : 1 and put SR 6 mV
below SD. The design keeps 6 : 2 with the replica at twice the pair on twice the tail, so the
replica's flicker, which reaches VOUT one for one with the pair's, falls by half. MD1 carries three
quarters of the tail.

## Difference amplifier: G set by the top of the range at 1 GHz

With the larger delta the output at -10 dBm and 1 GHz would have passed VDD at slow, although the
`headroom` row at 4 GHz read -21 mV only. Rf went from 75 to 50 kohm (G near 5.5), and the trim
DAC's reference from 25 to 17 units, which keeps the step near 2.9 mV on the smaller Rf. The higher
feedback factor took the phase margin at fast to 55.1 degrees, and the phase-advance capacitors
could not hold both ends (slow fell to 45 degrees with 0.64 pF). The op-amp's Miller capacitor went
from 0.73 to 1 pF: the `pm` bench now reads 72.9 to 86.9 degrees and GBW 47 MHz at slow_hot, and
`settle` reads 190 ns at slow_hot (schematic). The `headroom` row, which takes the larger of the 4
and 1 GHz outputs, reads 238 mV at slow.

## Trim DAC: the fixed sink cancels VREF's droop

With Rf at 50 kohm the reference side draws more current through VCM's 20 kohm, and the output sat
72 to 78 mV above VREF at the reset code (operating points at four corners), 28 steps. The search
then ended near code 4, and one slow seed left 6.0 mV after trim. The fixed sink now takes 3.5
units instead of 31.5, so code 32 nets 28 units into the summing node. The `trim` bench (three
seeds a corner, schematic) then read an untrimmed offset of -8.1 to +17.4 mV and -2.2 to +0.2 mV
after the search.

## Noise: VB's flicker through the replica's lower source resistance

With the replica at twice the pair, SR's source resistance is half of SD's (0.86 against 1.77 kohm
at tt), so the difference amplifier's two gains differ by about 4.5 % and VB's noise no longer
cancels. The level amplifier, with 4/1 um PMOS inputs, then held 22 % of the variance at slow_hot
(`noise` bench, extracted core). Its pair is now 16/4 um and its loads 4/4 um: bias_ref fell to 9 %,
sigma at slow_hot from 0.099 to 0.092 mV, and `bias_pm` reads 64 degrees at worst. Loads of 8/8 um
took that margin to 55.5 degrees. Tails at 27 uA rather than 34 uA gave 0.05 to 0.06 dB less error
at tt, slow and slow_hot; 22 uA moved the error to the compression at 1 GHz. An op-amp input pair
of 192/3 um gained 2 % of sigma for 11 degrees of margin at fast and was not kept.

## Extraction: split fingers carry more overlap capacitance

Magic extracts XM1 as 24 one-finger devices with their own junction areas. In this kit's models a
one-finger device carries 43 % more gate overlap capacitance than a finger of a 24-finger device
(2.09 and 2.00 fF against 1.46 and 1.37 fF for cgsol and cgdol at tt), so XM1's input capacitance
with its drain held reads 128.2 fF extracted against 97.9 fF on the schematic. The Miller part of
that lowers the tap, and the drain part lowers the stage's bandwidth. The same stage on the
schematic with XM1 written as 24 separate fingers reads T at 6 GHz 16 % lower. Together with 21.6
fF of D's wiring to VSS, most of it between XM1's own drain and source strips, and 12 fF of G1's,
most of it Cc's bottom plate, T at 6 GHz on the extracted core is about 17 % under the schematic's.
Removing those two wiring capacitors from the extracted netlist gave back 7 to 12 %.

## T-coil: centred again on the redrawn core

cs_amp's input at tt on the extracted core, with A driven at its operating point and the bridge and
R3 taken off it, fits Cgs 54.3 fF, Cgd 44.0 fF, a drain gain of 4.20 and a drain pole at 4.71 GHz
(1 to 6 GHz, 0.06 % rms). `python3 -m lundet.tcoil` on that load with 4.9 fF on RFIN and 20.2 fF on
B centres the tap at 0.485 with C = 134.9 fF, L = 2.166 nH and R2 = 78.9 ohm. The `s11` bench then
reads the tap from 0.421 (fast) to 0.579 (slow_hot), so both tap rows are met by about 0.001 and a
crossing of the corners can miss them. The module's own +-10 % spread check still fails on this
load (tap 0.419 to 0.554), and `tcoil-spread` stays pending.

## Layout: the loop resistances inserted

Each counted loop resistance of the layout notes was inserted into the extracted netlist (XM1's
source 0.27 ohm, its drain to RL 0.76 ohm, RL's VDD end 0.17 ohm, R1's and R2's returns 0.16 and
0.10 ohm, CDEC's return 0.46 ohm, CVDD's 0.13 and 0.36 ohm). T moved by -0.5 to -0.7 % at 1, 4 and
6 GHz at all four corners (AC probe of the whole channel at rest), under the 2 % that the review
asked for. Extraction itself sees no resistance, so these loops remain invisible to every signed-off
figure, and this run is the check on them.

## Model: three attempts on the 0.4 front end

Each attempt ran the model's block runs at four corners on the extracted core (the model bench
without its transistor check), calibrated error on three 10 us readings in dB, worst frequency in
brackets:

| attempt | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 1: the 0.4 front end as first drawn (tails 34 uA) | 0.468 (6) | 0.516 (6) | 0.670 (6) | 0.545 (6) |
| 2: tails at 27 uA | 0.406 (6) | 0.452 (1) | 0.624 (6) | 0.534 (6) |
| 2b: tails at 22 uA | 0.450 (1) | 0.487 (1) | 0.614 (6) | 0.542 (6) |
| 3: 27 uA, the level amplifier sized for flicker, G1 redrawn, the T-coil centred again | 0.372 (6) | 0.441 (1) | 0.572 (6) | 0.488 (6) |

Attempt 3 is the committed design. It meets the row at tt, slow and fast and misses it at slow_hot
by 0.07 dB, where T at 6 GHz is 1.20 and sigma of one reading 0.092 mV. The same readings inside one
1 ms frame give 0.34, 0.44, 0.43 and 0.38 dB. T spans 1.20 to 2.04 over frequency and corners, a
ratio of 1.69 against the 1.3 we aimed for, and most of it is the drain pole, which extraction
moves down (previous note). Meeting the row at slow_hot needs about 15 % more of the -26 dBm rise
over the noise at 6 GHz: a CS stage with more bandwidth into MD1's gate, or a difference amplifier
with less flicker. The row stays on the pending list with 0.572 dB, and so does the planted fault
that is to move a model figure, because no such fault can be caught while the row already misses.

The CI run of e1ad7e1, whose RF decks step trapezoidally (next note), reads attempt 3 as 0.367,
0.447, 0.572 and 0.488 dB, and in one frame 0.346, 0.446, 0.433 and 0.379 dB. T there spans
1.202 (slow_hot, 6 GHz) to 2.038 (slow, 1 GHz), 1.70, and its spread over frequency at one
corner is 1.48 (tt), 1.63 (slow), 1.59 (slow_hot) and 1.37 (fast).

The op-amp fault (`tests/faults/opamp_pair_narrow.patch`) now doubles sigma at fast and slow_hot
(0.175 and 0.187 mV) and takes `noise_3sigma` to 10.5 and 11.4 % against 8 % (schematic).

## CI: the whole run took 337 CPU-minutes and the model bench timed out

The CI run of 0b52964 took 4002 s and 337 CPU-minutes, and all four of the model bench's runs
stopped at their 20 minute time-out, so `cal_error_32` and `model_match` went unmeasured and the
run failed. The redrawn core carries each finger as its own device (45 MOS and 43 rppd units in
the extracted core), which slows every transient of the channel. Each bench at tt through
`signoff sim`, seven at once on this machine's 8 threads, CPU seconds:

| bench | gear, 6 ps cap (1 ns for trim) | trapezoidal, 12 ps cap (10 ns for trim) |
|---|---|---|
| trim, 10 seeds | 839 | 491 |
| model | 779 | 551 |
| sweep | 705 | 501 |
| settle | 633 | 475 |
| channel | 397 | (unchanged) |
| power | 317 | 252 |
| rise | 266 | 168 |
| noise | 244 | 185 |
| comparator, 30 seeds | 201 | (unchanged) |

The RF runs' step was the cause. Gear steps capped at 6 ps read the rise at -20 dBm and tt 0.51 %
under gear at 4 ps (25.655 against 25.786 mV), and 12 ps gear steps read it 3.5 % under. Trapezoidal
steps are free of gear's damping: capped at 12 ps they read 25.656 mV with 26 317 points against
gear's 50 232, and capped at 6 ps 25.795 mV. The RF benches and the model's decks now run
trapezoidal with a 12 ps cap; the power bench's 1 GHz run follows a `reset`, which drops the option,
so it still steps by gear with a 24 ps cap, as before. Their figures at tt moved by about 2 % at
most (the sweep's least step 0.383 to 0.374 mV, settling 141.0 to 141.5 ns, the model's calibrated
error 0.372 to 0.367 dB). The trim search's steps are set by the clock's edges and the latch, so a
10 ns cap instead of 1 ns reads each of the ten seeds at tt with the same final code, its step
within 1 uV and its offset within 4 uV, with 5 475 points against 13 821 (seed 1 alone: 35 against
70 s). The model bench's time-out is now 30 minutes.

With these the clean-clone CI run of d6ec918 took 2009 s and 188 CPU-minutes on 8 cores, with the
same figures as the run of e1ad7e1: the spec check 1299 s, the planted faults 260 s and `make demo`
most of the rest, about 400 s. That is still over the budget of about 150 CPU-minutes. With the demo
run beside `make test` once the layout was made (9712841) the run took 1903 s and 213 CPU-minutes:
the two shared the cores, the spec check took 1592 s against 1299, and the wall time fell by only
106 s. The demo stays after the tests. What is left is the channel's extracted transients
themselves: the trim search at four corners and ten seeds, the model's check on transistors, and the
channel, settle and power runs.

## Crossings: the 0.4 front end at the crossings of the ranges

`make crossings` of 479c192 ran every bench with corners once at each of the five crossings
(`doc/crossings.md`). Every binding row that holds at the four corners held there, except the
calibrated error, which already misses at slow_hot and reads 0.526 to 0.639 dB at the crossings,
worst at ff, bcs, 1.08 V, 85 C. There the rise is least, 15.68 mV against 12 (31 % over), and 3 sigma
of one reading is 9.1 % of the -26 dBm rise at 6 GHz, so the crossings take the same noise term as
slow_hot further. XM1's drain keeps 104 mV over its Vdsat at ff, wcs, 85 C at both supplies, 4 mV
over the `cs_headroom` row. The supply power, a row stated at tt, is 3.58 mW at ss, 1.32 V, -10 C
and at most 3.91 mW at the crossings (ff, wcs, 1.32 V, 85 C); at the fast corner it is 4.62 mW.

## Budget: where the 0.4 design's calibrated error came from

Before any change for this release we took the 0.4 design apart at tt, slow and slow_hot on its
extracted core (commit 681ca51). The capacitance on D comes from an AC probe of the channel at rest
with A held at AC ground and a current driven into D, read at 3.5 GHz, and each contributor is
what the total lost when that part was cut out of the extracted netlist (Cc's terminal on D, the
wiring capacitors on D, RL swapped for an ideal resistor of its own value). XM1's share is what
is left. The variance at VOUT is the `noise` bench (10 us average, flicker from 1 Hz), grouped by
device. T, the compression and the calibrated error are the model bench's block runs.

| figure | tt | slow | slow_hot |
|---|---|---|---|
| capacitance on D, fF | 157.5 | 161.6 | 154.3 |
| of which MD1 through Cc (with G1's wiring and Rg) | 72.3 | 76.4 | 69.0 |
| of which XM1's drain and overlap | 56.3 | 56.4 | 56.5 |
| of which wiring | 25.2 | 25.2 | 25.2 |
| of which RL's body | 3.6 | 3.6 | 3.6 |
| RL, ohm | 279 | 305 | 309 |
| sigma of one reading, mV | 0.0834 | 0.0839 | 0.0919 |
| op-amp input pair, % of variance | 25.5 | 24.2 | 26.3 |
| op-amp loads | 5.8 | 5.5 | 5.8 |
| MD1 | 22.0 | 23.2 | 22.1 |
| MD2 | 7.3 | 7.7 | 7.4 |
| replica | 16.7 | 17.3 | 17.0 |
| bias_ref | 10.6 | 10.4 | 9.2 |
| fbnet | 7.1 | 7.0 | 7.3 |
| T at 1, 4, 6 GHz | 1.942, 1.615, 1.312 | 2.038, 1.603, 1.249 | 1.916, 1.522, 1.202 |
| compression at 1 GHz, -10 dBm, % | 13.0 | 16.0 | 11.7 |
| calibrated error, dB (without noise) | 0.367 (0.341) | 0.447 (0.442) | 0.572 (0.296) |
| gain_sd + gain_sr over gain_sd, % | -4.6 | -4.1 | -5.1 |

MD1's gate, reached through Cc, is the largest load on D, and the pair's flicker is tied to that
gate area. Each 10 fF off D is worth about 10 % of the 6 GHz rise, but less gate area buys as much
flicker, so the pair's size stays. What can move without the drawn core is the noise after it:
the op-amp's pair, and bias_ref's share, which only reaches VOUT because the two gains differ. The
replica's share can move too, at the cost of a redrawn pair array, because its gates are not on D.

## Feedback network: the two gains differed by 5 %

The reference arm was 10 + 10 + 10 || 10 kohm, 25 kohm where its comment said 30, so with VCM's
20 kohm the SD side's Rf was 45 kohm against 50 on the SR side. The replica ran twice the pair's
current, so SR's source resistance was also half of SD's (0.87 against 1.75 kohm at tt). No single
arm value holds the balance over the corners, because the source resistances move with mobility
and temperature. gain_sd + gain_sr read -4.1 to -5.4 % of gain_sd at the four corners, and VB's
and ITAIL's noise, which reach SD and SR alike, came through at that share.

The SR side is now built at the same ratio to the SD side as SR's source resistance is to SD's.
Both gains are then Rref/(Rin + rs) with the same ratio on each side, whatever rs does. With the
replica at twice the pair (attempt 1 below) that was Rin 3.75 kohm and Rf 27.5 kohm against 7.5
kohm and 35 + 20 kohm, and block runs on the extracted 0.4 core read -0.47 to -0.54 %. With the
replica at four times the pair the SR side is Rin 1.875 kohm and Rf 13.75 kohm, and the model
bench reads 0.40 to 0.46 % at the four corners. The model bench prints gain_sd, gain_sr and
`gain_balance_pct`, which a row of our own holds under 1 %. bias_ref's share of the variance at
slow_hot fell from 9.2 to 3.1 %.

The smaller Rf would have cut the trim step, so the DAC's reference current is doubled to 2 uA
(`bias_core`'s XMdac) and the step stays near 1.5 mV, with a range of about +-45 mV. The fixed sink
needed no change: the untrimmed offset at the reset code reads -1.4, +3.3, +0.3 and -7.0 mV at tt,
slow, slow_hot and fast (block runs), within five steps of VREF. The phase-advance capacitor
across Rf is 23 um square (0.79 pF). A larger one raised the loop's crossover at slow and took the
margin from 92.7 degrees (23 um) to 66.2 (28 um) and 49.5 (33 um). The comment that gave 0.64 pF
for a 17 um square is gone.

## Bias: the level loop lost its margin to MD1's Cc

The `bias_pm` and `startup` benches had hand copies of the pair with MD1's gate on VB, and VCM
carried no load. Both now load VB with `det_core` itself, whose D is held by one RL unit, and VCM
with `fbnet`, whose op-amp nodes are held at the channel's operating point. On the schematic
`bias_pm` then read 55.4 degrees at tt and 50.8 degrees at ss, wcs, 1.32 V, -10 C, where the old
bench read 64.1 and 57.7. MD1's 1 pF Cc behind the 8 kohm Rg loads VB and costs about 10 degrees
at the crossover. fbnet's arm gives about 3 degrees back, because it pulls the tap down and lowers
the loop gain.

XCforce went from 18 to 25 um square. The crossover at ss, 1.32 V falls from 2.5 to 1.7 MHz, and
the least margin over the four corners and five crossings is 60.6 degrees (65.6 at tt). `startup`
reads 0 us everywhere, before and after. At ff, wcs, 1.32 V, 85 C the loop's DC gain is only
11 dB, because FORCE must sit low to drive XMforce and leaves XMotaref 94 mV. The level node then
ends 14 mV above the tap there. The margin is 84 degrees, and it is left as it is.

| case | before, deg | after, deg |
|---|---|---|
| tt | 55.4 | 65.6 |
| slow | 58.4 | 68.5 |
| slow_hot | 63.5 | 72.9 |
| fast | 61.5 | 71.4 |
| ff, bcs, 1.08 V, 85 C | 63.9 | 73.5 |
| ss, wcs, 1.32 V, -10 C | 50.8 | 60.6 |
| ss, bcs, 1.08 V, -10 C | 60.0 | 70.5 |
| ff, wcs, 1.32 V, 85 C | 76.8 | 84.1 |
| ff, wcs, 1.08 V, 85 C | 63.4 | 72.6 |

These runs had the replica at twice the pair. With the replica at four times the pair, whose
gates double VB's load, `bias_pm` reads 64.9, 67.8, 72.3 and 70.7 degrees at tt, slow, slow_hot
and fast, and 59.9 degrees at ss, wcs, 1.32 V, -10 C.

## Front end: XM1's headroom at the instant of its lowest drain

The `cs_headroom` row took the Vdsat of XM1's finger at rest, but D is lowest when A is highest,
and there Vdsat is 22 to 28 mV larger. The `power` bench now drives its probe finger from A and D
through controlled sources, which draw nothing from the channel, and saves the probe's Vdsat
through the 1 GHz run. The figure is the least of V(D) - Vdsat over the last 25 ns, and
`xm1_vdsat_1ghz_v` gives the Vdsat at that instant. The probe is grounded through the 4 GHz run.
Note that ngspice's `reset` empties the save list as well as dropping `method=trap`, and that a
`meas` over a window outside the run reads 0 without failing, so the bench checks the run's end and
the instant before it prints the figure.

On the extracted 0.4 core (`signoff sim ... power`, four corners and five crossings):

| case | new, mV | at rest, mV |
|---|---|---|
| tt | 188.3 | 212.6 |
| slow | 233.3 | 260.8 |
| slow_hot | 188.5 | 213.5 |
| fast | 135.9 | 157.7 |
| ff, bcs, 1.08 V, 85 C | 132.8 | 154.6 |
| ss, wcs, 1.32 V, -10 C | 225.1 | 251.8 |
| ss, bcs, 1.08 V, -10 C | 292.4 | 316.1 |
| ff, wcs, 1.32 V, 85 C | **78.5** | 104.0 |
| ff, wcs, 1.08 V, 85 C | **79.1** | 104.2 |

The row holds at the four corners and misses 100 mV at both ff, wcs, 85 C crossings. D rests at
0.55 V there, a threshold above ground at fast and hot, and the 1 GHz swing of 0.22 V takes it
within 79 mV of Vdsat. Raising D means lifting XM1's drain above its own Vgs, which lowers the
stage's gain and its Miller load and moves the tap, whose rows hold by 0.001. It stays listed in
`signoff/pending`.

## Model: three attempts on the 0.6 design

Each attempt ran the model's block runs (the model bench without its check on transistors) at the
four corners and five crossings on the extracted core, and the model bench itself at the four
corners. Calibrated error on three 10 us readings in dB, worst frequency in GHz in brackets:

| attempt | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 0.4 design (681ca51) | 0.367 (6) | 0.447 (1) | 0.572 (6) | 0.488 (6) |
| 1: fbnet balanced at 2 : 1, op-amp pair 384/2 um, 0.4 core | 0.341 (1) | 0.449 (1) | 0.479 (6) | 0.405 (6) |
| 2: replica at four times the pair, fbnet at 4 : 1, core redrawn | 0.337 (1) | 0.444 (1) | not measured | 0.380 (6) |
| 3: as 2 with the op-amp pair at 576/2 um | 0.339 (1) | 0.443 (1) | 0.434 (6) | 0.369 (6) |

| attempt | ff, bcs, 1.08 V, 85 C | ss, wcs, 1.32 V, -10 C | ss, bcs, 1.08 V, -10 C | ff, wcs, 1.32 V, 85 C | ff, wcs, 1.08 V, 85 C |
|---|---|---|---|---|---|
| 0.4 design (`make crossings` of 479c192) | 0.639 | 0.526 | 0.607 | 0.540 | 0.527 |
| 1 | 0.543 (6) | 0.525 (1) | 0.542 (6) | 0.503 (1) | 0.483 (1) |
| 2 | 0.507 (6) | 0.518 (1) | 0.509 (6) | 0.492 (1) | 0.472 (1) |
| 3 | 0.485 (6) | 0.519 (1) | 0.496 (6) | 0.489 (1) | 0.467 (1) |

Attempt 1 needed no change to the drawn core. It balanced fbnet and doubled the op-amp's input
pair, and took sigma of one reading at slow_hot from 0.092 to 0.080 mV. It met the row at the four
corners, but not the 0.45 dB we design for at slow_hot. Attempt 2 halved the replica's share of
the variance (21 to 13 % at slow_hot) at the cost of 65 uW and a redrawn pair array. Its model
bench at slow_hot stalled in the detector run and was stopped by its 30 minute time-out (next
note), so that corner has no figure. Attempt 3 is the committed design. It meets the row at the
four corners with the 0.45 dB we design for, and four of the five crossings under 0.5 dB. Its
other figures at the four corners: model_match 0.058 to 0.112 dB, gain_balance 0.40 to 0.46 %,
sigma of one reading 0.064 to 0.072 mV (`noise` bench), and the calibrated error without noise
0.224 (fast) to 0.439 dB (slow).

At ss, wcs, 1.32 V, -10 C the error is compression, not noise. The pair's compression alone gives
0.516 dB at 1 GHz, because the CS stage's gain follows VDD - Vgs and T at 1 GHz is highest there.
Lower noise cannot help it. A larger tail current moves the pair toward strong inversion and
trades that crossing against the noise-limited ones. With the op-amp pair at 768/2 um, 9 % more
tail gave 0.508 dB there and 0.509 dB at ss, bcs, 1.08 V, -10 C, and 20 % more gave 0.481 and
0.531 dB. No single tail current met both. Meeting that crossing needs a flatter T over supply or
frequency, which the resistively loaded stage does not give, so it stays on `signoff/pending`.

## Model bench: the detector run stalled at slow_hot

With attempt 2's cells the model bench at slow_hot did not finish its detector run (eight RF
levels on the extracted core, trapezoidal steps capped at 12 ps) in 30 minutes, and a second run of
the same deck outside signoff ran on for four minutes before it was stopped, against about one
minute at the other corners. The same deck with attempt 3's cells, whose only difference is the
op-amp's input pair (the op-amp is not in the detector deck), finished in about two minutes, and
so did every other corner and crossing. We did not find the cause. The planted faults and the
crossings run the same deck, so a stall would show there as a time-out, which fails the run.

## Op-amp: settling sets the size of the input pair

The op-amp's input pair holds most of the variance that is not the detector's. Its gate
capacitance sits on INP behind the SD side's 7.5 kohm and 55 kohm, so it slows the path from SD to
VOUT. On the extracted core with the replica at four times the pair (`settle` bench, 2 % of a step
from -40 to -15 dBm):

| input pair | settling at slow | settling at slow_hot | phase margin, least of four corners |
|---|---|---|---|
| 384/2 um | not run | 197 ns | 69.2 deg (fast) |
| 576/2 um | 268 ns | 267 ns | 65.4 deg (fast) |
| 768/2 um | 293 ns | 309 ns | 62.7 deg (fast) |

The 768 um pair misses the 300 ns row at slow_hot. The design keeps 576 um.

## Layout: the replica at four times the pair

The replica now has four times the pair's devices on sixteen tail units. The pair array holds
twenty two-finger units between dummies, in four rows of five. With two rows of ten the array's
centre, and MD1 with it, would have moved two columns away from RG. A trial of that shape gave
19.88 fF on G1 against 18.81 fF for four rows, for 1867 um2 less area. In four rows the centre
stays beside RG. Row 1 is the old upper row, at the same height, and holds two of MD1's units, so
RG's head and its link to CC are unchanged and G1's track to MD1 is 3.2 um shorter. Rows 0 and 3
hold only the replica and carry no G1 track. Each unit's mirror image through the centre belongs
to the same device, except that MD2's image is a unit of MD1.

| row | units, left to right |
|---|---|
| 3 | MR1 MR1 MR1 MR2 MR1 |
| 2 | MR2 MR1 MD1 MD2 MR1 |
| 1 | MR1 MD1 MD1 MR1 MR2 |
| 0 | MR1 MR2 MR1 MR1 MR1 |

Each side of the tail row's diode holds SR SR SR SD SR SR SR SD SR SR, counted outwards and
mirrored, which gives mean square distances of 40 (SD) and 38.1 (SR) unit pitches squared. The row
is 166.8 um long and starts at the core's left edge. The VBCS track runs one pitch over the array's
top row. The figures below come from `signoff run signoff/lundet_core.toml` on the previous drawing
(whose LVS failed against the new schematic) and on this one. Net capacitances are sums over the
extracted netlist.

| figure | previous drawing | this drawing |
|---|---|---|
| rfcore.area_um2 | 11222 um2 | 14355 um2 |
| rfcore.wiring_fF | 753.7 fF | 1027.8 fF |
| D | 28.09 fF | 28.08 fF |
| G1 | 19.26 fF | 18.81 fF |
| SD | 87.7 fF | 106.7 fF |
| SR | 138.0 fF | 224.7 fF |

Most of the added wiring is on quiet nets: ITAIL to VSS along the longer tail row (151 fF more),
SR to VSS and SR to ITAIL. The pair's Metal4 returns run 20.4 um further up, which counts about
5.6 ohm more a strap and carries DC only. XM1, RL, CC and the T-coil are drawn as before, so the
loop resistances counted for 0.4 stand, and the `s11` bench reads the tap from 0.4214 (fast) to
0.5790 (slow_hot) as before. D and G1 are unchanged within 0.5 fF.

## Model: the planted fault

`tests/faults/pair_gates_swapped.patch` swaps MD1's and MD2's gate nets in the pair array's table,
so the single MD2 unit takes G1's carrier and MD1's three units sit on VB. The fault names
`spec:cal_error` and is built with `make layout`. On a patched copy the model bench at tt read
0.781 dB against 0.337 dB unpatched, with the -26 dBm rise at 0.38 (1 GHz) and 0.42 (4 GHz) of its
value. The op-amp's fault had to change with the op-amp: a tenth of the new pair's width raises
sigma by only about half, which leaves the noise row met, so the slip is now 5.76 um for 576 um.
The `noise` bench then reads 18.2 % at tt and 24.9 % at slow_hot against 8 %.

## CI: the run of 35679e9

`bash .ci/run` on a clean clone of 35679e9 with an empty HOME exited 0 in 1964 s of wall time and
151 CPU-minutes (150m9s user, 1m4s system) on 8 cores, with nothing else running: SIGNOFF PASS on
both configurations, the spec check 926 s, the four planted faults 733 s, then `make demo`. The
run of 681ca51 took 2118 s and 204 CPU-minutes on the previous machine. The model bench's fault
reruns the whole bench at four corners, which is most of the 733 s. We did not measure the spec
check's share by bench, nor rerun 681ca51 on this machine.

## Crossings: the 0.6 design at the crossings of the ranges

`make crossings` of 35679e9 ran every bench with corners once at each of the five crossings
(`doc/crossings.md`). Every binding row held except the calibrated error at ss, wcs, 1.32 V, -10 C
(0.519 dB, compression at 1 GHz, see the attempts above), and our own `cs_headroom` row missed at
ff, wcs, 85 C at both supplies (78.5 and 79.1 mV). The calibrated error at the other four reads
0.467 to 0.496 dB, against 0.526 to 0.639 dB for 0.4. The bias loop's margin is 59.9 degrees at
least (ss, wcs, 1.32 V, -10 C), settling 256.5 ns at most (same crossing), and gain_balance 0.29 to
0.47 %. The rise is least at ff, bcs, 1.08 V, 85 C, 15.36 mV against 12 (28 % over, 15.68 mV in
0.4). The tap reads 0.4445 to 0.5569, inside
the rows by 0.02 at least.

## Trim DAC: the doubled reference current took its sink's cascode out of saturation

Doubling IDAC to 2 uA, for the smaller Rf, raised the Vsg of the DAC reference's 0.75/50 um units,
so IREF (the drain of IDAC's cascoded sink in `bias_core`) fell to 0.33 V at slow_hot. An
operating point of the channel then gave XMdaccasc 103 mV across it against a Vdsat of 171 mV at
slow_hot, and 85 against 131 mV at slow, which leaves the sink without its output resistance. The
trim rows still passed in the CI run of 35679e9. Every source of the DAC is now twice as wide at
the same 50 um length, so each finger carries its old current density. The same operating points
give 202 against 165 mV at slow_hot, 169 against 128 mV at slow, and IDAC of 1.45 uA (slow_hot),
1.84 uA (tt) and 2.29 uA (fast), as before within 1 %.

After the DAC's sources were widened (d22fa56), `bash .ci/run` on a clone of that commit in an
empty folder with an empty HOME exited 0 in 2157 s and 163 CPU-minutes (162m11s user, 1m3s system),
SIGNOFF PASS on both configurations, the spec check 922 s and the planted faults 859 s, and `make
demo` run again in that clone exited 0. Against 35679e9 the rows moved by little: settling 267.8 to
270.2 ns at worst, the offset after trim -2.34 to +0.99 mV, the calibrated error 0.341 to 0.443 dB.


## Trim DAC: the reference took 18 to 25 us to start after the supply ramp

IREF is the common gate of the DAC's reference XMref and of every source mirrored from it. With
0.75/50 um and then 1.5/50 um units it carried about 6500 um2 of gate, roughly 65 pF, which the
sink in `bias_core` (XMdaccasc, 1.45 to 2.3 uA over the corners) had to pull down from VDD after
the supply ramp. The gate's time constant at a fixed current density grows with the square of the
length, so the DAC's currents crept up for about 20 us after the ramp, and a search released 5 us
after VDD reached 1.08 V decided its top bits while the units were a third to a half of their value.

Our benches missed it. The `startup` bench loaded IDAC with one diode the size of XMref, a fifth of
the gate on IREF in `channel`, and judged the beta multiplier's current alone. The `trim` and
`channel` benches start from the operating point at full VDD. The `startup` bench now runs the whole
channel (extracted core) from a 10 us ramp with the search held in reset by kit buffers, and judges
every bias output and the DAC's reference current against the operating point (`startup_dac` is
our own row for the reference). The new `powerup` bench ramps VDD from 0 V over 10 us with no
operating point, releases RST_N 5 us after VDD reaches 1.08 V and reads the offset 20 us after
CAL_DONE (`powerup_offset`, nominal devices). On the design before the change, `signoff sim
signoff/lundet.toml startup` and `powerup` read:

| corner | DAC reference within 2 %, after the ramp | offset after the search, code |
|---|---|---|
| tt | 19.7 us | -8.70 mV, 27 |
| slow | 21.8 us | -8.15 mV, 23 |
| slow_hot | 25.1 us | -11.25 mV, 23 |
| fast | 18.2 us | -8.75 mV, 31 |

Every other bias output (the beta multiplier, ITAIL, IOA, IDAC's sink, VB and VREF) was within 2 %
before the ramp ended.

The DAC's units are now 0.3/10 um, the same W/L and so the same current density and Vsg, with a
twenty-fifth of the gate area, and the two half units are two such fingers in series. The length is
then inside the models' range of 0.13 to 10 um. Scaling every source by the same factor in the
`startup` deck at slow_hot gave the reference within 2 % 25.1 us after the ramp at 50 um, 3.59 us
at 25 um, 1.53 us at 20 um (1.12 us at slow) and 0.18 us at 10 um. A start-up path that pulls IREF
down would have left the small-signal settling of 65 pF on XMref's transconductance, a time
constant of several microseconds, so the area itself was cut. The cost is mismatch and flicker per
unit. The `noise` bench at slow_hot reads 4.264 % against 4.236 %, with the DAC's share of the
variance 0.82 % against 0.25 %. The half unit carries 0.504 of a unit at slow_hot.

With the new units, the same runs read:

| corner | DAC reference within 2 % | offset after the search, code |
|---|---|---|
| tt | 0.05 us | -0.30 mV, 33 |
| slow | 0.08 us | +0.66 mV, 30 |
| slow_hot | 0.18 us | -0.00 mV, 32 |
| fast | 0.07 us | +0.20 mV, 37 |

The `trim` bench over ten seeds reads offsets of -1.49 to +0.13, -0.36 to +1.04, +0.12 to +1.21
and -1.53 to +1.02 mV at tt, slow, slow_hot and fast, and largest steps of 1.66, 1.47, 1.49 and
1.84 mV (1.51, 1.41, 1.52 and 1.69 mV before), with every step of the three judged transitions
rising. The untrimmed offset spreads as before (-4.42 to +10.60 mV at slow, against -4.26 to
+10.77 mV), so the pair and not the DAC sets it. The `model` bench at slow, the worst corner for
the calibrated error, reads 0.444 dB against 0.443 dB. Each figure is from `signoff sim
signoff/lundet.toml BENCH --corner CORNER` on the extracted core, run before the CI run.

`make crossings` of 1551392 ran every bench with corners once at each of the five crossings
(`doc/crossings.md`). The start-up rows read 0.013 to 0.176 us and the power-up offset -0.10 to
+1.07 mV. The calibrated error at ss, wcs, 1.32 V, -10 C reads 0.516 dB (0.513 dB without noise),
against 0.519 dB before, and the other rows moved by little, the settling least at ss, bcs, 1.08 V,
-10 C (106 ns against 194 ns). It took 45 minutes on 8 cores.

## Model bench: the difference amplifier's gain from a dc sweep

The first CI run after the DAC change failed `gain_balance` (8.3 %) and `model_match` (0.517 dB)
at fast. `amp.sp` took each gain from a dc sweep 1 mV either side of the operating point, and at
fast the sweep's first point settled 0.9 mV of VOUT away from an op at the same input, so gain_sd
read 5.856 against 5.346. The old DAC in the same deck read 5.346, and two ops 2 mV apart read
5.34 with either DAC, so the fault was the measurement. The sweep's point also put VCM, which
sits on a resistive divider, 0.66 mV away from the op's, and why the sweep converged there was not
found. The deck now takes both gains as the
small-signal slope at the operating point, from an ac analysis at 1 Hz: 5.3457 and -5.3680 at fast
(`signoff sim signoff/lundet.toml model --corner fast`), which gives gain_balance 0.416 %,
model_match 0.125 dB and cal_error 0.369 dB there.

## CI: the run of 1c303f0

`bash .ci/run` on a clone of 1c303f0 in an empty folder with an empty HOME exited 0 in 3799 s and
313 CPU-minutes (311m41s user, 1m44s system) on 8 cores, with nothing else running: SIGNOFF PASS
on both configurations, the spec check 1844 s and the planted faults 1354 s, then `make demo`. The
run of d22fa56 took 2157 s and 163 CPU-minutes. Of the difference, the `powerup` bench adds about
9 CPU-minutes and the whole-channel `startup` bench less than one. The rest is not from the DAC:
the same benches with the old and the new DAC, run side by side today, took 162 and 162 s
(`rise` at tt), 93 and 98 CPU-s (`trim` at tt, two seeds) and 477 and 474 s (`channel` at tt). The
channel bench took 515 to 535 s a corner in this CI run. We did not rerun d22fa56 today, so the
machine's own speed is not measured, and `make crossings` took 45 minutes against about 25 before.
By CPU the run comes to about 157 minutes on 2 cores, over the 120 minutes that CI must hold.

## Layout: the tail row's substrate ties

The kit's rule LU.b allows at most 20 um from any part of N+Activ outside NWell to a substrate tie.
The tail units are 24 um tall, so a tie along their lower ends alone leaves their upper 3 to 7 um
out of reach wherever the tie under XM1's VSS bus is too far, which is for the seventeen units
from x = 46 um rightwards. The row therefore has a second tie under the VSS_GATE track over the
gates, joined to that track in each of the 22 gaps between units and, in the gaps under the
capacitors' Metal5 VSS plane and 1.5 um or more from the pair's straps, on up to that plane. `python3 -m lundet.latchup` on the
drawing of the CI run of 3c33ac1 reads the farthest part of N+Activ at 14.08 um from a tie, halfway
up the tail units; the same command on a drawing of the same script with the upper tie left out
(`tests/faults/tail_tie_missing.patch`) lists 17 parts of the tail units beyond 20 um, up to 26.67
um.

The kit's deck, which `signoff` runs, tests LU.b as Activ polygons that no tie's 20 um reach
touches, so a tall unit passes there as soon as its lower end is in reach. `lundet/latchup.py`
takes the rule per part: each tie's reach is a 64-sided polygon inside the 20 um circle, and what
is left of N+Activ outside every reach is a miss. A tie counts only where contacts and metal join
it to the net of the top cell's VSS label, so one left floating on its own Metal1 is no tie.
`tests/test_latchup.py` runs it on the drawn core and on two copies that must fail, with the upper
tie left out and with its vias left out; both give the same 17 parts beyond 20 um as the drawing
without the tie.

`signoff extract signoff/lundet_core.toml rfcore` on this drawing and on the same script without
the upper tie and its vias gives the same capacitance on D (28.08 fF), G1 (18.81 fF), A, B, SD and
SR within 0.01 fF, and 1.27 fF more on ITAIL and 2.52 fF more on VSS with the tie. The `s11` bench
reads the tap at 0.4214 (fast) and 0.5790 (slow_hot) on both, in the CI runs of 1c303f0 and
3c33ac1.

## CI: the run of 3c33ac1

`bash .ci/run` on a clone of 3c33ac1 in an empty folder with an empty HOME exited 0 in 1948 s and
157 CPU-minutes (155m50s user, 1m7s system) on 8 cores, with nothing else running: 196 Python tests
passed and 3 listed misses xfailed, SIGNOFF PASS on both configurations, the spec check 884 s and
the planted faults 719 s, then `make demo`. Its benches, corners and sample counts are those of the
run of 1c303f0 above, which took 3799 s and 313 CPU-minutes a day earlier; the drawn core differs
only by the tail row's upper tie. The machine's speed on either day was not measured. By CPU the
run comes to about 78 minutes on 2 cores, under the 120 minutes that CI must hold, and it stays
over the 30 minutes and about 150 CPU-minutes set for it (`ci-time` in `signoff/pending`).
