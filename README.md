# lundet

lundet is a 1 to 6 GHz RF power-detector channel for one detector port of a six-port reflectometer
on a wearable tissue-sensing chip. It turns the RF power at its 50 ohm input into a DC voltage above
a reference, which a two-point calibration turns into power. It is built on IHP SG13G2 with the
1.2 V `sg13_lv` devices, `rppd` and `rsil` resistors and `cap_cmim`, and works from 1.08 to 1.32 V
and -10 to 85 C. This release is milestone 0.6: the difference amplifier's two gains balanced at
every corner, the replica at four times the detector pair and a larger op-amp input pair for less
noise, the bias loop judged with its real loads, and the calibrated error met at the four corners.
The whole channel runs in transistors at every corner and over mismatch on the extracted core, a
model built from block runs at each corner gives the calibrated error, and the search logic has its
testbench, reset test and route through the kit's stock flow. The datasheet is `doc/datasheet.md`.

## Design

```
               L (lumped, 2.17 nH, Q = 10 at 5 GHz)
  RFIN o──┬──────UUU──────┬ B             quasi T-coil: R1 || R2 = 50 ohm at low frequency,
          R1 ──┐     ┌── R2               Ca and Cb carry the signal around L at high frequency,
          │    Ca    Cb   │               and their middle node A takes half the incident wave
         VSS   └─ A ─┘   VSS
                  │
                  R3 (5 kohm) ── VBCS ── replica of XM1 and RL (diode, 1:12)
                  │
             XM1, RL ── D ── Cc ──► MD1 ─┐     MD1 : MD2 = 3 : 1 by finger count
                       VB ──────────► MD2 ─┴─ SD    SD rises by about v^2 I''/(8 I')
                       VB ──► MR1, MR2 ── SR   replica at four times the pair, no RF

  SD, SR ──► fbnet + opamp ──► VOUT = VCM + G (SD - SR) + trim      (G 5.3 to 6.2)
  trim_dac ──► inverting summing node      comparator (VOUT against VREF) ──► sar_trim ──► code
  bias_ref (bias_core, level_amp) ──► ITAIL, IOA, IDAC, VB, VCM = VDD/3
```

The quasi T-coil follows C. Li, "Circuit Modules for Broadband CMOS Six-Port Systems" (PhD
dissertation, Clemson University, 2010), chapter 3, section II. With R3 of 5 kohm the tap is the
capacitive divider 2C/(2C + C_A), so the detector hears about half the incident wave from 1 to
6 GHz. The embedded common-source amplifier XM1 (24 fingers of 3.3/0.13 um, 2.1 mA at tt) is biased
by two of its own fingers under twelve units of its load RL, diode connected, so its drain D sits at
its own Vgs at every corner and the drop on RL is VDD - Vgs. D then keeps the -10 dBm swing out of
triode at slow, and the stage's gain is highest at fast, where the tap is lowest.

