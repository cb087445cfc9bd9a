* {{ name }}: pattern {{ row.pattern }}, {{ row.flavour }}, W/L {{ w }}/{{ l }} um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{% for finger in row.fingers %}
XM{{ finger.index }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ finger.body }} {{ row.model }} w={{ w }} l={{ l }}
{% endfor %}
.ends {{ name }}
