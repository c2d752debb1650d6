# Guard ring pieces at the library's ring unit (2 um edges).
foreach kind {p n} {
    rostercells::guard_edge $kind
    rostercells::guard_corner $kind
}
# The least edge length, 0.36 um, as drawn for a tight ring.
rostercells::guard_edge p 0.36 guard_edge_p_l0p36
rostercells::guard_edge n 0.36 guard_edge_n_l0p36
