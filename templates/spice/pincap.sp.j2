* axcorner pin capacitance, second simulation: {{ cell }} at {{ corner.name }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}

vsupply vdd 0 {{ corner.vdd }}
{% for pin in inputs %}
v_{{ pin }} drive_{{ pin }} 0 pwl(0 0 1 0)
r_{{ pin }} drive_{{ pin }} {{ pin }} {{ short }}
{% endfor %}
videal drive_ideal 0 pwl(0 0 1 0)
rideal drive_ideal ideal 1k
cideal ideal 0 1f
{% for name, load in loads.items() %}
cload_{{ name }} {{ name }} 0 {{ load }}
{% endfor %}
x1 {{ ports | join(" ") }} {{ cell }}

.control
{% for case in cases %}

* {{ case.pin }} {{ case.edge }}
{% for name, level in case.levels.items() %}
alter @v_{{ name }}[pwl] = [ 0 {{ level }} 1 {{ level }} ]
alter r_{{ name }} = {{ short }}
{% endfor %}
alter r_{{ case.pin }} = {{ case.resistance }}
alter rideal = {{ case.resistance }}
alter cideal = {{ case.capacitance }}
alter @v_{{ case.pin }}[pwl] = [ 0 {{ case.v0 }} {{ start }} {{ case.v0 }} {{ case.t1 }} {{ case.v1 }} ]
alter @videal[pwl] = [ 0 {{ case.v0 }} {{ start }} {{ case.v0 }} {{ case.t1 }} {{ case.v1 }} ]
tran {{ case.step }} {{ case.stop }} 0 {{ case.step }}
meas tran charge integ i(v_{{ case.pin }}) from=0 to={{ case.stop }}
meas tran tdrive when v(drive_{{ case.pin }})={{ case.level }} {{ case.edge }}=1
meas tran tpin when v({{ case.pin }})={{ case.level }} {{ case.edge }}=1
meas tran tideal when v(ideal)={{ case.level }} {{ case.edge }}=1
let vlast = v({{ case.pin }})[length(v({{ case.pin }})) - 1]
echo "AXPINCAP {{ case.pin }} {{ case.edge }} $&charge $&tdrive $&tpin $&tideal $&vlast"
destroy all
{% endfor %}
quit
.endc
.end
