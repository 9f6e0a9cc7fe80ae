* garbled.spice : a MOS without its width
.subckt garbled A B VSS
XM1 A B VSS VSS sg13_lv_pmos l=1u ad=1p as=1p
.ends garbled
