* TWIGS mismatch deck: {{ cell.kit_name }} FO{{ "%g"|format(fanout) }} s={{ "%.4g"|format(transition) }} ns vdd={{ "%.4g"|format(vdd) }} V {{ label }} corner {{ corner.name }}
* ----------------------------------------------------------------------------
* mismatch.sp: one inverter driven by a ramp and loaded by inverters
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}

* supplies and input
* One input rises and then falls, so both output edges come from the same devices.
vpower  vpwr 0 {{ vdd }}
vground vgnd 0 0
vin     in   0 PWL(0 0 {{ start }} 0 {{ start + ramp }} {{ vdd }} {{ second }} {{ vdd }} {{ second + ramp }} 0)

* device under test and its fan-out
xdut {{ ports }} {{ cell.kit_name }}
{% for load in loads %}
xload{{ loop.index }} {{ load }} {{ cell.kit_name }}
{% endfor %}

.control
* threshold shifts are printed to full precision, so a replay applies the very values
set numdgt=17
{% for sample in samples %}
{% set index = loop.index0 %}
* sample {{ index }}
{% for path, value in sample %}
alter @{{ path }}[delvto] = {{ value }}
{% endfor %}
tran {{ tstep }} {{ stop }} 0 {{ tmax }}
meas tran m_i1 TRIG v(in) VAL={{ lower }} RISE=1 TARG v(in) VAL={{ upper }} RISE=1
meas tran m_i2 TRIG v(in) VAL={{ upper }} FALL=1 TARG v(in) VAL={{ lower }} FALL=1
meas tran m_d1 TRIG v(in) VAL={{ threshold }} RISE=1 TARG v(out) VAL={{ threshold }} TD={{ start }} FALL=1
meas tran m_d2 TRIG v(in) VAL={{ threshold }} FALL=1 TARG v(out) VAL={{ threshold }} TD={{ second }} RISE=1
meas tran m_t1 TRIG v(out) VAL={{ upper }} TD={{ start }} FALL=1 TARG v(out) VAL={{ lower }} TD={{ start }} FALL=1
meas tran m_t2 TRIG v(out) VAL={{ lower }} TD={{ second }} RISE=1 TARG v(out) VAL={{ upper }} TD={{ second }} RISE=1
meas tran m_x1 MAX v(out) FROM={{ start }} TO={{ second }}
meas tran m_x2 MIN v(out) FROM={{ second }} TO={{ stop }}
meas tran m_e1 FIND v(out) AT={{ first_end }}
meas tran m_e2 FIND v(out) AT={{ last_end }}
echo "load_{{ index }} = {{ fanout }}"
echo "input1_{{ index }} = $&m_i1"
echo "input2_{{ index }} = $&m_i2"
{% for edge in (1, 2) %}
echo "delay{{ edge }}_{{ index }} = $&m_d{{ edge }}"
echo "slew{{ edge }}_{{ index }} = $&m_t{{ edge }}"
echo "extreme{{ edge }}_{{ index }} = $&m_x{{ edge }}"
echo "settled{{ edge }}_{{ index }} = $&m_e{{ edge }}"
{% endfor %}
let m_over1 = m_x1 - {{ vdd }}
if m_over1 > {{ overshoot_floor }}
  meas tran m_o1 WHEN v(out)={{ vdd }} FALL=1 TD={{ start }}
  echo "return1_{{ index }} = $&m_o1"
else
  echo "return1_{{ index }} = none"
end
let m_over2 = -m_x2
if m_over2 > {{ overshoot_floor }}
  meas tran m_o2 WHEN v(out)=0 RISE=1 TD={{ second }}
  echo "return2_{{ index }} = $&m_o2"
else
  echo "return2_{{ index }} = none"
end
{% for path in devices %}
let delvto_d{{ loop.index0 }}_s{{ index }} = @{{ path }}[delvto]
print delvto_d{{ loop.index0 }}_s{{ index }}
{% endfor %}
destroy all
{% endfor %}
echo "steps = {{ samples|length }}"
.endc
.end
