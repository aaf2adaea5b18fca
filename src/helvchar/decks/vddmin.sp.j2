* helvchar VDDmin bench: {{ cell }} at {{ section }}, {{ temp }} C{% if seed is not none %}, seed {{ seed }}{% endif %}

.include "{{ models }}"
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ temp }}
.option {{ options }}{% if seed is not none %} seed={{ seed }}{% endif %}


{# The cell under test comes first, so that its mismatch draws are the first of the seed's sequence, as in
   the delay circuit of the same sample. #}
* cell under test
Xdut {{ dut_ports | join(" ") }} {{ cell }}

* drivers and load, free of mismatch (special_nfet_01v8 answers only to MC_MM_SWITCH)
.subckt hv_driver hv_in hv_out hv_vdd params: mismatch_factor=0 MC_MM_SWITCH=0
X1 {{ inverter_ports("hv_in", "hv_n1") }} {{ inverter }}
X2 {{ inverter_ports("hv_n1", "hv_n2") }} {{ inverter }}
X3 {{ inverter_ports("hv_n2", "hv_n3") }} {{ inverter }}
X4 {{ inverter_ports("hv_n3", "hv_out") }} {{ inverter }}
.ends hv_driver
.subckt hv_load hv_in hv_vdd params: mismatch_factor=0 MC_MM_SWITCH=0
X1 {{ inverter_ports("hv_in", "hv_l1") }} {{ inverter }}
X2 {{ inverter_ports("hv_in", "hv_l2") }} {{ inverter }}
X3 {{ inverter_ports("hv_in", "hv_l3") }} {{ inverter }}
X4 {{ inverter_ports("hv_in", "hv_l4") }} {{ inverter }}
.ends hv_load

Vhv_vdd hv_vdd 0 {{ vdd }}
{% for pin in inputs %}
Vhv_s_{{ pin }} hv_s_{{ pin }} 0 {{ "pwl(0 0 1 0)" if transient else "dc 0" }}
Xhv_d_{{ pin }} hv_s_{{ pin }} hv_i_{{ pin }} hv_vdd hv_driver
{% endfor %}
{% for pin in outputs %}
Xhv_l_{{ pin }} hv_o_{{ pin }} hv_vdd hv_load
{% endfor %}
.end
