* guard_edge_n: a n+ n-well tap piece of a guard ring. A tap is a wire:
* the piece holds no device. Port G is the ring's net.
.subckt guard_edge_n G
.ends
