* helvchar {{ check }}: {{ cell }} {{ pin }} against {{ related_pin }} at {{ corner }}
{% from "bisect.j2" import bisection %}
.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

* supplies
{% for port, level in supplies %}
V{{ port }} {{ port }} 0 {{ level }}
{% endfor %}

* inputs, shaped for each trial
{% for port in inputs %}
V{{ port }} {{ port }} 0 pwl(0 0 1 0)
{% endfor %}

Xdut {{ ports | join(" ") }} {{ cell }}
{% for pin in outputs %}
C{{ pin }} {{ pin }} 0 {{ load }}
{% endfor %}

.control
{% for point in points %}
* point {{ point.key }}: {{ point.note }}
{% call bisection(point.key, point.pass_end, point.fail_end, steps, degrade, tag) %}
{% if point.pulse %}
* apex of the pulse, kept a hair short so that no two corners share a time
let pa = {{ point.pulse }} - 1e-15
if x lt {{ point.pulse }}
  let pa = ({{ point.pulse }} + x) / 2 - 1e-15
end
{% endif %}
{% for port, corners in point.sources %}
let pw = vector({{ 2 * corners | length }})
{% for time, level in corners %}
let pw[{{ 2 * loop.index0 }}] = {{ time }}
let pw[{{ 2 * loop.index0 + 1 }}] = {{ level }}
{% endfor %}
alter @V{{ port }}[pwl] = pw
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% if point.judge == "capture" %}
* last crossing after the reference edge; the forced last sample makes one where the output never moved
let out = v({{ point.output }})
let out[length(out) - 1] = {{ point.forced }}
meas tran crossing when out={{ point.level }} {{ point.edge }}=LAST from={{ point.reference }}
let late = crossing - {{ point.reference }}
meas tran final find v({{ point.output }}) at={{ point.end }}
let ok = (late le limit) and (final {{ "ge" if point.edge == "rise" else "le" }} {{ point.rail }})
{% else %}
* largest excursion from the held rail after the reference edge
meas tran late {{ "max" if point.held == 0 else "min" }} v({{ point.output }}) from={{ point.reference }} to={{ point.stop }}
meas tran final find v({{ point.output }}) at={{ point.end }}
let ok = (late {{ "le" if point.held == 0 else "ge" }} {{ point.rail }}) and (final {{ "le" if point.held == 0 else "ge" }} {{ point.rail }})
{% endif %}
{% endcall %}
{% endfor %}
quit
.endc
.end
