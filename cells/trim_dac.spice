.subckt trim_dac D5 D4 D3 D2 D1 D0 IOUT IREF VDD VSS

* REFERENCE
* Every source is a stack of 5 segments of 10 um with one 0.75 um finger per unit, so all
* ratios come from counting fingers. Mismatch in the models scales with the whole area,
* as it would for the same number of separate units.
XMref1 IREF IREF refb VDD sg13_lv_pmos w=37.5u l=10u ng=50        ; 50 units, 1 uA
XMref2 refb IREF refc VDD sg13_lv_pmos w=37.5u l=10u ng=50
XMref3 refc IREF refd VDD sg13_lv_pmos w=37.5u l=10u ng=50
XMref4 refd IREF refe VDD sg13_lv_pmos w=37.5u l=10u ng=50
XMref5 refe IREF VDD VDD sg13_lv_pmos w=37.5u l=10u ng=50

* BINARY SOURCES
XMs01 x0 IREF s0b VDD sg13_lv_pmos w=0.75u l=10u                  ; unit 20 nA, 37.5 um2
XMs02 s0b IREF s0c VDD sg13_lv_pmos w=0.75u l=10u
XMs03 s0c IREF s0d VDD sg13_lv_pmos w=0.75u l=10u
XMs04 s0d IREF s0e VDD sg13_lv_pmos w=0.75u l=10u
XMs05 s0e IREF VDD VDD sg13_lv_pmos w=0.75u l=10u
XMs11 x1 IREF s1b VDD sg13_lv_pmos w=1.5u l=10u ng=2
XMs12 s1b IREF s1c VDD sg13_lv_pmos w=1.5u l=10u ng=2
XMs13 s1c IREF s1d VDD sg13_lv_pmos w=1.5u l=10u ng=2
XMs14 s1d IREF s1e VDD sg13_lv_pmos w=1.5u l=10u ng=2
XMs15 s1e IREF VDD VDD sg13_lv_pmos w=1.5u l=10u ng=2
XMs21 x2 IREF s2b VDD sg13_lv_pmos w=3u l=10u ng=4
XMs22 s2b IREF s2c VDD sg13_lv_pmos w=3u l=10u ng=4
XMs23 s2c IREF s2d VDD sg13_lv_pmos w=3u l=10u ng=4
XMs24 s2d IREF s2e VDD sg13_lv_pmos w=3u l=10u ng=4
XMs25 s2e IREF VDD VDD sg13_lv_pmos w=3u l=10u ng=4
XMs31 x3 IREF s3b VDD sg13_lv_pmos w=6u l=10u ng=8
XMs32 s3b IREF s3c VDD sg13_lv_pmos w=6u l=10u ng=8
XMs33 s3c IREF s3d VDD sg13_lv_pmos w=6u l=10u ng=8
XMs34 s3d IREF s3e VDD sg13_lv_pmos w=6u l=10u ng=8
XMs35 s3e IREF VDD VDD sg13_lv_pmos w=6u l=10u ng=8
XMs41 x4 IREF s4b VDD sg13_lv_pmos w=12u l=10u ng=16
XMs42 s4b IREF s4c VDD sg13_lv_pmos w=12u l=10u ng=16
XMs43 s4c IREF s4d VDD sg13_lv_pmos w=12u l=10u ng=16
XMs44 s4d IREF s4e VDD sg13_lv_pmos w=12u l=10u ng=16
XMs45 s4e IREF VDD VDD sg13_lv_pmos w=12u l=10u ng=16
XMs51 x5 IREF s5b VDD sg13_lv_pmos w=24u l=10u ng=32              ; 32 units
XMs52 s5b IREF s5c VDD sg13_lv_pmos w=24u l=10u ng=32
XMs53 s5c IREF s5d VDD sg13_lv_pmos w=24u l=10u ng=32
XMs54 s5d IREF s5e VDD sg13_lv_pmos w=24u l=10u ng=32
XMs55 s5e IREF VDD VDD sg13_lv_pmos w=24u l=10u ng=32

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

* HALF-SCALE SINK
* 31 units are sunk, so code 32, with every source but the MSB's in IOUT, nets zero.
XMf1 fix IREF fb VDD sg13_lv_pmos w=23.25u l=10u ng=31            ; 31 units
XMf2 fb IREF fc VDD sg13_lv_pmos w=23.25u l=10u ng=31
XMf3 fc IREF fd VDD sg13_lv_pmos w=23.25u l=10u ng=31
XMf4 fd IREF fe VDD sg13_lv_pmos w=23.25u l=10u ng=31
XMf5 fe IREF VDD VDD sg13_lv_pmos w=23.25u l=10u ng=31
XMn1 fix fix n1b VSS sg13_lv_nmos w=2u l=10u                       ; 40 um2, Vgs 0.4 V
XMn2 n1b fix VSS VSS sg13_lv_nmos w=2u l=10u
XMn3 IOUT fix n3b VSS sg13_lv_nmos w=2u l=10u
XMn4 n3b fix VSS VSS sg13_lv_nmos w=2u l=10u

* WIRE LOADS
XCw1 IREF VSS cparasitic c=20f
XCw2 IOUT VSS cparasitic c=10f
XCw3 fix VSS cparasitic c=5f
XCw4 x5 VSS cparasitic c=5f
XCw5 x4 VSS cparasitic c=3f

.ends
