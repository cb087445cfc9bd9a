{% from "devices.spice.j2" import devices %}
* {{ name }}: 1:{{ ratio }} mirror, pattern {{ row.pattern }}, {{ row.flavour }}, W/L {{ row.width | um }}/{{ row.length | um }} um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices([row]) -}}
.ends {{ name }}
