# pass_finger, nmos_unit and pmos_unit: default sizes, then the smallest,
# many fingers, odd fingers and a long L.
rostercells::pass_finger 10
rostercells::nmos_unit 2 1 2
rostercells::pmos_unit 2 1 2
rostercells::pass_finger 0.42 pass_finger_w0p42
rostercells::nmos_unit 0.42 0.5 1 nmos_unit_w0p42_nf1
rostercells::nmos_unit 1 4 3 nmos_unit_l4_nf3
rostercells::pmos_unit 5 0.5 8 pmos_unit_w5_nf8