The amplified carrier drives one gate of a source-coupled NMOS pair near weak inversion whose common
source rises with the square of the carrier. MD1 has three times MD2's fingers at one length, so it
carries three quarters of the 27 uA tail, which gives more rise for a given swing and less
compression at -10 dBm. A replica pair at four times the pair's size on four times the tail sets
the zero, so the pair's Vgs cancels over process, supply and temperature, and the replica's flicker
reaches VOUT at a quarter of the pair's. A Miller two-stage amplifier with a large PMOS input pair
(576/2 um) and matched `rppd` resistors forms the difference. SR's source resistance is a quarter
of SD's, so the SR side of the network is built at a quarter of the SD side's impedance (Rin 7.5
kohm and Rref 35 kohm plus VCM's 20 kohm against 1.875 and 13.75 kohm), and the two gains stay equal
at every corner whatever the source resistances do. G, 5.3 to 6.2 over the corners, is set so that
-10 dBm at 1 GHz, where T is highest, stays under the output's swing at slow.

At power-up, with RF off, a StrongARM comparator behind a dynamic preamplifier (which amplifies the
difference and lifts the common mode from VDD/3 before the latch fires) and the
successive-approximation search in `rtl/sar_trim.sv` set a 6-bit current DAC so that VOUT equals
VREF. A fixed sink in the DAC cancels the output's systematic offset against VREF, so the search
starts near the middle of its range. The search truncates, so a half-unit source in the DAC is
dumped once CAL_DONE rises, which centres the residual. The bias holds VB's level node at 7/30 of
VDD with a small loop, whose amplifier (`level_amp`) is a block of its own so that its loop gain can
be measured with its real loads.

## Layout

The RF core (`rfcore`: the T-coil's resistors and capacitors, the CS stage and the detector core) is
drawn by `layout/rfcore.tcl` on Magic's SG13G2 device generators, and `make layout` writes
`build/gds/rfcore.gds`. The inductor stays a lumped model. XM1 stands on a VSS bus of Metal1 to
Metal5, which also carries the T-coil's terminations and holds the VSS pin. Its drains rise into a D
bus that ends on RL, the first unit of a row of thirteen identical rppd units with the replica
bias's twelve. The supply decoupling capacitor CVDD (3.1 pF) and the hold capacitors stand over the
tail row, and their bottom plates form one Metal5 plane joined to the bus. The detector pair and its
replica share one common-centroid array of twenty two-finger units between dummies, in four rows of
five beside RG so that G1's track stays short, and the twenty-one tail units stand in one row with
their diode in the middle. The tail units are 24 um tall, so the row has a substrate tie along
each end: the lower one on the VSS track, the upper one under the VSS_GATE track over the gates,
joined to that track in every gap between units and to the capacitors' Metal5 VSS plane where it
lies under it. Every part of N+Activ outside NWell lies within 14.08 um of a tie, against the 20 um
of the kit's rule LU.b (`python3 -m lundet.latchup build/gds/rfcore.gds` on the drawing of the CI
run of 3c33ac1 named under Results). The kit's deck, which
`signoff` runs, judges LU.b on each Activ polygon whole and passes one that a tie's reach touches
anywhere, so the Python tests measure every part (`tests/test_latchup.py`), counting a tie only
where contacts and metal join it to the VSS pin. They run on the drawn core and on two copies that
must fail: one drawn with the upper tie left out (`tests/faults/tail_tie_missing.patch`) and one
with the vias that join it to VSS left out (`tests/faults/tail_tie_floating.patch`).

Extraction gives capacitance only, so the resistance of each RF current loop is counted by hand
from the kit's typical figures (`doc/design_notes.md`). XM1's sources reach the VSS pin through
0.27 ohm and its drains reach RL through 0.76 ohm. Every other supply return is under 0.5 ohm.

The core measures 14355 um2 (`rfcore.area_um2`) and carries 1029.6 fF of extracted wiring
capacitance (`rfcore.wiring_fF`), most of it on quiet nets along the 21-unit tail row. What sits on
D and G1 is mostly in XM1's own contact strips and on CC's plates, and it did not change when the
replica grew (`doc/design_notes.md`). The core passes DRC and LVS (52 devices and 8 ports), its
planted fault is caught, and its own row core_s11 reads -14.02 dB at worst (slow_hot). The figures
below come from the CI run of 3c33ac1 named under Results, with the extracted core and the other
blocks as schematics:

| row | limit | tt | slow | slow_hot | fast |
|---|---|---|---|---|---|
| rise | >= 12 mV | 25.93 mV | 27.94 mV | 20.41 mV | 19.72 mV |
| s11 | <= -10 dB, 1 to 6 GHz | -15.16 dB | -14.51 dB | -14.37 dB | -15.66 dB |
| tap_min | >= 0.42 | 0.473 | 0.532 | 0.549 | 0.421 |
| tap_max | <= 0.58 | 0.503 | 0.571 | 0.579 | 0.440 |
| s11_10ghz (stretch) | <= -10 dB to 10 GHz | -10.32 dB | -9.28 dB | -9.20 dB | -11.46 dB |

The T-coil is centred on the extracted load of the 0.4 drawing, which this one keeps at A and D,
and it meets the tap rows at the kit's corners by 0.001 at fast and slow_hot. The T-coil sizing module's own check of a +-10% spread of
every passive does not pass on this load (tap 0.419 to 0.554, `doc/design_notes.md`). The picture
is made by `make picture` from that GDS.

![Drawn RF core](doc/rfcore_layout.png)

## Model

`lundet/model.py` gives the output for incident power P at frequency f as
VOUT = VREF + G delta(a) + residual, with a = T(f) sqrt(2 Z0 P), where T is the tap times the CS
gain, delta(a) = c1 a^2 + c2 a^4 + c3 a^6 + c4 a^8 is the pair's mean shift with its
compression, and the residual is what the trim leaves. A reading is a 10 us average, and its noise
is sigma of that average from `.noise` with flicker from 1 Hz. The `model` bench
(`lundet/modelbench.py`, decks in `benches/model`) takes every parameter from block runs at the
corner it is given, with the drawn core where the configuration has its layout:

| parameter | block run |
|---|---|
| T(f) at 1 to 6 GHz | `.ac` of the whole channel at rest, V(D) over the incident wave |
| delta(a) | the drawn core fed at RFIN, eight levels of 60 ns at 4 GHz, open-circuit shift of SD and SR |
| G | the difference amplifier, fbnet, op-amp, DAC and bias, driven by the pair's Thevenin source |
| step, untrimmed offset | operating points of the channel at codes 0, 32 and 63 |
| sigma | `.noise` of the whole channel at rest, weighted by the 10 us boxcar |

It calibrates each frequency with a straight line through the readings at -24 and -12 dBm, reads
-26 to -10 dBm in 1 dB steps, and passes the noise of the reading and of both calibration readings,
each one 10 us average with independent noise, through the two-point formula at 3 sigma. Beside the
row it prints the same figure for three readings inside one 1 ms frame (low calibration reading at
0, the reading at 495 us, the high one at 990 us), from the output spectrum through the two-point
weights and the readings' times, and T at 1, 4 and 6 GHz with its spread. The same bench runs the
whole channel on transistors at -26, -18 and -10 dBm and 4 GHz (250 ns a level) and reports the
largest difference from the model (`model_match`). The error without noise is printed beside the
row. The amplifier run also gives
gain_sd and gain_sr, the gains from SD's and SR's open-circuit voltages to VOUT, and their balance
|gain_sd + gain_sr| / gain_sd (`gain_balance`), through which VB's and ITAIL's noise would reach
VOUT.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | 50 ohm RF input, DC-grounded through R1 and through L and R2 |
| VOUT | output | detector output, zero level VCM, loaded by 2 pF |
| VREF | output | VCM for a pseudo-differential ADC, about 0.30 VDD (0.361 V at tt): VDD/3 behind 20 kohm, loaded by the feedback network; high-impedance load only |
| CLK | input | search clock, 10 MHz |
| RST_N | input | low holds the search at code 100000, the rising edge starts it; it may rise 5 us after VDD reaches 1.08 V |
| TRIM_OVR | input | high makes the DAC take TRIM_IN at once, during or after a search; low returns the search's code |
| TRIM_IN[5:0] | input | DAC code under override |
| TRIM_OUT[5:0] | output | code at the DAC (CODE5 to CODE0 of `channel`) |
| CAL_DONE | output | high once the search has finished, which also dumps the DAC's half unit |

The analog top `cells/channel.spice` has the pins VDD VSS RFIN VOUT VREF CODE5 to CODE0 STROBE
DECISION CAL_DONE. The search logic drives CODE, STROBE and CAL_DONE through kit standard-cell
buffers and reads DECISION. In ngspice it runs inside the transient through `d_cosim` and Icarus
(`benches/sar_logic.inc`). The bias and the DAC's reference settle within 0.2 us of the end of a
10 us supply ramp, so RST_N may rise 5 us after VDD reaches the bottom of its range (1.08 V), and the
`powerup` bench releases it there at every corner after a 10 us ramp from 0 V. RF must be off while
the search runs. The search takes 86 clock cycles from the release of RST_N. A search that ends at code 0 or 63 is reported as out of range, because
the raw offset was then at or beyond an end of the trim range (about 32 steps either side of VREF).

## Results

The datasheet, `doc/datasheet.md`, gives every row at each corner with its source and the run that
made it. It is generated by `make datasheet` from the run `bash .ci/run` on a clone of commit
3c33ac1 in an empty folder with an empty HOME on 2026-12-24, which ran `signoff run` on both
configurations, SIGNOFF PASS on `signoff/lundet.toml` and on `signoff/lundet_core.toml` (with no
locked copy beside the clone, so the lock check read not applicable; it passed beside it), then
`make demo`, and exited 0 in 1948 s of wall time and 157 minutes of CPU (155m50s user and 1m7s
system, the `times` line that `.ci/run` prints) on 8 cores, with nothing else running. `make demo`
run again in that clone afterwards exited 0 with the same table. In `lundet.toml` the RF core is the netlist
that Magic extracts from the drawn core, and every other block is its schematic with estimated wire
loads. The table gives the worst corner. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -10 C),
slow_hot (ss, 1.08 V, 85 C) and fast (ff, 1.32 V, 85 C), with the kit's resistor and MIM corners.

