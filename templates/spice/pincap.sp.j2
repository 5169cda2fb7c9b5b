* axcorner pin capacitance by driver delay: {{ cell }} pin {{ pin }} at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}

vsupply vdd 0 {{ corner.vdd }}
vdrive drive 0 pwl(0 0 1 0)
rpin drive {{ pin }} {{ resistance }}
rideal drive ideal {{ resistance }}
cideal ideal 0 {{ edges[0].capacitance }}
{% for name, level in levels.items() %}
v_{{ name }} {{ name }} 0 {{ level }}
{% endfor %}
{% for name, load in loads.items() %}
cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}
x1 {{ ports | join(" ") }} {{ cell }}

.control
{% for edge in edges %}
alter @vdrive[pwl] = [ 0 {{ edge.v0 }} {{ start }} {{ edge.v0 }} {{ edge.t1 }} {{ edge.v1 }} ]
alter cideal = {{ edge.capacitance }}
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran tdrive when v(drive)={{ edge.level }} {{ edge.dir }}=1
meas tran tpin when v({{ pin }})={{ edge.level }} {{ edge.dir }}=1
meas tran tideal when v(ideal)={{ edge.level }} {{ edge.dir }}=1
echo "AXPINCAP {{ edge.name }} $&tdrive $&tpin $&tideal"
destroy all
{% endfor %}
quit
.endc
.end
