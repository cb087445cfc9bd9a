* ota, a small netlist in the form Magic writes: 1 uA through each cell's own VDD strap, 2 kohm to the left cell
* and 0.5 kohm to the right
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
X0 VDD__a1 VDD__a1 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 w=1 l=1
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 VDD__c1 VDD__c1 VDD__c1 VDD__c1 sky130_fd_pr__pfet_01v8 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
X4 VDD__a1 VDD__a1 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 w=3 l=1
X5 VDD__c1 VDD__c1 VDD__c1 VDD__c1 sky130_fd_pr__pfet_01v8 w=3 l=1
Rw0 VDD VDD__a1 2000
Rw1 VDD__a1 VCM 998000
Rw2 VDD VDD__c1 500
Rw3 VDD__c1 VCM 999500
Rw4 OUTP VCM 1000
Rw5 OUTN VCM 1000
Rw6 CMC VCM 1000
Rw7 IBIAS VSS 1000
Cw0 OUTP VSS 1e-15
.ends ota
