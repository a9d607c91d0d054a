* cla constraint {{ cell }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* constraint.sp    Two-edge trials for constraint searches, run in pipe mode
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}

* Parameters: each input holds l0, ramps to l1 from ta to tb, holds, and
* ramps to l2 from tc to td; the trial sets them by alterparam
.param vdd={{ '%g' % corner.vdd }} load=1f
{% for pin in inputs %}
.param l0_{{ pin }}=0 l1_{{ pin }}=0 l2_{{ pin }}=0 ta_{{ pin }}=1p tb_{{ pin }}=2p tc_{{ pin }}=3p td_{{ pin }}=4p
{% endfor %}
{% for node in initial_nodes %}
.param {{ node.param }}=0
{% endfor %}

* Supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
{% for pin in inputs %}
V{{ pin }} {{ pin }} 0 pwl(0 {vdd*l0_{{ pin }}} {ta_{{ pin }}} {vdd*l0_{{ pin }}} {tb_{{ pin }}} {vdd*l1_{{ pin }}} {tc_{{ pin }}} {vdd*l1_{{ pin }}} {td_{{ pin }}} {vdd*l2_{{ pin }}})
{% endfor %}

XDUT {{ ports|join(' ') }} {{ cell }}
{% for pin in outputs %}
CLOAD_{{ pin }} {{ pin }} 0 {load}
{% endfor %}

* Held state at time zero
.ic {% for node in initial_nodes %}v({{ node.probe }})={vdd*{{ node.param }}} {% endfor %}

.options temp={{ '%g' % corner.temp }}

.end
