# A test case for the benches' false operating points: blocks/ota/sizing.toml as main held it at 341876d,
# with the sensor's resistors cut from 4500 um to 1356 um (about 10 MOhm at 7376 Ohm/um) in 12 legs of 113 um.
# Copied from that file with only [sensor_network] changed; it is not written by the sizing code.
candidate = "boosted"
sensor = "resistors"

[currents]
tail = 120
branch = 70
top = 130
share = 80
sense_tail = 20
booster_tail = 5
booster_top = 5
ibias = 10
bias_branch = 10

# MIM capacitor from each booster output to VDD, side in um
[compensation]
booster_side = 3.0

# the resistive sensor: res_xhigh_po_0p35 from each output to SM in straight legs, a MIM bridge
# across each, side in um
[sensor_network]
length = 1356.0
legs = 12
bridge_side = 5.0

# wiring budget, fF per net
[wiring]
FP = 25.0
FN = 25.0
GCP = 5.0
GCN = 5.0
OUTP = 15.0
OUTN = 15.0
YAP = 3.0
YBP = 3.0
MBP = 3.0
YAN = 3.0
YBN = 3.0
MBN = 3.0

[cell.pair]
kind = "common_centroid_pair"
current = 60.0
flavour = "nfet_01v8"
w = 9.5
l = 1.0
fingers = 8
unit = "AABBBBAA"

[cell.tail]
kind = "current_mirror"
current = 10.0
ratio = 12
flavour = "nfet_01v8"
w = 4.25
l = 2.0
fingers = 2

[cell.sink]
kind = "cascode_stack"
current = 70.0
lower = {flavour = "nfet_01v8", w = 4.25, l = 2.0, fingers = 14}
upper = {flavour = "nfet_01v8", w = 10.7, l = 1.0, fingers = 4}

[cell.top]
kind = "cascode_stack"
current = 70.0
lower = {flavour = "pfet_01v8", w = 6.95, l = 2.0, fingers = 10}
upper = {flavour = "pfet_01v8_lvt", w = 9.0, l = 0.5, fingers = 6}

[cell.share]
kind = "common_centroid_pair"
current = 80.0
flavour = "pfet_01v8_lvt"
w = 2.6
l = 0.5
fingers = 16
unit = "AABBBBAA"

[cell.sense]
kind = "common_centroid_pair"
current = 10.0
flavour = "nfet_01v8_lvt"
w = 0.7
l = 0.5
fingers = 4
unit = "AABBBBAA"

[cell.sense_load]
kind = "common_centroid_pair"
current = 20.0
flavour = "pfet_01v8_lvt"
w = 2.6
l = 0.5
fingers = 4
unit = "AABBBBAA"

[cell.sense_tails]
kind = "common_centroid_pair"
current = 20.0
flavour = "nfet_01v8"
w = 4.25
l = 2.0
fingers = 4
unit = "ABBA"

[cell.bias_p]
kind = "current_mirror"
current = 10.0
ratio = 1
flavour = "pfet_01v8"
w = 6.95
l = 2.0
fingers = 2

[cell.bias_sinks]
kind = "common_centroid_pair"
current = 10.0
flavour = "nfet_01v8"
w = 4.25
l = 2.0
fingers = 2
unit = "ABBA"

[cell.vcn]
kind = "cascode_stack"
current = 10.0
lower = {flavour = "nfet_01v8", w = 1.05, l = 2.0, fingers = 1}
upper = {flavour = "nfet_01v8", w = 6.1, l = 1.0, fingers = 1}

[cell.vcp]
kind = "cascode_stack"
current = 10.0
lower = {flavour = "pfet_01v8_lvt", w = 2.05, l = 1.0, fingers = 1}
upper = {flavour = "pfet_01v8_lvt", w = 7.7, l = 0.5, fingers = 1}

[cell.booster_pair]
kind = "common_centroid_pair"
current = 2.5
flavour = "nfet_01v8"
w = 0.5
l = 0.5
fingers = 2
unit = "ABBA"

[cell.booster_stack]
kind = "cascode_stack"
current = 2.5
lower = {flavour = "pfet_01v8", w = 6.95, l = 2.0, fingers = 1}
upper = {flavour = "pfet_01v8_lvt", w = 1.95, l = 0.5, fingers = 1}

[cell.booster_mirror]
kind = "current_mirror"
current = 2.5
ratio = 1
flavour = "nfet_01v8"
w = 0.6
l = 1.0
fingers = 2

[cell.booster_tails]
kind = "common_centroid_pair"
current = 5.0
flavour = "nfet_01v8"
w = 2.1
l = 2.0
fingers = 2
unit = "ABBA"
