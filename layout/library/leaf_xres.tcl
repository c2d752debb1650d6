# xres_segment: the default, W = 0.69 um, L = 95 um, about 300 kOhm, one
# unit of a 5-unit 1.5 MOhm ladder; then a shorter one, the least size and
# the widest width.
rostercells::xres_segment 0.69 95
rostercells::xres_segment 0.69 20 xres_segment_l20
rostercells::xres_segment 0.35 0.51 xres_segment_w0p35_l0p51
rostercells::xres_segment 5.73 2 xres_segment_w5p73_l2
