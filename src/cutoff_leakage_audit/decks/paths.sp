* cla paths {{ name }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* paths.sp    Written-cell paths at transistor level, clock edges to pins
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
{% for cell in cells %}
.include {{ cell }}.sp
{% endfor %}
.include {{ netlist }}

* Supplies and ports; every port is a straight ramp of the design's transition
VVDD VDD 0 {{ '%g' % corner.vdd }}
VVSS VSS 0 0
{% for source in sources %}
V{{ source.port }} {{ source.port }} 0 pwl({{ source.points }})
{% endfor %}

XDUT {{ ports|join(' ') }} {{ name }}

.control
set num_threads=1
option temp={{ '%g' % corner.temp }}
tran 1p {{ '%.6g' % stop_ns }}n 0 {{ '%g' % step_ps }}p
echo "@@ measures"
{% for measure in measures %}
meas tran {{ measure.name }} when v({{ measure.node }})={{ '%.6g' % measure.level }} {{ measure.edge }}={{ measure.count }}
{% endfor %}
echo "@@ end"
.endc

.end
