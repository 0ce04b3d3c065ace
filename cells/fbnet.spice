.subckt fbnet SD SR INP INN OUT VCM VSS

* INPUT RESISTORS
* Every resistor is built of the same 10 kohm rppd unit, so the two gain
* ratios match and the trim step follows Rf.
* Rin is 7.5 kohm, two units in parallel then four in parallel, and Rf 50 kohm, for
* G = Rf/(Rin + 1/(2gm)) near 5.5. G is set by the top of the range: -10 dBm at 1 GHz and the
* slow corner, where T is highest, must stay under the op-amp's swing.
XRinp1 SD inp_mid VSS rppd w=1u l=38.65u
XRinp2 SD inp_mid VSS rppd w=1u l=38.65u
XRinp3 inp_mid INP VSS rppd w=1u l=38.65u
XRinp4 inp_mid INP VSS rppd w=1u l=38.65u
XRinp5 inp_mid INP VSS rppd w=1u l=38.65u
XRinp6 inp_mid INP VSS rppd w=1u l=38.65u
XRinn1 SR inn_mid VSS rppd w=1u l=38.65u
XRinn2 SR inn_mid VSS rppd w=1u l=38.65u
XRinn3 inn_mid INN VSS rppd w=1u l=38.65u
XRinn4 inn_mid INN VSS rppd w=1u l=38.65u
XRinn5 inn_mid INN VSS rppd w=1u l=38.65u
XRinn6 inn_mid INN VSS rppd w=1u l=38.65u

* REFERENCE SIDE
* 30 kohm here plus the 20 kohm source resistance of VCM makes Rf.
XRref1 INP ref1 VSS rppd w=1u l=38.65u
XRref2 ref1 ref2 VSS rppd w=1u l=38.65u
XRref3 ref2 VCM VSS rppd w=1u l=38.65u
XRref4 ref2 VCM VSS rppd w=1u l=38.65u

* FEEDBACK SIDE
XRfb1 INN fb1 VSS rppd w=1u l=38.65u
XRfb2 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb3 fb2 fb3 VSS rppd w=1u l=38.65u
XRfb4 fb3 fb4 VSS rppd w=1u l=38.65u
XRfb5 fb4 OUT VSS rppd w=1u l=38.65u

* PHASE-ADVANCE CAPACITORS
* The op-amp's large input pair puts pF of gate capacitance on INN, which with Rin || Rf took
* 30 to 40 degrees from the loop at its crossover in block runs. Cf across each Rf cancels that pole. Both sides
* carry one, so the difference gain rolls off alike, near 5 MHz.
XCfb INN OUT cap_cmim w=17u l=17u                ; 0.64 pF
XCref INP VCM cap_cmim w=17u l=17u

* WIRING
XCwinp INP VSS cparasitic c=5f
XCwinn INN VSS cparasitic c=5f
.ends fbnet
