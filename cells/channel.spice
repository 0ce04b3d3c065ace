.subckt channel VDD VSS RFIN VOUT VREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 STROBE DECISION CAL_DONE

* RF PATH
XL RFIN B inductor
XCORE RFIN B VB ITAIL SD SR VDD VSS rfcore

* BIAS
XBIAS ITAIL IOA IDAC VB VREF VDD VSS bias_ref

* OUTPUT AMPLIFIER
XFB SD SR INP INN VOUT VREF VSS fbnet
XOA INP INN VOUT IOA VDD VSS opamp

* OFFSET TRIM
XDAC CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_DONE INN IDAC VDD VSS trim_dac
XCMP VOUT VREF STROBE DECISION VDD VSS comparator

* WIRE LOADS
XWB B VSS cparasitic c=15f           ; inductor to core, about 60 um
XWSD SD VSS cparasitic c=8f
XWSR SR VSS cparasitic c=8f
XWINP INP VSS cparasitic c=5f
XWINN INN VSS cparasitic c=8f          ; DAC output wiring
XWOUT VOUT VSS cparasitic c=20f
XWREF VREF VSS cparasitic c=20f        ; reference runs to the comparator and the pin
XWITAIL ITAIL VSS cparasitic c=10f
XWIOA IOA VSS cparasitic c=10f
XWIDAC IDAC VSS cparasitic c=10f
XWVB VB VSS cparasitic c=15f
XWSTROBE STROBE VSS cparasitic c=5f
XWDEC DECISION VSS cparasitic c=5f
XWC5 CODE5 VSS cparasitic c=5f
XWC4 CODE4 VSS cparasitic c=5f
XWC3 CODE3 VSS cparasitic c=5f
XWC2 CODE2 VSS cparasitic c=5f
XWC1 CODE1 VSS cparasitic c=5f
XWC0 CODE0 VSS cparasitic c=5f
XWDONE CAL_DONE VSS cparasitic c=5f

.ends channel