| row | limit | result, worst corner | from |
|---|---|---|---|
| s11 | \|S11\| <= -10 dB, 1 to 6 GHz | -14.37 dB (slow_hot) | extracted core |
| s11_10ghz (stretch) | \|S11\| <= -10 dB to 10 GHz | -9.20 dB (slow_hot), missed at slow and slow_hot | extracted core |
| rise | >= 12 mV at -20 dBm, 4 GHz | 19.72 mV (fast), 25.93 mV at tt | extracted core |
| offset | within +-8 mV after trim | -1.53 to +1.21 mV, ten seeds a corner | extracted core |
| trim_step | <= 4 mV | 1.84 mV (fast) | extracted core |
| offset_untrimmed (printed) | none | -15.1 to +10.6 mV | extracted core |
| phase_margin | >= 55 deg | 65.4 deg (fast) | schematic |
| settling | <= 300 ns to 2% | 254 ns (slow) | extracted core |
| power | <= 4 mW at tt | 3.23 mW | extracted core |
| startup | <= 5 us after the ramp | 0.18 us (slow_hot), the last of the bias outputs and the DAC's reference | extracted core |
| sweep_monotonic | >= 0.1 mV a 4 dB step, tt | 0.396 mV | extracted core |
| channel | >= 0.1 mV between levels | 1.42 mV (slow_hot) | extracted core |
| cal_error | <= 0.5 dB after two-point calibration | 0.444 dB (slow); 0.337 at tt, 0.433 at slow_hot, 0.369 at fast | model |
| cal_error_32 (stretch) | the same to -32 dBm | 2.29 to 2.64 dB, missed | model |
| model_match | <= 0.5 dB, model against transistors | 0.125 dB (fast) | model and extracted core |
| logic_bench, logic_reset | 0 failed checks, 0 unknown outputs | 0 and 0 | Icarus |
| flow_route | 0 routing violations | 0 | OpenROAD flow |
| flow_setup_slow, flow_setup_fast | >= 0 ns | 8.53 and 9.38 ns | OpenROAD flow |
| flow_hold_slow, flow_hold_fast | >= 0 ns | 0.372 and 0.097 ns | OpenROAD flow |
| tap_min, tap_max (own rows) | 0.42 to 0.58 over 1 to 6 GHz | 0.421 (fast) to 0.579 (slow_hot) | extracted core |
| headroom (own row) | VDD - 0.15 V - VOUT >= 0 at -10 dBm | 222 mV (slow) | extracted core |
| cs_headroom (own row) | XM1's drain at -10 dBm, 1 GHz, >= its Vdsat at that instant + 100 mV | 136 mV (fast) | extracted core |
| startup_dac (own row) | the DAC's reference within 2% <= 5 us after the ramp | 0.18 us (slow_hot) | extracted core |
| powerup_offset (own row) | within +-8 mV, search released 5 us after VDD reaches 1.08 V | -0.30 to +0.66 mV, nominal devices | extracted core |
| bias_phase_margin (own row) | >= 55 deg | 64.9 deg (tt) | schematic |
| gain_balance (own row) | \|gain_sd + gain_sr\| <= 1% of gain_sd | 0.47% (slow) | model |
| noise_3sigma (own row) | 3 sigma of a 10 us reading <= 8% of the -26 dBm rise, 4 GHz | 4.26% (slow_hot) | extracted core |
| noise_3sigma_6ghz (printed) | none | 6.88% (slow_hot) | model |
| compression (printed) | none | 6.53% (tt) | model |
| comparator_offset (own row) | sigma <= 1 mV | 0.542 mV, 30 seeds at tt | schematic |
| comparator_offset_corners (own row) | sigma <= 1 mV | 0.749 mV (fast), ten seeds a corner | schematic |
| comparator_decision (own row) | <= 20 ns for 0.5 mV | 13.4 ns (slow_hot) | schematic |
| core_s11 (`lundet_core.toml`) | \|S11\| <= -10 dB, core alone | -14.02 dB (slow_hot) | extracted core |

