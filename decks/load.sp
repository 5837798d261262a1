* TWIGS model-load deck: {{ cell.kit_name }} corner {{ corner.name }} repeat {{ repeat }}
* ----------------------------------------------------------------------------
* load.sp: models and cell of an arc deck, a few steps
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}

* supplies and held inputs
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
vin1    in1  0 0
vin2    in2  0 {{ corner.vdd }}
{% for pin, level in sides %}
vside{{ loop.index }} side{{ loop.index }} 0 {{ level * corner.vdd }}
{% endfor %}

* device under test twice, as in an arc deck
xdut1 {{ ports[0] }} {{ cell.kit_name }}
xdut2 {{ ports[1] }} {{ cell.kit_name }}
cload1 out1 0 0
cload2 out2 0 0

.control
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
let m_points = length(time)
echo "points_0 = $&m_points"
echo "steps = 1"
.endc
.end
