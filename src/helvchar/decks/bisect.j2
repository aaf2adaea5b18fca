{#- bisection of hv_x between an end that passes and one that fails; the caller's block sets hv_ok -#}
{% macro bisection(key, pass_end, fail_end, steps, degrade, tag) %}
let hv_x_pass = {{ pass_end }}
let hv_x_fail = {{ fail_end }}
let hv_limit = 1e30
let hv_x = hv_x_pass
{{ caller() }}
echo "{{ tag }} {{ key }}:pass_end $&hv_ok"
echo "{{ tag }} {{ key }}:reference $&hv_late"
let hv_limit = hv_late * {{ 1 + degrade / 100 }}
destroy all
let hv_x = hv_x_fail
{{ caller() }}
echo "{{ tag }} {{ key }}:fail_end $&hv_ok"
destroy all
let hv_count = 0
while hv_count lt {{ steps }}
  let hv_x = (hv_x_pass + hv_x_fail) / 2
{{ caller() | indent(2, true) }}
  if hv_ok
    let hv_x_pass = hv_x
  else
    let hv_x_fail = hv_x
  end
  destroy all
  let hv_count = hv_count + 1
end
echo "{{ tag }} {{ key }}:limit $&hv_x_pass"
echo "{{ tag }} {{ key }}:bracket $&hv_x_fail"
{% endmacro %}
