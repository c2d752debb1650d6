# Resistor ladders. ladder_5 is the LDO's feedback divider: 5 units of
# W 2.85 um, L 420 um (3 segments of 140 um each), the tap T2 at 2 of 5
# units (VFB = 0.4 SENSE): 1.5 MOhm, 2.0 uA at 3.0 V, 6.6 mV of VOUT at
# 3 sigma of mismatch by hand (doc/ladder_mismatch.md).
rostercells::ladder::divider 5 2 2.85 420
# ladder_10: 10 units of one W 0.69 um, L 20 um segment each, taps at 2, 5
# and 8 units: taps on both edges of the array, TOP on the lower edge.
rostercells::ladder::divider 10 {2 5 8} 0.69 20
