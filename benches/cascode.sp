* Cascode bench: output resistance of every cascode-stack cell over that of its lower device alone
* Written by benches/cascode.py from the cascode parameter sets; do not edit.
*
* Instance A is the whole stack. An ideal source sets its design current into the drain
* (out of it, for PMOS) and carries a 1 A AC drive. A slow servo on the lower gate holds
* the drain 0.8 V from the rail, and one on the upper gate holds the middle node 0.4 V
* from the rail; each servo reaches its gate through 1 GOhm with 1 F to ground, so both
* gates are at AC ground at 1 kHz and v(D) there is the stack's output resistance.
* Instance B is a second copy with its upper device switched off and its drain joined to
* the middle node, so only the lower device carries the same current and AC drive; its
* lower-gate servo holds the middle node at instance A's middle voltage. The figure is
* |v(D) of A| / |v(MID) of B| at 1 kHz.

VSUPPLY vdd 0 {vdd}

* cascode_stack_1: 40 uA
VDRAIN1 drain1 0 0.8
VMIDDLE1 middle1 0 0.4
X1a d1a gu1a mid1a gl1a 0 0 cascode_stack_1
I1a vdd d1a dc 40u ac 1
EGL1a gl1a_out 0 d1a drain1 1000
RGL1a gl1a_out gl1a 1G
CGL1a gl1a 0 1
EGU1a gu1a_out 0 middle1 mid1a 1000
RGU1a gu1a_out gu1a 1G
CGU1a gu1a 0 1
X1b mid1b 0 mid1b gl1b 0 0 cascode_stack_1
I1b vdd mid1b dc 40u ac 1
EGL1b gl1b_out 0 mid1b mid1a 1000
RGL1b gl1b_out gl1b 1G
CGL1b gl1b 0 1

* cascode_stack_2: 10 uA
VDRAIN2 drain2 0 {vdd - 0.8}
VMIDDLE2 middle2 0 {vdd - 0.4}
X2a d2a gu2a mid2a gl2a vdd vdd cascode_stack_2
I2a d2a 0 dc 10u ac 1
EGL2a gl2a_out 0 d2a drain2 1000
RGL2a gl2a_out gl2a 1G
CGL2a gl2a 0 1
EGU2a gu2a_out 0 middle2 mid2a 1000
RGU2a gu2a_out gu2a 1G
CGU2a gu2a 0 1
X2b mid2b vdd mid2b gl2b vdd vdd cascode_stack_2
I2b mid2b 0 dc 10u ac 1
EGL2b gl2b_out 0 mid2b mid2a 1000
RGL2b gl2b_out gl2b 1G
CGL2b gl2b 0 1

* cascode_stack_3: 10 uA
VDRAIN3 drain3 0 0.8
VMIDDLE3 middle3 0 0.4
X3a d3a gu3a mid3a gl3a 0 0 cascode_stack_3
I3a vdd d3a dc 10u ac 1
EGL3a gl3a_out 0 d3a drain3 1000
RGL3a gl3a_out gl3a 1G
CGL3a gl3a 0 1
EGU3a gu3a_out 0 middle3 mid3a 1000
RGU3a gu3a_out gu3a 1G
CGU3a gu3a 0 1
X3b mid3b 0 mid3b gl3b 0 0 cascode_stack_3
I3b vdd mid3b dc 10u ac 1
EGL3b gl3b_out 0 mid3b mid3a 1000
RGL3b gl3b_out gl3b 1G
CGL3b gl3b 0 1

* cascode_stack_4: 20 uA
VDRAIN4 drain4 0 0.8
VMIDDLE4 middle4 0 0.4
X4a d4a gu4a mid4a gl4a 0 0 cascode_stack_4
I4a vdd d4a dc 20u ac 1
EGL4a gl4a_out 0 d4a drain4 1000
RGL4a gl4a_out gl4a 1G
CGL4a gl4a 0 1
EGU4a gu4a_out 0 middle4 mid4a 1000
RGU4a gu4a_out gu4a 1G
CGU4a gu4a 0 1
X4b mid4b 0 mid4b gl4b 0 0 cascode_stack_4
I4b vdd mid4b dc 20u ac 1
EGL4b gl4b_out 0 mid4b mid4a 1000
RGL4b gl4b_out gl4b 1G
CGL4b gl4b 0 1

.control
ac lin 1 1k 1k
* cascode_stack_1
let rout_ratio = real(mag(v(d1a)) / mag(v(mid1b)))
print rout_ratio
* cascode_stack_2
let rout_ratio = real(mag(v(d2a)) / mag(v(mid2b)))
print rout_ratio
* cascode_stack_3
let rout_ratio = real(mag(v(d3a)) / mag(v(mid3b)))
print rout_ratio
* cascode_stack_4
let rout_ratio = real(mag(v(d4a)) / mag(v(mid4b)))
print rout_ratio
.endc
.end
