*---------------------------------------------------------------
* ring_nmos_unit.spice --- nmos_unit in a p-tap ring
*---------------------------------------------------------------
* The ring taps the substrate, which is the unit's body B, and is strapped
* in met1 to the unit's B strip at both ends, so the ring is B in metal.
.subckt ring_nmos_unit D G S B
X1 D G S B nmos_unit
.ends
