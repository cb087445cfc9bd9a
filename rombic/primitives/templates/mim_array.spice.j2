* {{ name }}: {{ model }} units of {{ side | um }} x {{ side | um }} um, columns {{ columns }} of {{ rows }}, in a ring of dummy units
* Written by rombic.primitives from the generator's unit list; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units %}
XC{{ loop.index0 }} {{ unit.top }} {{ unit.bottom }} {{ model }} w={{ side | um }} l={{ side | um }}
{% endfor %}
.ends {{ name }}
