*---------------------------------------------------------------
* ring_pmos_unit.spice --- pmos_unit in an n-tap ring
*---------------------------------------------------------------
* The ring's n-well fills the inside and joins the unit's well, and the ring
* is strapped in met1 to the unit's B strip at both ends, so the ring is B.
.subckt ring_pmos_unit D G S B
X1 D G S B pmos_unit
.ends
