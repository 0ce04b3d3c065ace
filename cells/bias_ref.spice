.subckt bias_ref ITAIL IOA IDAC VB VCM VDD VSS

* The level loop closes through FORCE between the two halves, so the loop-gain bench can
* break it there with both halves' real loads.
XCORE ITAIL IOA IDAC VB VCM level tap force otatail pbias VDD VSS bias_core
XLEVEL level tap force otatail pbias VDD VSS level_amp
.ends bias_ref
