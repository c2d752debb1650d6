#---------------------------------------------------------------
# tile_ring.tcl --- guard-ring examples of the library
#---------------------------------------------------------------
# Leaf cells in one ring each
rostercells::ring::around pmos_unit n
rostercells::ring::around nmos_unit p

# ring_pmos_unit inside a p ring on VSS
rostercells::ring::around ring_pmos_unit p -net VSS -name ring_pmos_unit_np
