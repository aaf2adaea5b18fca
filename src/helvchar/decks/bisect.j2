{#- bisection of x between an end that passes and one that fails; the caller's block sets ok -#}
{% macro bisection(key, pass_end, fail_end, steps, degrade, tag) %}
let x_pass = {{ pass_end }}
let x_fail = {{ fail_end }}
let limit = 1e30
let x = x_pass
{{ caller() }}
echo "{{ tag }} {{ key }}:pass_end $&ok"
echo "{{ tag }} {{ key }}:reference $&late"
let limit = late * {{ 1 + degrade / 100 }}
destroy all
let x = x_fail
{{ caller() }}
echo "{{ tag }} {{ key }}:fail_end $&ok"
destroy all
let count = 0
while count lt {{ steps }}
  let x = (x_pass + x_fail) / 2
{{ caller() | indent(2, true) }}
  if ok
    let x_pass = x
  else
    let x_fail = x
  end
  destroy all
  let count = count + 1
end
echo "{{ tag }} {{ key }}:limit $&x_pass"
echo "{{ tag }} {{ key }}:bracket $&x_fail"
{% endmacro %}
