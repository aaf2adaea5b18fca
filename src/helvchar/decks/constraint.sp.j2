* helvchar {{ check }}: {{ cell }} {{ pin }} against {{ related_pin }} at {{ corner }}
{% from "bisect.j2" import bisection, scan %}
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
{% macro trial(point) %}
{% if point.pulse %}
* apex of the pulse, kept a hair short so that no two corners share a time
let hv_pa = {{ point.pulse }} - 1e-15
if hv_x lt {{ point.pulse }}
  let hv_pa = ({{ point.pulse }} + hv_x) / 2 - 1e-15
end
{% endif %}
{% for port, corners in point.sources %}
let hv_pw = vector({{ 2 * corners | length }})
{% for time, level in corners %}
let hv_pw[{{ 2 * loop.index0 }}] = {{ time }}
let hv_pw[{{ 2 * loop.index0 + 1 }}] = {{ level }}
{% endfor %}
alter @V{{ port }}[pwl] = hv_pw
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% if point.judge == "capture" %}
* last crossing after the reference edge; the forced last sample makes one where the output never moved
let hv_out = v({{ point.output }})
let hv_out[length(hv_out) - 1] = {{ point.forced }}
meas tran hv_crossing when hv_out={{ point.level }} {{ point.edge }}=LAST from={{ point.reference }}
let hv_late = hv_crossing - {{ point.reference }}
meas tran hv_final find v({{ point.output }}) at={{ point.end }}
let hv_ok = (hv_late le hv_limit) and (hv_final {{ "ge" if point.edge == "rise" else "le" }} {{ point.rail }})
{% else %}
* largest excursion from the held rail after the reference edge
meas tran hv_late {{ "max" if point.held == 0 else "min" }} v({{ point.output }}) from={{ point.reference }} to={{ point.stop }}
meas tran hv_final find v({{ point.output }}) at={{ point.end }}
let hv_ok = (hv_late {{ "le" if point.held == 0 else "ge" }} {{ point.rail }}) and (hv_final {{ "le" if point.held == 0 else "ge" }} {{ point.rail }})
{% endif %}
{% endmacro %}
{% for point in points %}
* point {{ point.key }}: {{ point.note }}
{% if point.scan is not none %}
{% call scan(point.key, point.pass_end, point.scan, degrade, tag) %}
{{ trial(point) }}{% endcall %}
{% else %}
{% call bisection(point.key, point.pass_end, point.fail_end, steps, degrade, tag, point.predict, half_window) %}
{{ trial(point) }}{% endcall %}
* kept for the windows of the points after it
let hv_v_{{ point.key }} = hv_x_pass
{% endif %}
{% endfor %}
quit
.endc
.end
