{% from "devices.spice.j2" import devices %}
* {{ name }}: nfet {{ nfet.pattern }} {{ nfet.flavour }} W/L {{ nfet.width | um }}/{{ nfet.length | um }} um, pfet {{ pfet.pattern }} {{ pfet.flavour }} W/L {{ pfet.width | um }}/{{ pfet.length | um }} um per finger, each in its own guard ring
* Written by rombic.primitives from the row engine's netlist; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{{ devices([nfet, pfet]) -}}
.ends {{ name }}
