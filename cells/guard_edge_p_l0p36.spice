* guard_edge_p_l0p36: guard_edge_p at its least length, 0.36 um. A tap is a
* wire: the piece holds no device. Port G is the ring's net.
.subckt guard_edge_p_l0p36 G
.ends
