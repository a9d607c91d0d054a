* cla device {{ device.name }} {{ corner.name }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* device.sp    Subthreshold sweep of one lone device
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.temp {{ '%g' % corner.temp }}

* Bias, source and bulk at ground
VD d 0 0
VG g 0 0
XDEV d g 0 0 {{ device.model }} {{ params }}

.control
set num_threads=1
{% for point in points %}
alter vd dc={{ '%.6g' % (sign * point.vds) }}
alter vg dc={{ '%.6g' % (sign * point.vgs) }}
echo "@@ point {{ loop.index0 }}"
op
print {{ probe }}
{% endfor %}
echo "@@ end"
.endc

.end
