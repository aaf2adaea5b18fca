* helvchar side-state levels: {{ cell }} {{ related_pin }} to {{ pin }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

* supplies
{% for port, level in supplies %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}

* inputs, set for each state
{% for port in inputs %}
V{{ port }} {{ port }} 0 0
{% endfor %}

Xdut {{ ports | join(" ") }} {{ cell }}

.control
{% for state in states %}
* state {{ state.key }}: {{ state.when }}
{% for port, level in state.side %}
alter V{{ port }} dc = {{ level }}
{% endfor %}
{% for name, level in (("low", 0), ("high", vdd)) %}
alter V{{ related_pin }} dc = {{ level }}
op
let hv_out = v({{ pin }})
echo "{{ tag }} {{ state.key }}:{{ name }} $&hv_out"
{% endfor %}
{% endfor %}
quit
.endc
.end
