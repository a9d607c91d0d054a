* cla capacitance {{ cell }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* capacitance.sp    Input pin charge over swing, one session
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}
.temp {{ '%g' % corner.temp }}

* Parameters
.param vdd={{ '%g' % corner.vdd }}
{% for pin in inputs %}
.param{% for step in range(steps) %} s_{{ pin }}_{{ step }}=0{% endfor +%}
{% endfor %}

* Supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl(
{%- for step in range(steps) %} {{ '%.6g' % (step * step_s) }} {vdd*s_{{ pin }}_{{ step }}} {{ '%.6g' % ((step + 1) * step_s - ramp_s) }} {vdd*s_{{ pin }}_{{ step }}}
{%- endfor %})
{% endfor %}

XDUT {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
{% for run in runs %}

* Run {{ run.index }}: {{ run.pin }} with {{ run.label }}
{% for pin in inputs %}
{% for step in range(steps) %}
alterparam s_{{ pin }}_{{ step }}={{ run.steps[pin][step] }}
{% endfor %}
{% endfor %}
reset
echo "@@ run {{ run.index }}"
tran {{ '%.6g' % max_step_s }} {{ '%.6g' % (steps * step_s) }} 0 {{ '%.6g' % max_step_s }}
meas tran charge_rise integ i(v{{ run.pin|lower }}) from={{ '%.6g' % run.rise[0] }} to={{ '%.6g' % run.rise[1] }}
meas tran charge_fall integ i(v{{ run.pin|lower }}) from={{ '%.6g' % run.fall[0] }} to={{ '%.6g' % run.fall[1] }}
print charge_rise charge_fall
destroy all
{% endfor %}
echo "@@ end"
.endc

.end
