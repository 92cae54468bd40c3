{# ------------------------------------------------------------------------------------------ #}
{# diff_pair.spice.j2  differential pair subcircuit #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: {{ what }} of {{ unit }}, pattern {{ pattern }}; dummies are not listed
.subckt {{ name }} {{ ports|join(" ") }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ name }}
