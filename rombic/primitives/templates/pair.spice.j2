{% from "devices.spice.j2" import devices %}
{% set row = rows[0] %}
* {{ name }}: pattern {{ row.pattern }}{% for upper in rows[1:] %} with {{ upper.pattern }} above it{% endfor %}, {{ row.flavour }}, W/L {{ w }}/{{ l }} um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices(rows) -}}
.ends {{ name }}
