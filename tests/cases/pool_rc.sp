* TWIGS pool test deck: RC step, one step printed
* ----------------------------------------------------------------------------
* pool_rc.sp: RC deck for the job pool and cache tests
* ----------------------------------------------------------------------------

* parameters
.include "{{ include }}"

* source and RC load
vin in  0 PWL(0 0 10p 0 20p 1)
r1  in  out {rval}
c1  out 0   {{ load }}
{{ extra }}

.control
tran 0.1p 100p
meas tran m_d TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL={{ target }} RISE=1
echo "delay_0 = $&m_d"
{% if steps %}
echo "steps = 1"
{% endif %}
.endc
.end
