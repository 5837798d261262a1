* TWIGS arc deck: {{ cell.kit_name }} pin {{ arc.pin }} side {{ side_label }} s={{ "%.4g"|format(transition) }} ns corner {{ corner.name }}
* ----------------------------------------------------------------------------
* arc.sp: one arc at one input transition, load stepped
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}

* supplies and input
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
vin     in   0 PWL(0 {{ start }} {{ t_rise }} {{ start }} {{ t_rise + ramp }} {{ stop }} {{ t_fall }} {{ stop }} {{ t_fall + ramp }} {{ start }})
{% for pin, level in sides %}
vside{{ loop.index }} side{{ loop.index }} 0 {{ level * corner.vdd }}
{% endfor %}

* device under test and load
xdut {{ ports }} {{ cell.kit_name }}
cload out 0 {{ loads[0] }}

.control
{% for load in loads %}
{% set step = loop.index0 %}
* step {{ step }}
alter cload {{ load }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
meas tran m_d1 TRIG v(in) VAL={{ in_thr1 }} {{ in_dir1 }}=1 TARG v(out) VAL={{ out_thr1 }} TD={{ t_rise }} {{ out_dir1 }}=1
meas tran m_t1 TRIG v(out) VAL={{ slew_a1 }} TD={{ t_rise }} {{ out_dir1 }}=1 TARG v(out) VAL={{ slew_b1 }} TD={{ t_rise }} {{ out_dir1 }}=1
meas tran m_x1 {{ ext1 }} v(out) FROM={{ t_rise }} TO={{ t_fall }}
meas tran m_e1 FIND v(out) AT={{ t_fall }}
meas tran m_d2 TRIG v(in) VAL={{ in_thr2 }} {{ in_dir2 }}=1 TARG v(out) VAL={{ out_thr2 }} TD={{ t_fall }} {{ out_dir2 }}=1
meas tran m_t2 TRIG v(out) VAL={{ slew_a2 }} TD={{ t_fall }} {{ out_dir2 }}=1 TARG v(out) VAL={{ slew_b2 }} TD={{ t_fall }} {{ out_dir2 }}=1
meas tran m_x2 {{ ext2 }} v(out) FROM={{ t_fall }} TO={{ tstop }}
meas tran m_e2 FIND v(out) AT={{ t_end }}
echo "load_{{ loop.index0 }} = {{ load }}"
echo "delay1_{{ loop.index0 }} = $&m_d1"
echo "slew1_{{ loop.index0 }} = $&m_t1"
echo "extreme1_{{ loop.index0 }} = $&m_x1"
echo "settled1_{{ loop.index0 }} = $&m_e1"
echo "delay2_{{ loop.index0 }} = $&m_d2"
echo "slew2_{{ loop.index0 }} = $&m_t2"
echo "extreme2_{{ loop.index0 }} = $&m_x2"
echo "settled2_{{ loop.index0 }} = $&m_e2"
{% for edge in edges %}
let m_over{{ edge.n }} = {{ edge.over }}
if m_over{{ edge.n }} > {{ overshoot_floor }}
  meas tran m_o{{ edge.n }} WHEN v(out)={{ edge.rail }} {{ edge.back }}=1 TD={{ edge.t0 }}
  echo "return{{ edge.n }}_{{ step }} = $&m_o{{ edge.n }}"
else
  echo "return{{ edge.n }}_{{ step }} = none"
end
{% endfor %}
destroy all
{% endfor %}
echo "steps = {{ loads|length }}"
.endc
.end
