* drawn.spice : drawn cell of the area test, footprint 154 um2
.subckt drawn A B VSS
XM1 A B VSS VSS sg13_lv_pmos w=2u l=1u ad=1p as=1p pd=4u ps=4u
XR1 A B VSS rhigh w=0.5u l=100u
.ends drawn
