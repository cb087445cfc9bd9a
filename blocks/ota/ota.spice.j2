* ota: fully differential folded cascode, {{ candidate }} candidate, {{ sensor }} CMFB sensor
* Written by rombic.blocks.ota from blocks/ota/sizing.toml and blocks/ota/ota.spice.j2; do not edit.
{% for text in cells %}

{{ text -}}
{% endfor %}

.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMX
* input pair and tail
Xpair FN FP INP INN TAIL VSS ota_pair
Xtail IBIAS TAIL VSS VSS ota_tail

* sinks with their cascodes, top sources with theirs
Xsink_p OUTP VCN XP IBIAS VSS VSS ota_sink
Xsink_n OUTN VCN XN IBIAS VSS VSS ota_sink
Xtop_p OUTP {{ gate_p }} FP VBP VDD VDD ota_top
Xtop_n OUTN {{ gate_n }} FN VBP VDD VDD ota_top

* CMFB share of the top sources
Xshare FP FN CMX CMX VDD VDD ota_share

* bias from IBIAS
Xbias_p VBP VCN VDD VDD ota_bias_p
Xbias_sinks VBP VCP IBIAS IBIAS VSS VSS ota_bias_sinks
Xvcn VCN VCN VCNM VCN VSS VSS ota_vcn
Xvcp VCP VCP VFR VCP VDD VDD ota_vcp
{% if candidate == "boosted" %}

* boosters: each holds its folding node at VFR through its cascode's gate
Xbooster_pair_p YAP YBP FP VFR TBP VSS ota_booster_pair
Xbooster_a_p GCP VCP YAP VBP VDD VDD ota_booster_stack
Xbooster_b_p MBP VCP YBP VBP VDD VDD ota_booster_stack
Xbooster_mirror_p MBP GCP VSS VSS ota_booster_mirror
Xbooster_pair_n YAN YBN FN VFR TBN VSS ota_booster_pair
Xbooster_a_n GCN VCP YAN VBP VDD VDD ota_booster_stack
Xbooster_b_n MBN VCP YBN VBP VDD VDD ota_booster_stack
Xbooster_mirror_n MBN GCN VSS VSS ota_booster_mirror
Xbooster_tails TBP TBN IBIAS IBIAS VSS VSS ota_booster_tails

* booster compensation, bottom plates on VDD
XCGP GCP VDD sky130_fd_pr__cap_mim_m3_1 w={{ compensation_side }} l={{ compensation_side }}
XCGN GCN VDD sky130_fd_pr__cap_mim_m3_1 w={{ compensation_side }} l={{ compensation_side }}
{% endif %}

* CMFB error amplifier: CMC is the diode of the VCM side
Xsense_load SX CMC SX CMC VDD VDD ota_sense_load
{% if sensor == "pairs" %}
Xsense_p SX CMC OUTP VCM CT1 VSS ota_sense
Xsense_n SX CMC OUTN VCM CT2 VSS ota_sense
Xsense_tails CT1 CT2 IBIAS IBIAS VSS VSS ota_sense_tails
{% else %}
XRP OUTP SM VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ resistor_length }}
XRN OUTN SM VSS sky130_fd_pr__res_xhigh_po_0p35 l={{ resistor_length }}
XCP OUTP SM sky130_fd_pr__cap_mim_m3_1 w={{ bridge_side }} l={{ bridge_side }}
XCN OUTN SM sky130_fd_pr__cap_mim_m3_1 w={{ bridge_side }} l={{ bridge_side }}
Xsense_p SX CMC SM VCM CT1 VSS ota_sense
Xsense_n SX CMC SM VCM CT2 VSS ota_sense
Xsense_tails CT1 CT2 IBIAS IBIAS VSS VSS ota_sense_tails
{% endif %}
.ends ota
