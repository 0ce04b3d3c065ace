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
