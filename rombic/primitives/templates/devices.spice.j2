{% macro devices(rows) %}
{% set count = namespace(index=0) %}
{% for row in rows %}
{% for finger in row.fingers %}
{% set junction = row.junctions[loop.index0] %}
XM{{ count.index }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ finger.body }} {{ row.model }} w={{ row.width | um }} l={{ row.length | um }} ad={{ junction.drain_area | um2 }} as={{ junction.source_area | um2 }} pd={{ junction.drain_perimeter | um }} ps={{ junction.source_perimeter | um }}
{% set count.index = count.index + 1 %}
{% endfor %}
{% endfor %}
{% endmacro %}
