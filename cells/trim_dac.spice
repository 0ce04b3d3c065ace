.subckt trim_dac D5 D4 D3 D2 D1 D0 HALF IOUT IREF VDD VSS

* REFERENCE
* Every source is 50 um long with one 1.5 um finger per unit, so all ratios come from counting
* fingers. The fingers are twice as wide as for 1 uA of IREF, so 2 uA leaves each at the same
* density and IREF stays high enough for IDAC's cascoded sink at slow. The layout will split each
* into five 10 um segments. One device a source keeps the channel's transient cost down, and the
* models' mismatch scales with the whole area either way.
XMref IREF IREF VDD VDD sg13_lv_pmos w=25.5u l=50u ng=17       ; 17 units, 2 uA

* BINARY SOURCES
* The search truncates, so it leaves the output up to one step below VCM. The half-unit
* source feeds IOUT during the search, and HALF (the logic's done) dumps it afterwards,
* which lifts the output by half a step and centres the residual.
XMs0 x0 IREF VDD VDD sg13_lv_pmos w=1.5u l=50u                  ; unit 118 nA, 1.6 mV on the 13.75 kohm Rf
XMs1 x1 IREF VDD VDD sg13_lv_pmos w=3u l=50u ng=2
XMs2 x2 IREF VDD VDD sg13_lv_pmos w=6u l=50u ng=4
XMs3 x3 IREF VDD VDD sg13_lv_pmos w=12u l=50u ng=8
XMs4 x4 IREF VDD VDD sg13_lv_pmos w=24u l=50u ng=16
XMs5 x5 IREF VDD VDD sg13_lv_pmos w=48u l=50u ng=32              ; 32 units
XMsh xh IREF VDD VDD sg13_lv_pmos w=1.5u l=100u                 ; half a unit

* STEERING SWITCHES
* A low bit steers its current into IOUT and a high bit dumps it to VSS. The source never
* turns off, and its drain moves little between the two states.
XMo0 IOUT D0 x0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd0 VSS D0b x0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMo1 IOUT D1 x1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd1 VSS D1b x1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMo2 IOUT D2 x2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd2 VSS D2b x2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMo3 IOUT D3 x3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMd3 VSS D3b x3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMo4 IOUT D4 x4 VDD sg13_lv_pmos w=0.6u l=0.13u
XMd4 VSS D4b x4 VDD sg13_lv_pmos w=0.6u l=0.13u
XMo5 IOUT D5 x5 VDD sg13_lv_pmos w=1.2u l=0.13u
XMd5 VSS D5b x5 VDD sg13_lv_pmos w=1.2u l=0.13u
XMoh IOUT HALF xh VDD sg13_lv_pmos w=0.3u l=0.13u
XMdh VSS HALFb xh VDD sg13_lv_pmos w=0.3u l=0.13u

* BIT INVERTERS
XMi0n D0b D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi0p D0b D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi1n D1b D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi1p D1b D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi2n D2b D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2p D2b D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi3n D3b D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi3p D3b D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi4n D4b D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi4p D4b D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi5n D5b D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi5p D5b D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMihn HALFb HALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMihp HALFb HALF VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* FIXED SINK
* 3.5 units are sunk, so code 32 nets 28 units into the summing node during the search. They
* cancel the output's systematic offset against VREF (about 40 mV at tt, 28 steps), which the
* reference side's current sets in VCM's 20 kohm, and the search starts near the middle of its range.
XMf fix IREF VDD VDD sg13_lv_pmos w=4.5u l=50u ng=3              ; 3 units
XMfh fix IREF VDD VDD sg13_lv_pmos w=1.5u l=100u                 ; half a unit
XMn1 fix fix VSS VSS sg13_lv_nmos w=2u l=20u                        ; 40 um2
XMn3 IOUT fix VSS VSS sg13_lv_nmos w=2u l=20u

* WIRE LOADS
XCw1 IREF VSS cparasitic c=20f
XCw2 IOUT VSS cparasitic c=10f
XCw3 fix VSS cparasitic c=5f
XCw4 x5 VSS cparasitic c=5f
XCw5 x4 VSS cparasitic c=3f

.ends
