{# ------------------------------------------------------------------------------------------ #}
{# guard_ring.spice.j2  guard ring, no devices #}
{# ------------------------------------------------------------------------------------------ #}
* {{ name }}: {{ "p+ tap ring in the substrate" if kind == "p" else "n+ tap ring in its nwell" }}, net {{ net }}
* A tap ring holds no device: ntap and ptap are wires, so it adds no line to a subcircuit.
