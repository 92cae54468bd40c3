{# ------------------------------------------------------------------------------------------ #}
{# device.spice.j2  single transistor subcircuit #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: single transistor, {{ device }} w={{ w|um }} l={{ l|um }}
.subckt {{ name }} {{ ports|join(" ") }}
XM1 D G S B {{ device }} w={{ w|um }} l={{ l|um }}
.ends {{ name }}
