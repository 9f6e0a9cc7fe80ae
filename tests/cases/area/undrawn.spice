* undrawn.spice : undrawn block of the area test
.subckt undrawn A B VSS
XC1 A B cap_cmim w=10u l=10u
XM1 A B VSS VSS sg13_lv_nmos w=4u l=0.5u ad=2p as=3p pd=8u ps=8u
XSUB A B VSS drawn
.ends undrawn
