{# ------------------------------------------------------------------------------------------ #}
{# res_array.spice.j2  resistor array subcircuit #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: res_xhigh_po array, {{ model }}, pattern {{ pattern }}, {{ series }} in series; dummies on the rail
.subckt {{ name }} {{ ports|join(" ") }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ name }}
