* Mirror bench: output current of every current-mirror cell against its drawn ratio
* Written by benches/mirror.py from the mirror parameter sets; do not edit.
*
* An ideal source drives each cell's design current into the diode-connected reference
* (out of it, for PMOS). A unity-gain copy of the reference's drain voltage holds the
* output drain at the same voltage through a 0 V ammeter, so the two sides differ only
* in their drawn finger counts. The figure is |Iout / (ratio * Iref) - 1| in percent.

VSUPPLY vdd 0 {vdd}

* current_mirror_1: 1:4 at 10 uA in the reference
X1 in1 out1 0 0 current_mirror_1
IREF1 vdd in1 10u
EOUT1 hold1 0 in1 0 1
VOUT1 hold1 out1 0

* current_mirror_2: 1:2 at 20 uA in the reference
X2 in2 out2 vdd vdd current_mirror_2
IREF2 in2 0 20u
EOUT2 hold2 0 in2 0 1
VOUT2 out2 hold2 0

* current_mirror_3: 1:1 at 5 uA in the reference
X3 in3 out3 0 0 current_mirror_3
IREF3 vdd in3 5u
EOUT3 hold3 0 in3 0 1
VOUT3 hold3 out3 0

* current_mirror_4: 1:2 at 10 uA in the reference
X4 in4 out4 vdd vdd current_mirror_4
IREF4 in4 0 10u
EOUT4 hold4 0 in4 0 1
VOUT4 out4 hold4 0

.control
op
* current_mirror_1
let ratio_error_pct = 100 * abs(i(vout1) / 4e-05 - 1)
print ratio_error_pct
* current_mirror_2
let ratio_error_pct = 100 * abs(i(vout2) / 4e-05 - 1)
print ratio_error_pct
* current_mirror_3
let ratio_error_pct = 100 * abs(i(vout3) / 5e-06 - 1)
print ratio_error_pct
* current_mirror_4
let ratio_error_pct = 100 * abs(i(vout4) / 2e-05 - 1)
print ratio_error_pct
.endc
.end
