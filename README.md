# lundet

lundet is a 1 to 6 GHz RF power-detector channel for one detector port of a six-port reflectometer
on a wearable tissue-sensing chip. It turns the RF power at its 50 ohm input into a DC voltage above
a reference, which a two-point calibration turns into power. It is built on IHP SG13G2 with the
1.2 V `sg13_lv` devices, `rppd` and `rsil` resistors and `cap_cmim`, and works from 1.08 to 1.32 V
and -10 to 85 C. This release is the first cut: the whole channel in transistors, working at the
typical corner, with every bench of the plan running.

## Design

```
               L (lumped, 1.54 nH, Q = 10 at 5 GHz)
  RFIN o──┬──────UUU──────┬ B             quasi T-coil: R1 || R2 = 50 ohm at low frequency,
          R1 ──┐     ┌── R2               Ca and Cb carry the signal around L at high frequency,
          │    Ca    Cb   │               and their middle node A takes half the incident wave
         VSS   └─ A ─┘   VSS
                  │
                  R3 (5 kohm) ── VBCS
                  │
             cs_amp ── Cc ──► MD1 ─┐
                       VB ──► MD2 ─┴─ SD    square-law pair: SD rises by v^2/(8 Vov)
                       VB ──► MR1, MR2 ── SR   matched replica, no RF

  SD, SR ──► fbnet + opamp ──► VOUT = VCM + G (SD - SR) + trim      (G about 12)
  trim_dac ──► inverting summing node      comparator (VOUT against VCM) ──► sar_trim ──► code
  bias_ref ──► IBCS, ITAIL, IOA, IDAC, VB, VCM = VDD/3
```

The quasi T-coil follows C. Li, "Circuit Modules for Broadband CMOS Six-Port Systems" (PhD
dissertation, Clemson University, 2010), chapter 3, section II. With R3 of 5 kohm the tap is the
capacitive divider 2C/(2C + C_A), so the detector hears the same share of the incident wave from 1
to 6 GHz. The embedded common-source amplifier drives one gate of a source-coupled NMOS pair whose
common source rises with the square of the carrier. A replica pair with no RF sets the zero, so the
pair's Vgs cancels over process, supply and temperature. A Miller two-stage amplifier with four
matched `rppd` resistors forms the difference. At power-up, with RF off, a StrongARM comparator and
the successive-approximation search in `rtl/sar_trim.sv` set a 6-bit current DAC so that VOUT equals
VCM.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN | input | 50 ohm RF input, DC-grounded through R1 and through L and R2 |
| VOUT | output | detector output, zero level VCM, loaded by 2 pF |
| VREF | output | VCM (VDD/3) for a pseudo-differential ADC, high-impedance load only |
| CLK | input | search clock, 10 MHz |
| RST_N | input | low holds the search at code 100000, the rising edge starts it |
| TRIM_OVR, TRIM_IN[5:0] | input | when TRIM_OVR is high the DAC takes TRIM_IN |
| TRIM_OUT[5:0], CAL_DONE | output | code at the DAC, search finished |

The analog top `cells/channel.spice` has the pins VDD VSS RFIN VOUT VREF CODE5 to CODE0 STROBE
DECISION. The search logic drives CODE and STROBE through kit standard-cell buffers and reads
DECISION. In ngspice it runs inside the transient through `d_cosim` and Icarus
(`benches/sar_logic.inc`). RF must be off while the search runs.

## Results

RESULTS_TABLE

## Use

Two commands do the set-up and the work on a fresh machine. Each installs the Python packages it
needs (`pip install -e ".[test,plot]"`) and builds the logic with `make`.

- `make demo` runs the channel at tt: power-up, the offset search, then a power sweep at 4 GHz. It
  prints a table and writes `build/demo/table.md` and `build/demo/sweep_tt.png`.
- `make test` runs the tests as CI does: the Python tests, then `signoff run` on each configuration
  in `signoff/`. `.ci/run` calls it, and prints `signoff/pending` and its own wall time.
- `make noise` runs the `.noise` estimate of the 10 us average at tt and slow_hot.
- `python3 -m lundet.tcoil` sizes the quasi T-coil and prints the values the cells use.

The project needs the sign-off command `signoff`, which judges every row of the specification at
the corners and over mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. It also needs ngspice 45
with XSPICE and `d_cosim`, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11
with numpy, scikit-rf, pytest and matplotlib.

## Files

| path | contents |
|---|---|
| `cells/` | one block a file: `tcoil`, `cs_amp`, `det_core`, `rfcore`, `bias_ref`, `opamp`, `fbnet`, `trim_dac`, `comparator`, the top `channel`, and the lumped `inductor` model |
| `rtl/sar_trim.sv` | the offset search |
| `benches/` | ngspice decks for the sign-off benches, and `sar_logic.inc`, the logic's co-simulation wrapper |
| `lundet/` | `tcoil.py` (T-coil sizing), `s11.py` (S11 through scikit-rf), `demo.py` |
| `signoff/` | `lundet.toml` (kind models, every locked row), `lundet_core.toml` (the RF core), `pending` |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` (review findings), `design_notes.md` (design failures and fixes) |
