* Pair bench: transconductance mismatch of the two halves of every pair cell
* Written by benches/pair.py from the pair parameter sets; do not edit.
*
* Each cell's source is held at AC ground by a large capacitor while an ideal sink
* (or source, for PMOS) sets the tail to twice the design current. Both gates take the
* same DC level and the same 1 V AC drive, and both drains sit on one DC source, so
* each drain's AC current is that half's gm.

VSUPPLY vdd 0 {vdd}
VBIASN gate_n 0 1.0
VBIASP gate_p 0 0.3
EDRAINN drain_n 0 vdd 0 0.5
VDRAINP drain_p 0 0.5

* interdigitated_pair_1: 40 uA in each half
X1 da1 db1 ga1 gb1 s1 0 interdigitated_pair_1
VDA1 drain_n da1 0
VDB1 drain_n db1 0
VGA1 ga1 gate_n 0 ac 1
VGB1 gb1 gate_n 0 ac 1
ITAIL1 s1 0 80u
CHOLD1 s1 0 1

* interdigitated_pair_2: 5 uA in each half
X2 da2 db2 ga2 gb2 s2 0 interdigitated_pair_2
VDA2 drain_n da2 0
VDB2 drain_n db2 0
VGA2 ga2 gate_n 0 ac 1
VGB2 gb2 gate_n 0 ac 1
ITAIL2 s2 0 10u
CHOLD2 s2 0 1

* interdigitated_pair_3: 20 uA in each half
X3 da3 db3 ga3 gb3 s3 vdd interdigitated_pair_3
VDA3 drain_p da3 0
VDB3 drain_p db3 0
VGA3 ga3 gate_p 0 ac 1
VGB3 gb3 gate_p 0 ac 1
ITAIL3 vdd s3 40u
CHOLD3 s3 0 1

* common_centroid_pair_1: 50 uA in each half
X4 da4 db4 ga4 gb4 s4 0 common_centroid_pair_1
VDA4 drain_n da4 0
VDB4 drain_n db4 0
VGA4 ga4 gate_n 0 ac 1
VGB4 gb4 gate_n 0 ac 1
ITAIL4 s4 0 100u
CHOLD4 s4 0 1

* common_centroid_pair_2: 10 uA in each half
X5 da5 db5 ga5 gb5 s5 0 common_centroid_pair_2
VDA5 drain_n da5 0
VDB5 drain_n db5 0
VGA5 ga5 gate_n 0 ac 1
VGB5 gb5 gate_n 0 ac 1
ITAIL5 s5 0 20u
CHOLD5 s5 0 1

* common_centroid_pair_3: 20 uA in each half
X6 da6 db6 ga6 gb6 s6 0 common_centroid_pair_3
VDA6 drain_n da6 0
VDB6 drain_n db6 0
VGA6 ga6 gate_n 0 ac 1
VGB6 gb6 gate_n 0 ac 1
ITAIL6 s6 0 40u
CHOLD6 s6 0 1

* common_centroid_pair_4: 40 uA in each half
X7 da7 db7 ga7 gb7 s7 vdd common_centroid_pair_4
VDA7 drain_p da7 0
VDB7 drain_p db7 0
VGA7 ga7 gate_p 0 ac 1
VGB7 gb7 gate_p 0 ac 1
ITAIL7 vdd s7 80u
CHOLD7 s7 0 1

* common_centroid_pair_5: 80 uA in each half
X8 da8 db8 ga8 gb8 s8 vdd common_centroid_pair_5
VDA8 drain_p da8 0
VDB8 drain_p db8 0
VGA8 ga8 gate_p 0 ac 1
VGB8 gb8 gate_p 0 ac 1
ITAIL8 vdd s8 160u
CHOLD8 s8 0 1

* common_centroid_pair_6: 20 uA in each half
X9 da9 db9 ga9 gb9 s9 0 common_centroid_pair_6
VDA9 drain_n da9 0
VDB9 drain_n db9 0
VGA9 ga9 gate_n 0 ac 1
VGB9 gb9 gate_n 0 ac 1
ITAIL9 s9 0 40u
CHOLD9 s9 0 1

.control
ac lin 1 1k 1k
* interdigitated_pair_1
let gm_a = mag(i(vda1))
let gm_b = mag(i(vdb1))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* interdigitated_pair_2
let gm_a = mag(i(vda2))
let gm_b = mag(i(vdb2))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* interdigitated_pair_3
let gm_a = mag(i(vda3))
let gm_b = mag(i(vdb3))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_1
let gm_a = mag(i(vda4))
let gm_b = mag(i(vdb4))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_2
let gm_a = mag(i(vda5))
let gm_b = mag(i(vdb5))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_3
let gm_a = mag(i(vda6))
let gm_b = mag(i(vdb6))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_4
let gm_a = mag(i(vda7))
let gm_b = mag(i(vdb7))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_5
let gm_a = mag(i(vda8))
let gm_b = mag(i(vdb8))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
* common_centroid_pair_6
let gm_a = mag(i(vda9))
let gm_b = mag(i(vdb9))
let gm_mismatch_pct = real(100 * abs(gm_a - gm_b) / (0.5 * (gm_a + gm_b)))
print gm_mismatch_pct
.endc
.end
