* TWIGS output charge deck: {{ kit_name }} {{ view }} view {{ label }} ramp={{ "%.4g"|format(ramp * 1e12) }} ps corner {{ corner.name }}
* ----------------------------------------------------------------------------
* cout.sp: charge into the output over a forced full swing
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}

* supplies and held inputs
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
{% for pin, level in held %}
vhold{{ loop.index }} hold{{ loop.index }} 0 {{ level * corner.vdd }}
{% endfor %}

* output forced from ground to VDD and back
vout    out  0 PWL(0 0 {{ t_rise }} 0 {{ t_rise + ramp }} {{ corner.vdd }} {{ t_fall }} {{ corner.vdd }} {{ t_fall + ramp }} 0 {{ tstop }} 0)

xdut {{ ports }} {{ kit_name }}

.control
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran m_qr INTEG i(vout) FROM={{ t_rise }} TO={{ t_fall }}
meas tran m_qf INTEG i(vout) FROM={{ t_fall }} TO={{ tstop }}
echo "charge1_0 = $&m_qr"
echo "charge2_0 = $&m_qf"
echo "steps = 1"
.endc
.end
