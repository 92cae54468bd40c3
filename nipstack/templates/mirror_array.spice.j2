{# ------------------------------------------------------------------------------------------ #}
{# mirror_array.spice.j2  mirror array subcircuit #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: mirror array of {{ unit }}, pattern {{ pattern }}; dummies are not listed
.subckt {{ name }} {{ ports|join(" ") }}
{% for line in lines %}
{{ line }}
{% endfor %}
.ends {{ name }}
