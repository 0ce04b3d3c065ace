.subckt rfcore RFIN B VB ITAIL SD SR VDD VSS

* STAGES
XTCOIL RFIN B A VBCS VSS tcoil
XCS A D VBCS VDD VSS cs_amp
XDET D VB ITAIL SD SR VDD VSS det_core

.ends rfcore
