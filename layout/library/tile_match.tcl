# Mirror and centroid tilers: the library's matched examples.
# Units suit the LDO's error amplifier: a few uA a side, L = 4 um for
# matching and output resistance. Each size is the one its schematic in
# cells/ states.
# Mirrors: unit W = 4 um, L = 4 um, 2 fingers (32 um2); 1:1, 1:4, 1:2.
rostercells::mirror::interdigitated n {4 4 2} 1
rostercells::mirror::interdigitated n {4 4 2} 4
rostercells::mirror::interdigitated p {4 4 2} 2
# Pairs: n unit W = 4 um, L = 4 um, 2 fingers (32 um2); p unit 4 fingers
# (64 um2), for the pfet's larger mismatch (12 against 8.2 mV um).
rostercells::centroid::pair n {4 4 2}
rostercells::centroid::pair p {4 4 4}
rostercells::centroid::pair n {4 4 2} ABBA BAAB ABBA BAAB
rostercells::centroid::pair p {4 4 4} ABBA BAAB ABBA BAAB
