.subckt rfcore RFIN B IBCS VB ITAIL SD SR VDD VSS

* STAGES
XTCOIL RFIN B A VBCS VSS tcoil
XCS A D IBCS VBCS VDD VSS cs_amp
XDET D VB ITAIL SD SR VDD VSS det_core

* WIRE LOADS
XWA A VSS cparasitic c=10f          ; tap to the amplifier's gate, about 50 um
XWD D VSS cparasitic c=8f           ; drain to Cc, about 40 um
XWVBCS VBCS VSS cparasitic c=5f

.ends rfcore