`lundet_core.toml` also passed DRC, LVS (52 devices and 8 ports), extraction (1029.6 fF of
wiring, 14355 um2) and its planted layout fault, which LVS catches. The four planted faults of
`lundet.toml` are caught: the start-up slip, the settle count of the search one cycle long, the
op-amp's input pair entered at a hundredth of its width, which takes `noise_3sigma` over its limit,
and MD1's and MD2's gates swapped in the drawn pair array, which takes `cal_error` over its limit.

The calibrated error is the product's main figure. It is judged as the specification gives it: the
reading and both calibration readings are each one 10 us average with independent noise. It meets
0.5 dB at the four corners, and the 0.45 dB we design for, with 0.444 dB at slow, where the pair's
compression at 1 GHz sets it (0.440 dB without noise), and 0.433 dB at slow_hot, where the noise at
6 GHz sets it. The same three readings inside one 1 ms frame, which the model prints beside the row,
give 0.34, 0.44, 0.33 and 0.29 dB at tt, slow, slow_hot and fast. T, the tap times the CS gain, runs
from 1.20 (slow_hot, 6 GHz) to 2.04 (slow, 1 GHz), as in 0.4, and the error came down through the
noise: sigma of one reading at slow_hot is 0.072 mV against 0.092 mV in 0.4. The two gains of the
difference amplifier agree within 0.47 % at every corner, so the bias's noise no longer reaches
VOUT. The model agrees with the whole channel on transistors within 0.125 dB at every corner. The
noise figures are `.noise` estimates, because ngspice's devices are silent in a transient.

