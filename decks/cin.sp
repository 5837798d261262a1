* TWIGS input capacitance deck: {{ cell.kit_name }} pin {{ pin }} s={{ "%.4g"|format(transition) }} ns corner {{ corner.name }}
* ----------------------------------------------------------------------------
* cin.sp: input charge of one pin, output loaded by four copies
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}

* supplies and input
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
vin     in   0 PWL(0 0 {{ t_rise }} 0 {{ t_rise + ramp }} {{ corner.vdd }} {{ t_fall }} {{ corner.vdd }} {{ t_fall + ramp }} 0)
{% for pin, level in sides %}
vside{{ loop.index }} side{{ loop.index }} 0 {{ level * corner.vdd }}
{% endfor %}

* device under test and four copies of the same pin as load
xdut {{ ports }} {{ cell.kit_name }}
{% for copy in range(4) %}
xload{{ copy }} {{ load_ports[copy] }} {{ cell.kit_name }}
{% endfor %}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran m_qr INTEG i(vin) FROM={{ t_rise }} TO={{ t_fall }}
meas tran m_qf INTEG i(vin) FROM={{ t_fall }} TO={{ tstop }}
meas tran m_e1 FIND v(out) AT={{ t_fall }}
meas tran m_e2 FIND v(out) AT={{ t_end }}
echo "charge1_0 = $&m_qr"
echo "charge2_0 = $&m_qf"
echo "settled1_0 = $&m_e1"
echo "settled2_0 = $&m_e2"
echo "steps = 1"
.endc
.end
