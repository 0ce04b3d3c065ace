.subckt trim_dac D5 D4 D3 D2 D1 D0 HALF IOUT IREF VDD VSS

* REFERENCE
* Every unit is one 0.3/10 um finger, so all ratios come from counting fingers and a half unit
* is two in series. The length is kept short because IREF's gate area, which grows as the square
* of the length at a fixed density, sets how soon the sources follow a supply ramp.
XMref IREF IREF VDD VDD sg13_lv_pmos w=5.1u l=10u ng=17        ; 17 units, 2 uA

* BINARY SOURCES
* The search truncates, so it leaves the output up to one step below VCM. The half-unit
* source feeds IOUT during the search, and HALF (the logic's done) dumps it afterwards,
* which lifts the output by half a step and centres the residual.
XMs0 x0 IREF VDD VDD sg13_lv_pmos w=0.3u l=10u                  ; unit 118 nA, 1.6 mV on the 13.75 kohm Rf
XMs1 x1 IREF VDD VDD sg13_lv_pmos w=0.6u l=10u ng=2
XMs2 x2 IREF VDD VDD sg13_lv_pmos w=1.2u l=10u ng=4
XMs3 x3 IREF VDD VDD sg13_lv_pmos w=2.4u l=10u ng=8
XMs4 x4 IREF VDD VDD sg13_lv_pmos w=4.8u l=10u ng=16
XMs5 x5 IREF VDD VDD sg13_lv_pmos w=9.6u l=10u ng=32              ; 32 units
XMsh xhs IREF VDD VDD sg13_lv_pmos w=0.3u l=10u                 ; half a unit
XMsh2 xh IREF xhs VDD sg13_lv_pmos w=0.3u l=10u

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
XMf fix IREF VDD VDD sg13_lv_pmos w=0.9u l=10u ng=3              ; 3 units
XMfh fixs IREF VDD VDD sg13_lv_pmos w=0.3u l=10u                ; half a unit
XMfh2 fix IREF fixs VDD sg13_lv_pmos w=0.3u l=10u
XMn1 fix fix VSS VSS sg13_lv_nmos w=2u l=20u                        ; 40 um2
XMn3 IOUT fix VSS VSS sg13_lv_nmos w=2u l=20u

* WIRE LOADS
XCw1 IREF VSS cparasitic c=20f
XCw2 IOUT VSS cparasitic c=10f
XCw3 fix VSS cparasitic c=5f
XCw4 x5 VSS cparasitic c=5f
XCw5 x4 VSS cparasitic c=3f

.ends
