* Two cells for the supply-drop tests. Each holds a shorted dummy on each supply, sized apart from the other
* cell's, and both hold a 3 um PMOS dummy that only the resistors can tell apart.

.subckt drop_left VDD VSS
XM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1
.ends drop_left

.subckt drop_right VDD VSS
XM0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1
.ends drop_right

.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
Xleft VDD VSS drop_left
Xright VDD VSS drop_right
.ends ota
