* TWIGS path deck: {{ design }} start {{ start }} {{ edge }} vector {{ vector }} s={{ "%.4g"|format(transition) }} ns corner {{ corner.name }}
* ----------------------------------------------------------------------------
* path.sp: one mapped design, one input switching, the others held
* ----------------------------------------------------------------------------

* models and cells
.include "{{ subset }}"
{% for netlist in netlists %}
{{ netlist }}

{% endfor %}
.temp {{ corner.temperature }}
.options {{ options }}

* supplies and inputs
* Each input source is also the sensor of its own net's charge.
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
{% for source in sources %}
{{ source }}
{% endfor %}

* cells
* Every output drives its net through a 0 V source, whose current gives the net's charge.
{% for line in instances %}
{{ line }}
{% endfor %}

* output loads, one inv_1 input pin each
{% for line in loads %}
{{ line }}
{% endfor %}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
{% for net in nets %}
{% set index = loop.index0 %}
meas tran m_t{{ index }} WHEN v({{ net.node }})={{ net.half }} {{ net.direction }}=LAST
meas tran m_a{{ index }} WHEN v({{ net.node }})={{ net.first }} {{ net.direction }}=LAST
meas tran m_b{{ index }} WHEN v({{ net.node }})={{ net.second }} {{ net.direction }}=LAST
meas tran m_q{{ index }} INTEG i({{ net.sensor }}) FROM=0 TO={{ tstop }}
meas tran m_e{{ index }} FIND v({{ net.node }}) AT={{ t_end }}
{% endfor %}
{% for net in nets %}
{% set index = loop.index0 %}
echo "time_{{ index }} = $&m_t{{ index }}"
echo "first_{{ index }} = $&m_a{{ index }}"
echo "second_{{ index }} = $&m_b{{ index }}"
echo "charge_{{ index }} = $&m_q{{ index }}"
echo "settled_{{ index }} = $&m_e{{ index }}"
{% endfor %}
echo "steps = {{ nets|length }}"
.endc

.end
