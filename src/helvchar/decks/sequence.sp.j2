* helvchar {{ title }}: {{ cell }} at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

* supplies
{% for port, level in supplies %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}

* inputs, shaped for each point
{% for port in inputs %}
V{{ port }} {{ port }} 0 pwl(0 0 1 0)
{% endfor %}

Xdut {{ ports | join(" ") }} {{ cell }}
{% for pin in outputs %}
C{{ pin }} {{ pin }} 0 1f
{% endfor %}
{% if initial %}
.ic {% for node, level in initial %}v({{ node }})={{ level }} {% endfor %}

{% endif %}

.control
{% for point in points %}
* point {{ point.key }}: {{ point.note }}
{% for port, pwl in point.pwls %}
alter @V{{ port }}[pwl] = [ {{ pwl }} ]
{% endfor %}
{% for pin, load in point.loads %}
alter C{{ pin }} {{ load }}
{% endfor %}
{% if point.halt is defined %}
{# Name the output first. ngspice 45 breaks the time steps at the value of a stop's first condition when
   that is on time, and the steps after it then differ from those of a run without the stop. #}
stop when v({{ point.halt.pin }}) {{ point.halt.sign }} {{ point.halt.level }} when time > {{ point.halt.after }}
{% endif %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for measure in point.measures %}
meas tran hv_m{{ loop.index }} {{ measure.text }}
echo "{{ tag }} {{ point.key }}:{{ measure.name }} $&hv_m{{ loop.index }}"
{% endfor %}
destroy all
{% if point.halt is defined %}
delete all
{% endif %}
{% endfor %}
quit
.endc
.end
