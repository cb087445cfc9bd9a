{% from "devices.spice.j2" import devices %}
* {{ name }}: lower {{ lower.pattern }} {{ lower.flavour }} W/L {{ lower.width | um }}/{{ lower.length | um }} um, upper {{ upper.pattern }} {{ upper.flavour }} W/L {{ upper.width | um }}/{{ upper.length | um }} um per finger
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices([lower, upper]) -}}
.ends {{ name }}
