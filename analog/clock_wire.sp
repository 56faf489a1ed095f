* One half of the centre-fed clock distribution wire, 160 um in four sections
.subckt clock_wire in t1 t2 t3 t4 vss

* 40 um a section: 0.4 ohm/um and 0.25 fF/um, C lumped at the far end of each section
R1 in t1 {16*res_scale}
C1 t1 vss {10f*cap_scale*wire_scale}
R2 t1 t2 {16*res_scale}
C2 t2 vss {10f*cap_scale*wire_scale}
R3 t2 t3 {16*res_scale}
C3 t3 vss {10f*cap_scale*wire_scale}
R4 t3 t4 {16*res_scale}
C4 t4 vss {10f*cap_scale*wire_scale}
.ends clock_wire
