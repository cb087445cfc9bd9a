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

* boosters: each tile holds its folding node at VFR through its cascode's gate
Xbooster_p GCP FP VFR TBP VCP VBP VDD VSS ota_booster
Xbooster_n GCN FN VFR TBN VCP VBP VDD VSS ota_booster
Xbooster_tails TBP TBN IBIAS IBIAS VSS VSS ota_booster_tails

* booster compensation, bottom plates on VDD
XCGP GCP VDD VSS ota_booster_cap
XCGN GCN VDD VSS ota_booster_cap
{% endif %}

* CMFB error amplifier: CMC is the diode of the VCM side
{% if sensor == "pairs" %}
Xcmfb OUTP OUTN VCM CMC IBIAS VDD VSS ota_cmfb
{% else %}
XRP OUTP SM VSS ota_sense_resistor
XRN OUTN SM VSS ota_sense_resistor
XCP OUTP SM VSS ota_sense_bridge
XCN OUTN SM VSS ota_sense_bridge
Xcmfb SM SM VCM CMC IBIAS VDD VSS ota_cmfb
{% endif %}
.ends ota