At the five crossings of the specification's ranges (`doc/crossings.md`, `make crossings` of
1551392, extracted core) every other binding row held (the stretch rows s11_10ghz and
cal_error_32 missed at some), and the calibrated error read 0.467 to 0.497 dB at four of them and
0.516 dB at ss, wcs, 1.32 V, -10 C. There T at 1 GHz is highest, because the CS stage's current
follows VDD - Vgs, and the pair's compression alone gives 0.513 dB, so lower noise cannot reach it.
XM1's headroom at the instant read 78.5 and 79.1 mV at ff, wcs, 85 C at both supplies against our
own row of 100 mV. The rise fell to 15.3 mV at ff, bcs, 1.08 V, 85 C, 28 % over its row. The supply
power, a row stated at tt, was 3.65 mW at ss, 1.32 V, -10 C and 3.95 mW at ff, wcs, 1.32 V, 85 C.
The DAC's reference settled 0.18 us after the ramp at most, and the offset after a power-up search
read -0.10 to +1.07 mV.
The curve below is the sweep at tt, made by `make demo` of the CI run of 3c33ac1 (`doc/sweep_tt.png`).

![VOUT rise against input power at 4 GHz, tt](doc/sweep_tt.png)

What is still open is listed in `signoff/pending`, which CI prints: the calibrated error at one
crossing of the ranges, XM1's headroom at two, the tap rows' margin, the T-coil's missed +-10%
spread check, and CI's time, which is over its budget.

## Use

Two commands do the set-up and the work on a fresh machine. Each installs the Python packages it
needs (`pip install -e ".[test,plot]"`) and builds the logic with `make`.

- `make demo` runs the channel at tt: power-up, the offset search, then a power sweep at 4 GHz. It
  prints a table and writes `build/demo/table.md` and `build/demo/sweep_tt.png`.
