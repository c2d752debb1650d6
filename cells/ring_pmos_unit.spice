* ring_pmos_unit: pmos_unit inside an n-tap ring. The ring's n-well fills the
* inside and joins the unit's well, so the ring is the body B.
.subckt ring_pmos_unit D G S B
X1 D G S B pmos_unit
.ends
