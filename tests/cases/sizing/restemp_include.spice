*---------------------------------------------------------------
* restemp_include.spice --- a netlist that includes a schematic
*---------------------------------------------------------------
.include cells/xres_segment.spice
X1 a 0 0 xres_segment
