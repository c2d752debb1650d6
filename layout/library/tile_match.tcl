#---------------------------------------------------------------
# tile_match.tcl --- mirror and centroid examples of the library
#---------------------------------------------------------------
# Units suit the LDO's error amplifier: a few uA a side, L = 4 um for
# matching and output resistance. The p pairs take 4 fingers a unit against
# the n pairs' 2, for the pfet's larger AVT (12 against 8.2 mV um).

# Mirrors: 1:1, 1:4, 1:2
rostercells::mirror::interdigitated n {4 4 2} 1
rostercells::mirror::interdigitated n {4 4 2} 4
rostercells::mirror::interdigitated p {4 4 2} 2

# Pairs: AB over BA, and ABBA over BAAB twice
rostercells::centroid::pair n {4 4 2}
rostercells::centroid::pair p {4 4 4}
rostercells::centroid::pair n {4 4 2} ABBA BAAB ABBA BAAB
rostercells::centroid::pair p {4 4 4} ABBA BAAB ABBA BAAB
