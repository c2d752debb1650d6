# Builds the library's leaf cells and tiled examples at their library sizes
# into build/mag. Run by `make layout` in Magic (batch). Each size here is the
# one its schematic in cells/ states.
lappend auto_path [file join [pwd] lib]
package require rostercells

# Leaf cells at their default sizes.
rostercells::pass_finger 10
rostercells::nmos_unit 2 1 2
rostercells::pmos_unit 2 1 2

# Leaf cells at other sizes: the smallest, many fingers, odd fingers, long L.
rostercells::pass_finger 0.42 pass_finger_w0p42
rostercells::nmos_unit 0.42 0.5 1 nmos_unit_w0p42_nf1
rostercells::nmos_unit 1 4 3 nmos_unit_l4_nf3
rostercells::pmos_unit 5 0.5 8 pmos_unit_w5_nf8
quit -noprompt
