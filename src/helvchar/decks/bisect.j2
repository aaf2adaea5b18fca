{#- search of hv_x on a grid of 2^steps cells between an end that passes and one that fails; the caller's
    block sets hv_ok and hv_late. With a prediction, the search first brackets the grid cell that holds it
    and widens that window, doubling, until its ends fail and pass. -#}
{% macro bisection(key, pass_end, fail_end, steps, degrade, tag, predict=None, half_window=None) %}
let hv_pass = {{ pass_end }}
let hv_fail = {{ fail_end }}
let hv_cell = (hv_pass - hv_fail) / {{ 2 ** steps }}
let hv_lo = 0
let hv_hi = {{ 2 ** steps }}
let hv_trials = 0
let hv_limit = 1e30
let hv_x = hv_pass
{{ caller() }}
echo "{{ tag }} {{ key }}:pass_end $&hv_ok"
echo "{{ tag }} {{ key }}:reference $&hv_late"
let hv_limit = hv_late * {{ 1 + degrade / 100 }}
destroy all
let hv_x = hv_fail
{{ caller() }}
echo "{{ tag }} {{ key }}:fail_end $&hv_ok"
destroy all
let hv_trials = 2
{% if predict is not none %}
* window around the predicted cell; a passing lower end or a failing upper end widens it
let hv_at = floor(({{ predict }} - hv_fail) / hv_cell)
let hv_half = {{ half_window }}
let hv_a = hv_at - hv_half
let hv_b = hv_at + hv_half + 1
* a prediction outside the bracket leaves plain halving
if (hv_at lt 0) or (hv_at ge {{ 2 ** steps }})
  let hv_a = hv_lo
  let hv_b = hv_hi
end
while hv_a gt hv_lo
  let hv_x = hv_fail + hv_a * hv_cell
{{ caller() | indent(2, true) }}
  if hv_ok
    let hv_hi = hv_a
    let hv_half = 2 * hv_half
    let hv_a = hv_a - hv_half
  else
    let hv_lo = hv_a
  end
  destroy all
  let hv_trials = hv_trials + 1
end
while hv_b lt hv_hi
  let hv_x = hv_fail + hv_b * hv_cell
{{ caller() | indent(2, true) }}
  if hv_ok
    let hv_hi = hv_b
  else
    let hv_lo = hv_b
    let hv_half = 2 * hv_half
    let hv_b = hv_b + hv_half
  end
  destroy all
  let hv_trials = hv_trials + 1
end
{% endif %}
while hv_hi - hv_lo gt 1
  let hv_k = floor((hv_lo + hv_hi) / 2)
  let hv_x = hv_fail + hv_k * hv_cell
{{ caller() | indent(2, true) }}
  if hv_ok
    let hv_hi = hv_k
  else
    let hv_lo = hv_k
  end
  destroy all
  let hv_trials = hv_trials + 1
end
let hv_x_pass = hv_fail + hv_hi * hv_cell
let hv_x_fail = hv_fail + hv_lo * hv_cell
echo "{{ tag }} {{ key }}:limit $&hv_x_pass"
echo "{{ tag }} {{ key }}:bracket $&hv_x_fail"
echo "{{ tag }} {{ key }}:trials $&hv_trials"
{% endmacro %}

{#- pass and fail at each value of a list, after the generous end that sets the limit -#}
{% macro scan(key, pass_end, values, degrade, tag) %}
let hv_limit = 1e30
let hv_x = {{ pass_end }}
{{ caller() }}
echo "{{ tag }} {{ key }}:pass_end $&hv_ok"
echo "{{ tag }} {{ key }}:reference $&hv_late"
let hv_limit = hv_late * {{ 1 + degrade / 100 }}
destroy all
{% for value in values %}
let hv_x = {{ value }}
{{ caller() }}
echo "{{ tag }} {{ key }}:s{{ loop.index0 }}_ok $&hv_ok"
echo "{{ tag }} {{ key }}:s{{ loop.index0 }}_late $&hv_late"
destroy all
{% endfor %}
{% endmacro %}
