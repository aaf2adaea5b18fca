* helvchar delay and transition: {{ cell }} {{ related_pin }} to {{ pin }} ({{ sense }}) at {{ corner }}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

.param hv_vdd={{ vdd }}

* supplies
{% for port, level in supplies %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}

* input: rises at t0 and falls at t0 + half, set for each point
Vstim {{ related_pin }} 0 pwl(0 0 1 0)

* side inputs
{% for port, level in side %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}

Xdut {{ ports | join(" ") }} {{ cell }}
Cload {{ pin }} 0 1f

.control
{% for point in points %}
* point {{ point.key }}: slew {{ point.slew }} load {{ point.load }}
alter @Vstim[pwl] = [ {{ point.pwl }} ]
alter Cload {{ point.load }}
{% if point.halt %}
{# Name the output first. ngspice 45 breaks the time steps at the value of a stop's first condition when
   that is on time, and the steps after it then differ from those of a run without the stop. #}
stop when v({{ pin }}) {{ point.halt.sign }} {{ point.halt.level }} when time > {{ point.halt.after }}
{% endif %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% for edge in edges %}
{% set td = "" if loop.first else " td=" ~ point.second %}
meas tran hv_d{{ loop.index }} trig v({{ related_pin }}) val={{ edge.input_level }} {{ edge.input }}=1{{ td }} targ v({{ pin }}) val={{ edge.output_level }} {{ edge.output }}=1{{ td }}
{% if point.charge %}
meas tran hv_q{{ loop.index }} integ i(Vstim) from={{ point.start if loop.first else point.second }} to={{ point.second if loop.first else point.end }}
{% endif %}
meas tran hv_t{{ loop.index }} trig v({{ pin }}) val={{ edge.slew_start }} {{ edge.output }}=1{{ td }} targ v({{ pin }}) val={{ edge.slew_end }} {{ edge.output }}=1{{ td }}
echo "{{ tag }} {{ point.key }}:delay_{{ edge.output }} $&hv_d{{ loop.index }}"
echo "{{ tag }} {{ point.key }}:transition_{{ edge.output }} $&hv_t{{ loop.index }}"
{% if point.charge %}
echo "{{ tag }} {{ point.key }}:charge_{{ edge.input }} $&hv_q{{ loop.index }}"
{% endif %}
{% endfor %}
destroy all
{% if point.halt %}
delete all
{% endif %}
{% endfor %}
quit
.endc
.end
