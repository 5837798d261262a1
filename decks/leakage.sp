* TWIGS leakage deck: {{ cell.kit_name }} corner {{ corner.name }} gmin {{ gmin }}
* ----------------------------------------------------------------------------
* leakage.sp: supply current in every input state
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }} gmin={{ gmin }}

* supplies and inputs
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
{% for pin in cell.inputs %}
vpin{{ loop.index }} pin{{ loop.index }} 0 0
{% endfor %}

xdut {{ ports }} {{ cell.kit_name }}

.control
{% for state in states %}
* state {{ loop.index0 }}: {{ state.label }}
{% for level in state.levels %}
alter vpin{{ loop.index }} dc = {{ level * corner.vdd }}
{% endfor %}
op
let m_i = i(vpower)
let m_y = v(out)
echo "current_{{ loop.index0 }} = $&m_i"
echo "output_{{ loop.index0 }} = $&m_y"
destroy all
{% endfor %}
echo "steps = {{ states|length }}"
.endc
.end
