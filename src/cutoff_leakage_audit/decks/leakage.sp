* cla leakage {{ cell }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* leakage.sp    Per-state leakage over temperature, one session
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}

* Parameters
.param vdd={{ '%g' % corner.vdd }} hold=0
{% for pin in inputs %}
.param {% for step in range(steps) %}s_{{ pin }}_{{ step }}=0 {% endfor %}h_{{ pin }}=0
{% endfor %}
{% for node in nodes %}
.param {{ node.param }}=0
{% endfor %}

* Supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl(
{%- for step in range(steps) %} {{ '%g' % (step * step_ns) }}n {vdd*(s_{{ pin }}_{{ step }}*(1-hold)+h_{{ pin }}*hold)} {{ '%g' % ((step + 1) * step_ns - edge_ns) }}n {vdd*(s_{{ pin }}_{{ step }}*(1-hold)+h_{{ pin }}*hold)}
{%- endfor %})
{% endfor %}

XDUT {{ ports|join(' ') }} {{ cell }}

{% for node in nodes %}
.nodeset v({{ node.probe }})={ {{- node.param -}} }
{% endfor %}
{% if options %}
.options {{ options }}
{% endif %}

.control
set num_threads=1
{% for state in states %}

* State {{ state.index }}: {{ state.label }}
echo "@@ state {{ state.index }} tran"
{% for pin in inputs %}
{% for step in range(steps) %}
alterparam s_{{ pin }}_{{ step }}={{ state.steps[pin][step] }}
{% endfor %}
alterparam h_{{ pin }}={{ state.inputs[pin] }}
{% endfor %}
{% for node in nodes %}
alterparam {{ node.param }}=0
{% endfor %}
alterparam hold=0
reset
tran {{ '%g' % max_step_ps }}p {{ '%g' % (steps * step_ns) }}n 0 {{ '%g' % max_step_ps }}p
{% for node in nodes %}
let {{ node.param }} = v({{ node.probe }})[length(v({{ node.probe }}))-1]
alterparam {{ node.param }} = $&{{ node.param }}
{% endfor %}
alterparam hold=1
reset
{% for temp in temps %}
echo "@@ state {{ state.index }} temp {{ '%g' % temp }}"
option temp={{ '%g' % temp }}
op
print {{ probes|join(' ') }}
{% endfor %}
destroy all
{% endfor %}
echo "@@ end"
.endc

.end
