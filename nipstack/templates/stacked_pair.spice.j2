{# ------------------------------------------------------------------------------------------ #}
{# stacked_pair.spice.j2  stacked pair subcircuit #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: stacked mirror-plus-cascode pair, {{ device }}
* mirror device M1 w={{ w|um }} l={{ l|um }}, cascode M2 w={{ w|um }} l={{ lc|um }}, middle node {{ "contacted" if contact_mid else "not contacted" }}
.subckt {{ name }} {{ ports|join(" ") }}
XM1 M G1 S B {{ device }} w={{ w|um }} l={{ l|um }}
XM2 D G2 M B {{ device }} w={{ w|um }} l={{ lc|um }}
.ends {{ name }}
