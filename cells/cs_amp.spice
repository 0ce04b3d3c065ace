.subckt cs_amp A OUT VBCS VDD VSS

* AMPLIFIER
XM1 OUT A VSS VSS sg13_lv_nmos w=79.2u l=0.13u ng=24    ; 2.1 mA at tt, 3.3 um fingers halve the drain strips on D
XRL VDD OUT VSS rppd w=8u l=8.326u                      ; 279 ohm

* REPLICA BIAS
* Two fingers of XM1 under twelve units of RL, diode connected. XM1's drain then sits at the
* same Vgs as its gate, so the mirror holds 12:1 at equal Vds, D stays a threshold above
* XM1's Vdsat at every corner, and the drop on RL is VDD - Vgs without a loop. The load is
* drawn as units identical to RL because each rppd head adds its own resistance.
XMB VG VG VSS VSS sg13_lv_nmos w=6.6u l=0.13u ng=2
XRLB1 VDD RB1 VSS rppd w=8u l=8.326u
XRLB2 RB1 RB2 VSS rppd w=8u l=8.326u
XRLB3 RB2 RB3 VSS rppd w=8u l=8.326u
XRLB4 RB3 RB4 VSS rppd w=8u l=8.326u
XRLB5 RB4 RB5 VSS rppd w=8u l=8.326u
XRLB6 RB5 RB6 VSS rppd w=8u l=8.326u
XRLB7 RB6 RB7 VSS rppd w=8u l=8.326u
XRLB8 RB7 RB8 VSS rppd w=8u l=8.326u
XRLB9 RB8 RB9 VSS rppd w=8u l=8.326u
XRLB10 RB9 RB10 VSS rppd w=8u l=8.326u
XRLB11 RB10 RB11 VSS rppd w=8u l=8.326u
XRLB12 RB11 VG VSS rppd w=8u l=8.326u
XRB VG VBCS VSS rppd w=0.5u l=3.6u                      ; 2 kohm and 1 pF keep RF out of the replica
XCDEC VBCS VSS cap_cmim w=25.8u l=25.8u

* SUPPLY DECOUPLING
XCVDD VDD VSS cap_cmim w=78u l=25.8u     ; 3.1 pF beside XM1 and RL, so RL's RF current returns inside the core

.ends cs_amp
