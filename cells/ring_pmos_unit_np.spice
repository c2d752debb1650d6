* ring_pmos_unit_np: ring_pmos_unit (a pmos_unit in its n-tap ring) inside a
* p-tap ring on VSS, the substrate. VSS touches no device: it is the guard.
.subckt ring_pmos_unit_np D G S B VSS
X1 D G S B ring_pmos_unit
.ends
