* axcorner truth table: {{ cell }} at {{ corner.name }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}

vsupply vdd 0 {{ corner.vdd }}
{% for pin in inputs %}
v_{{ pin }} {{ pin }} 0 dc 0
{% endfor %}
x1 {{ ports | join(" ") }} {{ cell }}

.control
{% for vector in vectors %}
{% for pin, level in vector.items() %}
alter v_{{ pin }} dc = {{ level * corner.vdd }}
{% endfor %}
op
echo "AXLOGIC {{ loop.index0 }}{% for pin in outputs %} $&v({{ pin }}){% endfor %}"
{% endfor %}
quit
.endc
.end