- `make test` runs the tests as CI does: the Python tests (after `make layout`), then `signoff run`
  on each configuration in `signoff/`. `.ci/run` calls it and then `make demo`, and prints `signoff/pending` and its own
  wall and CPU time.
- `make layout` draws the RF core in Magic and writes `build/gds/rfcore.gds`, and `make picture`
  renders it to `doc/rfcore_layout.png`. `make signoff` and `make test` draw it first.
- `make logic` runs the search logic's testbench and reset test in Icarus (`tb/run.sh`, the `logic`
  bench) and prints `failures` and `unknown_outputs`.
- `make flow` takes the search logic through the stock OpenROAD flow for ihp-sg13g2 and prints the
  routing violations and the setup and hold slack at the flow's slow and fast corners.
- `make noise` runs the `.noise` estimate of the 10 us average at tt and slow_hot, and writes each
  block's and the ten largest devices' shares of its variance to `build/noise/`.
- `make crossings` runs every bench of `signoff/lundet.toml` that has corners once at each crossing
  of the specification's ranges (`crossings/lundet.toml`, outside CI), and writes
  `doc/crossings.md` from each run's own `values.csv` and `table.md`, with the commit it ran on.
- `make datasheet` writes `doc/datasheet.md` and its curves from finished runs of `signoff run` in
  `build/signoff/lundet` and `build/signoff/lundet_core`, copying signoff's own statuses and
  figures. `make signoff` records the commit of each run beside it (`build/signoff/NAME.commit`),
  and the datasheet names that run. It is not part of `make test`.
- `python3 -m lundet.latchup build/gds/rfcore.gds` prints how far the farthest part of N+Activ
  outside NWell lies from a substrate tie joined by metal to VSS, lists every part beyond LU.b's
  20 um, and exits 1 if there is one.
- `python3 -m lundet.tcoil` sizes the quasi T-coil and prints the values the cells use.

The project needs the sign-off command `signoff`, which judges every row of the specification at
the corners and over mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45
with XSPICE and `d_cosim`, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11
with numpy, scikit-rf, klayout, pytest and matplotlib.

## Files

| path | contents |
|---|---|
| `cells/` | one block a file: `tcoil`, `cs_amp`, `det_core`, `rfcore`, `bias_core` and `level_amp` (joined in `bias_ref`), `opamp`, `fbnet`, `trim_dac`, `comparator`, the top `channel`, and the lumped `inductor` model |
| `rtl/sar_trim.sv` | the offset search |
| `flow/` | the offset search through OpenROAD-flow-scripts for ihp-sg13g2: `run.sh` (the flow and its figures, `make flow`), `config.mk`, `sar_trim.sdc`, `tracks.tcl`, `fastroute.tcl`, `slack.tcl` (slack at one corner) |
| `tb/` | `sar_trim_tb.sv` (self-checking testbench of the search), `channel_model.sv` (behavioural DAC, output and comparator), `sar_trim_reset_tb.sv` (reset test), `run.sh` (compiles and runs both) |
| `layout/` | `rfcore.tcl` (the drawn core), `extblock.py` (adds EXTBlock over the rppd resistors), `picture.py` |
| `benches/` | ngspice decks for the sign-off benches, the model's block runs in `benches/model/`, and `sar_logic.inc`, the logic's co-simulation wrapper |
| `lundet/` | `model.py` (the channel model and its calibration), `modelbench.py` and `blockruns.py` (the model bench), `tcoil.py` (T-coil sizing), `s11.py` (S11 through scikit-rf), `latchup.py` (each part of N+Activ's distance to a substrate tie), `noise.py` (noise contributors), `crossings.py` (the crossings table), `demo.py`, `datasheet.py` (the datasheet) |
| `signoff/` | `lundet.toml` (kind models, every locked row), `lundet_core.toml` (the RF core), `pending` |
| `crossings/` | `lundet.toml`, the sign-off configuration with the two corners of passives against transistors, for `make crossings` |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` (review findings), `design_notes.md` (design failures and fixes), `sweep_tt.png` (made by `make demo`), `rfcore_layout.png` (made by `make picture`), `crossings.md` (made by `make crossings`) |
