# Guard rings around a leaf cell and around a tiled cell.
rostercells::ring::around pmos_unit n
rostercells::ring::around nmos_unit p
# A pmos_unit in its n-well ring, then a p-tap ring around that tiled cell.
rostercells::ring::around ring_pmos_unit p -net VSS -name ring_pmos_unit_np
