* ota, a small netlist in the form Magic writes: the left cell's dummies sit 1.000 mV from each pin, the right
* cell's at the pins
.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
X0 VDD__a1 VDD__a1 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 VSS__b1 VSS__b1 VSS__b1 VSS__b1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 VDD__a1 VDD__a1 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
* 1 uA from VDD to VCM through 1 kohm of strap
Rw0 VDD VDD__a1 1000
Rw1 VDD__a1 VCM 999000
* the bench's 10 uA into IBIAS, back to VSS through 100 ohm of strap
Rw2 IBIAS VSS__b1 1000
Rw3 VSS__b1 VSS 100
* the outputs and CMC at VCM, so that the bench's operating point holds
Rw4 OUTP VCM 1000
Rw5 OUTN VCM 1000
Rw6 CMC VCM 1000
Cw0 OUTP VSS__b1 1e-15
Cw1 OUTN VSS__b1 1e-15
.ends ota
