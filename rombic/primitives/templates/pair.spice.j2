{% from "devices.spice.j2" import devices %}
* {{ name }}: pattern {{ row.pattern }}, {{ row.flavour }}, W/L {{ w }}/{{ l }} um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices([row]) -}}
.ends {{ name }}
