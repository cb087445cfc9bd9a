* Switch bench: on-resistance of every transmission-gate cell at four levels of the switch node
* Written by benches/switch.py from the transmission-gate parameter sets; do not edit.
*
* Each cell is turned on, CK at VDD and CKB at 0, and one copy of it stands at each level:
* 0.2 V, VDD/2, 1.05 V (the OTA's input common mode) and VDD - 0.2 V. Ideal sources hold
* A 0.5 mV under the level and B 0.5 mV over it. The figure is 1 mV over the mean
* of the current out of A and the current into B, so the junction leakage at the two ends,
* nearly equal at nearly equal voltages, drops out.

VSUPPLY vdd 0 {vdd}

* transmission_gate_1: on, one copy per level
X1_low a1_low b1_low vdd 0 vdd 0 transmission_gate_1
Va1_low a1_low 0 {0.2-0.0005}
Vb1_low b1_low 0 {0.2+0.0005}
X1_half a1_half b1_half vdd 0 vdd 0 transmission_gate_1
Va1_half a1_half 0 {vdd/2-0.0005}
Vb1_half b1_half 0 {vdd/2+0.0005}
X1_vcmi a1_vcmi b1_vcmi vdd 0 vdd 0 transmission_gate_1
Va1_vcmi a1_vcmi 0 {1.05-0.0005}
Vb1_vcmi b1_vcmi 0 {1.05+0.0005}
X1_top a1_top b1_top vdd 0 vdd 0 transmission_gate_1
Va1_top a1_top 0 {vdd-0.2-0.0005}
Vb1_top b1_top 0 {vdd-0.2+0.0005}

* transmission_gate_2: on, one copy per level
X2_low a2_low b2_low vdd 0 vdd 0 transmission_gate_2
Va2_low a2_low 0 {0.2-0.0005}
Vb2_low b2_low 0 {0.2+0.0005}
X2_half a2_half b2_half vdd 0 vdd 0 transmission_gate_2
Va2_half a2_half 0 {vdd/2-0.0005}
Vb2_half b2_half 0 {vdd/2+0.0005}
X2_vcmi a2_vcmi b2_vcmi vdd 0 vdd 0 transmission_gate_2
Va2_vcmi a2_vcmi 0 {1.05-0.0005}
Vb2_vcmi b2_vcmi 0 {1.05+0.0005}
X2_top a2_top b2_top vdd 0 vdd 0 transmission_gate_2
Va2_top a2_top 0 {vdd-0.2-0.0005}
Vb2_top b2_top 0 {vdd-0.2+0.0005}

* transmission_gate_3: on, one copy per level
X3_low a3_low b3_low vdd 0 vdd 0 transmission_gate_3
Va3_low a3_low 0 {0.2-0.0005}
Vb3_low b3_low 0 {0.2+0.0005}
X3_half a3_half b3_half vdd 0 vdd 0 transmission_gate_3
Va3_half a3_half 0 {vdd/2-0.0005}
Vb3_half b3_half 0 {vdd/2+0.0005}
X3_vcmi a3_vcmi b3_vcmi vdd 0 vdd 0 transmission_gate_3
Va3_vcmi a3_vcmi 0 {1.05-0.0005}
Vb3_vcmi b3_vcmi 0 {1.05+0.0005}
X3_top a3_top b3_top vdd 0 vdd 0 transmission_gate_3
Va3_top a3_top 0 {vdd-0.2-0.0005}
Vb3_top b3_top 0 {vdd-0.2+0.0005}

.control
op
* transmission_gate_1
let ron_0v2_ohm = 0.001 / (0.5 * (i(va1_low) - i(vb1_low)))
print ron_0v2_ohm
let ron_half_ohm = 0.001 / (0.5 * (i(va1_half) - i(vb1_half)))
print ron_half_ohm
let ron_1v05_ohm = 0.001 / (0.5 * (i(va1_vcmi) - i(vb1_vcmi)))
print ron_1v05_ohm
let ron_top_ohm = 0.001 / (0.5 * (i(va1_top) - i(vb1_top)))
print ron_top_ohm
* transmission_gate_2
let ron_0v2_ohm = 0.001 / (0.5 * (i(va2_low) - i(vb2_low)))
print ron_0v2_ohm
let ron_half_ohm = 0.001 / (0.5 * (i(va2_half) - i(vb2_half)))
print ron_half_ohm
let ron_1v05_ohm = 0.001 / (0.5 * (i(va2_vcmi) - i(vb2_vcmi)))
print ron_1v05_ohm
let ron_top_ohm = 0.001 / (0.5 * (i(va2_top) - i(vb2_top)))
print ron_top_ohm
* transmission_gate_3
let ron_0v2_ohm = 0.001 / (0.5 * (i(va3_low) - i(vb3_low)))
print ron_0v2_ohm
let ron_half_ohm = 0.001 / (0.5 * (i(va3_half) - i(vb3_half)))
print ron_half_ohm
let ron_1v05_ohm = 0.001 / (0.5 * (i(va3_vcmi) - i(vb3_vcmi)))
print ron_1v05_ohm
let ron_top_ohm = 0.001 / (0.5 * (i(va3_top) - i(vb3_top)))
print ron_top_ohm
.endc
.end
