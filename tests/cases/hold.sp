* cla hold check {{ cell }} {{ corner.name }}
* ----------------------------------------------------------------------------
* hold.sp    Long transient hold of one clocked-in state
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include cell.sp
.options method=gear temp={{ temp }}

VVDD VDD 0 {{ corner.vdd }}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl({% for step in range(steps) %} {{ step * 2 }}n {{ sequence[step][pin] * corner.vdd }} {{ step * 2 + 1.9 }}n {{ sequence[step][pin] * corner.vdd }}{% endfor %})
{% endfor %}
XDUT {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
tran 1n {{ hold_us }}u 0 1u
meas tran ivdd_end find i(vvdd) at={{ hold_us }}u
meas tran ivdd_late find i(vvdd) at={{ hold_us * 0.9 }}u
.endc
.end
