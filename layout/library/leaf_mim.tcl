#---------------------------------------------------------------
# leaf_mim.tcl --- mim_unit sizes of the library
#---------------------------------------------------------------
# C is the kit's nominal plate figure, 2 fF/um2 x (W+0.15)(L+0.15).

# Default, 10 x 10 um, 206 fF
rostercells::mim_unit 10 10

# Miller plate, the largest, 30 x 30 um, 1.82 pF; two make 3.6 pF
rostercells::mim_unit 30 30 mim_unit_w30_l30

# Feed-forward across the divider's upper part, 22.2 x 22.2 um, 1.00 pF
rostercells::mim_unit 22.2 22.2 mim_unit_w22p2_l22p2

# Smallest plate, and a long narrow one that keeps W and L apart in LVS
rostercells::mim_unit 1 1 mim_unit_w1_l1
rostercells::mim_unit 30 4 mim_unit_w30_l4
