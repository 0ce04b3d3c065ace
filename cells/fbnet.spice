.subckt fbnet SD SR INP INN OUT VCM VSS

* UNIT
* Every resistor is built of the same 10 kohm rppd unit, so each ratio is a count of units and
* the trim step follows Rf.

* SD SIDE
* The replica runs four times the pair's current at the same density, so SR's source
* resistance is a quarter of SD's at every corner. The SR side is therefore built at a quarter
* of the SD side's impedance, Rin and Rf alike, and the two gains Rref/(Rin + rs) stay equal
* whatever rs does. VCM's own 20 kohm is part of Rref.
XRinp1 SD inp_mid VSS rppd w=1u l=38.65u          ; 7.5 kohm
XRinp2 SD inp_mid VSS rppd w=1u l=38.65u
XRinp3 inp_mid INP VSS rppd w=1u l=38.65u
XRinp4 inp_mid INP VSS rppd w=1u l=38.65u
XRinp5 inp_mid INP VSS rppd w=1u l=38.65u
XRinp6 inp_mid INP VSS rppd w=1u l=38.65u
XRref1 INP ref1 VSS rppd w=1u l=38.65u            ; 35 kohm, 55 kohm with VCM's source
XRref2 ref1 ref2 VSS rppd w=1u l=38.65u
XRref3 ref2 ref3 VSS rppd w=1u l=38.65u
XRref4 ref3 VCM VSS rppd w=1u l=38.65u
XRref5 ref3 VCM VSS rppd w=1u l=38.65u

* SR SIDE
* G = Rf/(Rin + rs) is 5.3 to 6.2 over the corners, set by -10 dBm at 1 GHz and the slow
* corner, where T is highest and the output must stay under the op-amp's swing.
XRinn1 SR inn_mid VSS rppd w=1u l=38.65u          ; 1.875 kohm
XRinn2 SR inn_mid VSS rppd w=1u l=38.65u
XRinn3 SR inn_mid VSS rppd w=1u l=38.65u
XRinn4 SR inn_mid VSS rppd w=1u l=38.65u
XRinn5 SR inn_mid VSS rppd w=1u l=38.65u
XRinn6 SR inn_mid VSS rppd w=1u l=38.65u
XRinn7 SR inn_mid VSS rppd w=1u l=38.65u
XRinn8 SR inn_mid VSS rppd w=1u l=38.65u
XRinn9 inn_mid INN VSS rppd w=1u l=38.65u
XRinn10 inn_mid INN VSS rppd w=1u l=38.65u
XRinn11 inn_mid INN VSS rppd w=1u l=38.65u
XRinn12 inn_mid INN VSS rppd w=1u l=38.65u
XRinn13 inn_mid INN VSS rppd w=1u l=38.65u
XRinn14 inn_mid INN VSS rppd w=1u l=38.65u
XRinn15 inn_mid INN VSS rppd w=1u l=38.65u
XRinn16 inn_mid INN VSS rppd w=1u l=38.65u
XRinn17 inn_mid INN VSS rppd w=1u l=38.65u
XRinn18 inn_mid INN VSS rppd w=1u l=38.65u
XRinn19 inn_mid INN VSS rppd w=1u l=38.65u
XRinn20 inn_mid INN VSS rppd w=1u l=38.65u
XRinn21 inn_mid INN VSS rppd w=1u l=38.65u
XRinn22 inn_mid INN VSS rppd w=1u l=38.65u
XRinn23 inn_mid INN VSS rppd w=1u l=38.65u
XRinn24 inn_mid INN VSS rppd w=1u l=38.65u
XRfb1 INN fb1 VSS rppd w=1u l=38.65u              ; 13.75 kohm
XRfb2 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb3 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb4 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb5 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb6 fb2 OUT VSS rppd w=1u l=38.65u
XRfb7 fb2 OUT VSS rppd w=1u l=38.65u
XRfb8 fb2 OUT VSS rppd w=1u l=38.65u
XRfb9 fb2 OUT VSS rppd w=1u l=38.65u
XRfb10 fb2 OUT VSS rppd w=1u l=38.65u
XRfb11 fb2 OUT VSS rppd w=1u l=38.65u
XRfb12 fb2 OUT VSS rppd w=1u l=38.65u
XRfb13 fb2 OUT VSS rppd w=1u l=38.65u

* PHASE-ADVANCE CAPACITORS
* The op-amp's input pair puts pF of gate capacitance on INN and INP, which with the resistors
* around them took 30 to 40 degrees from the loop at its crossover. The capacitor across Rf
* cancels that pole at INN, and the one across the arm does the same at INP. Their time
* constants are 11 and 21 ns, so the two gains part only at a few MHz, far above a reading's band.
XCfb INN OUT cap_cmim w=23u l=23u                 ; 0.79 pF, larger ones lift the crossover at slow
XCref INP VCM cap_cmim w=20u l=20u                ; 0.60 pF across the arm

* WIRING
XCwinp INP VSS cparasitic c=5f
XCwinn INN VSS cparasitic c=5f
.ends fbnet
