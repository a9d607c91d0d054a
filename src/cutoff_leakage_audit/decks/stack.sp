* cla stack {{ cell }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* stack.sp    Off-stack and lone-device currents per state
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}
.temp {{ '%g' % corner.temp }}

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

* Lone devices
{% for lone in lones %}
E{{ lone.name }} {{ lone.drain }} {{ lone.rail }} {{ lone.plus }} {{ lone.minus }} 1
X{{ lone.name }} {{ lone.drain }} {{ lone.rail }} {{ lone.rail }} {{ lone.rail }} {{ lone.model }} {{ lone.params }}
{% endfor %}

{% for node in nodes %}
.nodeset v({{ node.probe }})={ {{- node.param -}} }
{% endfor %}

.control
set num_threads=1
{% for state in states %}

* State {{ state.index }}: {{ state.label }}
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
echo "@@ state {{ state.index }} tran"
tran {{ '%g' % max_step_ps }}p {{ '%g' % (steps * step_ns) }}n 0 {{ '%g' % max_step_ps }}p
{% for node in nodes %}
let {{ node.param }} = v({{ node.probe }})[length(v({{ node.probe }}))-1]
alterparam {{ node.param }} = $&{{ node.param }}
{% endfor %}
alterparam hold=1
reset
echo "@@ state {{ state.index }} op"
op
{% for line in state.probes|batch(8) %}
print {{ line|join(' ') }}
{% endfor %}
destroy all
{% endfor %}
echo "@@ end"
.endc

.end
