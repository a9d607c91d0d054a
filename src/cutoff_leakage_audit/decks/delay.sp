* cla delay {{ cell }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* delay.sp    Output edges and supply charge from held states
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}

* Parameters
.param vdd={{ '%g' % corner.vdd }} ramp=0.1n load=1f t1={{ '%g' % t1_ns }}n
{% for pin in inputs %}
.param a_{{ pin }}=0 b_{{ pin }}=0
{% endfor %}
{% for node in initial_nodes %}
.param {{ node.param }}=0
{% endfor %}

* Supplies and inputs; every input moves from a to b over the ramp at t1
VVDD VDD 0 {vdd}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl(0 {vdd*a_{{ pin }}} {t1} {vdd*a_{{ pin }}} {t1+ramp} {vdd*b_{{ pin }}})
{% endfor %}

XDUT {{ ports|join(' ') }} {{ cell }}
{% for pin in outputs %}
CLOAD_{{ pin }} {{ pin }} 0 {load}
{% endfor %}

* Held state at time zero
.ic {% for node in initial_nodes %}v({{ node.probe }})={vdd*{{ node.param }}} {% endfor %}

.control
set num_threads=1
{% for run in runs %}

* Run {{ run.number }}: {{ run.label }}
echo "@@ run {{ run.number }}"
alterparam ramp={{ '%.6g' % run.ramp_ns }}n
alterparam load={{ '%.6g' % run.load_pf }}p
{% for pin in inputs %}
alterparam a_{{ pin }}={{ run.start[pin] }}
alterparam b_{{ pin }}={{ run.end[pin] }}
{% endfor %}
{% for node in initial_nodes %}
alterparam {{ node.param }}={{ run.initial[node.name] }}
{% endfor %}
reset
option temp={{ '%g' % corner.temp }}
tran 1p {{ '%.6g' % run.stop_ns }}n 0 {{ '%.6g' % run.max_step_ps }}p
{% for measure in run.measures %}
{% if measure.supply is defined %}
* {{ measure.name }}: trapezoid sum of i({{ measure.supply }}) over the solver's own points.
* meas integ takes Simpson's rule wherever steps are equal, which does not
* hold the charge of a trapezoidal solution (up to 6% of the energy at 30 ps).
let cla_n = length(time)
let cla_lo = time[0,cla_n-2]
let cla_hi = time[1,cla_n-1]
let cla_i = i({{ measure.supply }})
let cla_dq = (cla_hi - cla_lo) * (cla_i[0,cla_n-2] + cla_i[1,cla_n-1]) / 2 * ((cla_lo + cla_hi) / 2 ge {{ '%.6g' % measure.from_ns }}n)
let {{ measure.name }} = mean(cla_dq) * length(cla_dq)
{% elif measure.text is defined %}
meas tran {{ measure.name }} {{ measure.text }}
{% else %}
meas tran {{ measure.name }} trig v({{ measure.trig }}) val={{ '%.6g' % measure.trig_v }} {{ measure.trig_edge }}=1 targ v({{ measure.targ }}) val={{ '%.6g' % measure.targ_v }} {{ measure.targ_edge }}=1
{% endif %}
{% endfor %}
print {{ run.measures|map(attribute='name')|join(' ') }}
destroy all
{% endfor %}
echo "@@ end"
.endc

.end
