*---------------------------------------------------------------
* ring_pmos_unit_np.spice --- ring_pmos_unit in a p-tap ring
*---------------------------------------------------------------
* The p ring's own metal is the port VSS, labelled at two opposite corners.
* VSS touches no device because it is the guard, tied to the substrate.
.subckt ring_pmos_unit_np D G S B VSS
X1 D G S B ring_pmos_unit
.ends
