{% from "devices.spice.j2" import devices %}
* {{ name }}: {{ about }}
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices(rows) -}}
.ends {{ name }}
