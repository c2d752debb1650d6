# Bad input to the guard ring pieces: just past each limit an error naming
# the argument and the limit and no .mag; at the limit, the piece is drawn.
t::leaf_args guard_args {
    ge_p_ok          guard_edge   {p}             ok
    ge_n_ok          guard_edge   {n 2}           ok
    ge_len_min_ok    guard_edge   {p 0.36}        ok
    ge_len_below     guard_edge   {p 0.355}       {LENGTH = 0.355 um is below the minimum 0.36 um}
    ge_len_above     guard_edge   {n 100.005}     {LENGTH = 100.005 um is above the maximum 100 um}
    ge_len_offgrid   guard_edge   {p 2.001}       {LENGTH = 2.001 um is off the 0.005 um grid}
    ge_len_nan       guard_edge   {p two}         {LENGTH = 'two' is not a number}
    ge_kind_bad      guard_edge   {x 2}           {KIND = 'x' is not a ring kind (p or n)}
    ge_kind_case     guard_edge   {P 2}           {KIND = 'P' is not a ring kind (p or n)}
    ge_missing       guard_edge   {}              {KIND missing}
    gc_ok            guard_corner {n}             ok
    gc_kind_bad      guard_corner {pn}            {KIND = 'pn' is not a ring kind (p or n)}
    gc_missing       guard_corner {}              {KIND missing}
    gc_name_bad      guard_corner {p a-b}         {name = 'a-b' is not a cell name}
}
