* {{ name }}: {{ model }}, length = {{ length | um_exact }} um drawn in {{ legs | length }} legs in series, in a p-tap ring
* Written by rombic.primitives from the generator's leg list; do not edit.
.subckt {{ name }} {{ ports | join(" ") }}
XR0 A B {{ body }} {{ model }} w={{ width | um }} l={{ length | um_exact }}
.ends {{ name }}
