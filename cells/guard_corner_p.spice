* guard_corner_p: a p+ substrate tap piece of a guard ring. A tap is a wire:
* the piece holds no device. Port G is the ring's net.
.subckt guard_corner_p G
.ends
