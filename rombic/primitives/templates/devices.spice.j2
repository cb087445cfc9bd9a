{% macro devices(rows) %}
{% set count = namespace(index=0) %}
{% for row in rows %}
{% for finger in row.fingers %}
XM{{ count.index }} {{ finger.drain }} {{ finger.gate }} {{ finger.source }} {{ finger.body }} {{ row.model }} w={{ row.width | um }} l={{ row.length | um }}
{% set count.index = count.index + 1 %}
{% endfor %}
{% endfor %}
{% endmacro %}
