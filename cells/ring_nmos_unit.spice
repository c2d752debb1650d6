* ring_nmos_unit: nmos_unit inside a p-tap ring. The ring taps the substrate,
* which is the unit's body B.
.subckt ring_nmos_unit D G S B
X1 D G S B nmos_unit
.ends
