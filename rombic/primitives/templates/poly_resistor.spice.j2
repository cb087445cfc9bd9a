* {{ name }}: {{ model }}, length = {{ length | um_exact }} um drawn in {{ legs | length }} legs in series, in a p-tap ring
* Written by rombic.primitives from the generator's leg list; do not edit.
* Each leg is its own device, as extraction finds it, so the model spreads the strip's substrate
* capacitance along the chain.
.subckt {{ name }} {{ ports | join(" ") }}
{% for start, end in chain %}
XR{{ loop.index0 }} {{ start }} {{ end }} {{ body }} {{ model }} w={{ width | um }} l={{ leg_length | um_exact }}
{% endfor %}
.ends {{ name }}
