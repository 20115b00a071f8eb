* ==============================================================================
* drive.spice : switch gate driver from kit inverters
* ==============================================================================

* Two inverters in a chain cost four devices a line, where a buffer and an
* inverter cost six; the whole-circuit run is priced by its device count.
.subckt adaplex_drive a y yb vddd vss
xfirst   yb a  vddd vss sg13g2_inv_4
xsecond  y  yb vddd vss sg13g2_inv_4
.ends adaplex_drive
