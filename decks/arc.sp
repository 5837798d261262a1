* TWIGS arc deck: {{ cell.kit_name }} pin {{ arc.pin }} side {{ side_label }} s={{ "%.4g"|format(transition) }} ns corner {{ corner.name }}
* ----------------------------------------------------------------------------
* arc.sp: one arc at one input transition, load stepped
* ----------------------------------------------------------------------------

* models and cell
.include "{{ subset }}"
{{ netlist }}

.temp {{ corner.temperature }}
.options {{ options }}

* supplies and inputs
* Each output edge has an instance and input source of its own. A falling input after
* a rising one would have to move with every step's window, and changing the input
* edge inside a deck made ngspice stop with "Timestep too small".
* Each ramp is written in collinear pieces, because the simulator takes a time point at
* every corner of a PWL source: the ramp stays resolved where the step grows with a heavy
* load, and the overshoot, which peaks while the input moves, with it.
vpower  vpwr 0 {{ corner.vdd }}
vground vgnd 0 0
vin1    in1  0 PWL(0 0 {{ rising }})
vin2    in2  0 PWL(0 {{ corner.vdd }} {{ falling }})
{% for pin, level in sides %}
vside{{ loop.index }} side{{ loop.index }} 0 {{ level * corner.vdd }}
{% endfor %}

* device under test, once for each input edge, and loads
xdut1 {{ ports[0] }} {{ cell.kit_name }}
xdut2 {{ ports[1] }} {{ cell.kit_name }}
cload1 out1 0 {{ steps[0].load }}
cload2 out2 0 {{ steps[0].load }}

.control
{% if shift_lines %}
* threshold shifts of a rerun
{% for line in shift_lines %}
{{ line }}
{% endfor %}
{% endif %}
* The largest time step of each load step is a share of the faster output transition
* expected there: the one measured at the load step before, or the load's own floor.
* The first step stays at the ramp's own share, because a first step of 4.2 ps on a
* 16.7 ps ramp made ngspice stop with "Timestep too small" at the ramp's start.
set faster = 0
set done = 0
set running = 1
{% for step in steps %}
{% set index = loop.index0 %}
* step {{ index }}
{% if stop_at is not none %}
if $running > 0
{% endif %}
alter cload1 {{ step.load }}
alter cload2 {{ step.load }}
let expected = $faster
if expected < {{ step.least }}
  let expected = {{ step.least }}
end
let tmax = {{ step_share }} * expected
if tmax < {{ step_floor }}
  let tmax = {{ step_floor }}
end
if tmax > {{ step_ceiling }}
  let tmax = {{ step_ceiling }}
end
let tend = {{ step.stop }} - tmax
let tfirst = {{ first_step }}
if tfirst > tmax
  let tfirst = tmax
end
set tmax = "$&tmax"
set tend = "$&tend"
set tfirst = "$&tfirst"
tran $tfirst {{ step.stop }} 0 $tmax
* A transient that stops short is run again from a first step at the floor: now and
* then a step sequence meets the ramp's start so that ngspice stops with "Timestep too
* small" there, and another first step leads past it.
let reached = time[length(time) - 1]
if reached < {{ step.reach }}
  set tfirst = {{ step_floor }}
  tran $tfirst {{ step.stop }} 0 $tmax
end
{% for edge in edges %}
meas tran m_d{{ edge.n }} TRIG v(in{{ edge.n }}) VAL={{ edge.in_thr }} {{ edge.in_dir }}=1 TARG v(out{{ edge.n }}) VAL={{ edge.out_thr }} TD={{ start }} {{ edge.out_dir }}=1
meas tran m_t{{ edge.n }} TRIG v(out{{ edge.n }}) VAL={{ edge.slew_a }} TD={{ start }} {{ edge.out_dir }}=1 TARG v(out{{ edge.n }}) VAL={{ edge.slew_b }} TD={{ start }} {{ edge.out_dir }}=1
meas tran m_x{{ edge.n }} {{ edge.extreme }} v(out{{ edge.n }}) FROM={{ start }} TO={{ step.stop }}
meas tran m_e{{ edge.n }} FIND v(out{{ edge.n }}) AT=$tend
{% endfor %}
let points = length(time)
echo "load_{{ index }} = {{ step.load }}"
echo "step_{{ index }} = $tmax"
echo "points_{{ index }} = $&points"
{% for edge in edges %}
echo "delay{{ edge.n }}_{{ index }} = $&m_d{{ edge.n }}"
echo "slew{{ edge.n }}_{{ index }} = $&m_t{{ edge.n }}"
echo "extreme{{ edge.n }}_{{ index }} = $&m_x{{ edge.n }}"
echo "settled{{ edge.n }}_{{ index }} = $&m_e{{ edge.n }}"
{% endfor %}
{% for edge in edges %}
let m_over{{ edge.n }} = {{ edge.over }}
if m_over{{ edge.n }} > {{ overshoot_floor }}
  meas tran m_o{{ edge.n }} WHEN v(out{{ edge.n }})={{ edge.level }} {{ edge.back }}=1 TD={{ start }}
  echo "return{{ edge.n }}_{{ index }} = $&m_o{{ edge.n }}"
else
  echo "return{{ edge.n }}_{{ index }} = none"
end
{% endfor %}
let faster = m_t1
if m_t2 < faster
  let faster = m_t2
end
set faster = "$&faster"
{% if stop_at is not none %}
* the load range is bracketed once the slower output edge reaches max_transition
if m_t1 >= {{ stop_at }}
  set running = 0
end
if m_t2 >= {{ stop_at }}
  set running = 0
end
{% endif %}
set done = {{ index + 1 }}
destroy all
{% if stop_at is not none %}
end
{% endif %}
{% endfor %}
echo "steps = $done"
.endc
.end
