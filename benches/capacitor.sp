* Capacitor bench: capacitance ratio between the groups of every MIM array cell
* Written by benches/capacitor.py from the MIM array parameter sets; do not edit.
*
* Each group of an array is measured in an instance of its own. An AC source of 1 V drives
* the group's top plate, its bottom plate returns to ground through a 0 V ammeter, and every
* other port is grounded. The ammeter then reads only the capacitance between the group's two
* plates, routing included, and nothing of the plates' capacitance to other nets. Each group's
* capacitance is divided by its unit count, and the figure is the largest of these over the
* least, less one, in percent.

* mim_array_1: groups A B C D of 4:4:8:8 units
X1A t1A b1A 0 0 0 0 0 0 0 mim_array_1
VT1A t1A 0 dc 0 ac 1
VB1A b1A 0 0
X1B 0 0 t1B b1B 0 0 0 0 0 mim_array_1
VT1B t1B 0 dc 0 ac 1
VB1B b1B 0 0
X1C 0 0 0 0 t1C b1C 0 0 0 mim_array_1
VT1C t1C 0 dc 0 ac 1
VB1C b1C 0 0
X1D 0 0 0 0 0 0 t1D b1D 0 mim_array_1
VT1D t1D 0 dc 0 ac 1
VB1D b1D 0 0

* mim_array_2: groups A B of 2:4 units
X2A t2A b2A 0 0 0 mim_array_2
VT2A t2A 0 dc 0 ac 1
VB2A b2A 0 0
X2B 0 0 t2B b2B 0 mim_array_2
VT2B t2B 0 dc 0 ac 1
VB2B b2B 0 0

* mim_array_3: groups A B C of 1:2:4 units
X3A t3A b3A 0 0 0 0 0 mim_array_3
VT3A t3A 0 dc 0 ac 1
VB3A b3A 0 0
X3B 0 0 t3B b3B 0 0 0 mim_array_3
VT3B t3B 0 dc 0 ac 1
VB3B b3B 0 0
X3C 0 0 0 0 t3C b3C 0 mim_array_3
VT3C t3C 0 dc 0 ac 1
VB3C b3C 0 0

.control
ac lin 1 1e+06 1e+06
* mim_array_1
let unitA = mag(i(vb1A)) / (2 * pi * 1e+06) / 4
let unitB = mag(i(vb1B)) / (2 * pi * 1e+06) / 4
let unitC = mag(i(vb1C)) / (2 * pi * 1e+06) / 8
let unitD = mag(i(vb1D)) / (2 * pi * 1e+06) / 8
compose units values unitA unitB unitC unitD
let ratio_error_pct = 100 * (vecmax(units) / vecmin(units) - 1)
print ratio_error_pct
* mim_array_2
let unitA = mag(i(vb2A)) / (2 * pi * 1e+06) / 2
let unitB = mag(i(vb2B)) / (2 * pi * 1e+06) / 4
compose units values unitA unitB
let ratio_error_pct = 100 * (vecmax(units) / vecmin(units) - 1)
print ratio_error_pct
* mim_array_3
let unitA = mag(i(vb3A)) / (2 * pi * 1e+06) / 1
let unitB = mag(i(vb3B)) / (2 * pi * 1e+06) / 2
let unitC = mag(i(vb3C)) / (2 * pi * 1e+06) / 4
compose units values unitA unitB unitC
let ratio_error_pct = 100 * (vecmax(units) / vecmin(units) - 1)
print ratio_error_pct
.endc
.end
