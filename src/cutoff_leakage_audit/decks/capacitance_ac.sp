* cla capacitance_ac {{ cell }} {{ corner.name }} {{ pin }} kit={{ kit_version }} netlist_sha256={{ netlist_sha }}
* ----------------------------------------------------------------------------
* capacitance_ac.sp    Small-signal input capacitance over the swing
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib {{ corner.section }}
.include {{ netlist_path }}
.temp {{ '%g' % corner.temp }}

* Parameters
.param vdd={{ '%g' % corner.vdd }}

* Supplies and inputs
VVDD VDD 0 {vdd}
VVSS VSS 0 0
V{{ pin }} {{ pin }} 0 dc 0 ac 1
{% for name, level in held.items() %}
V{{ name }} {{ name }} 0 dc {vdd*{{ level }}}
{% endfor %}

XDUT {{ ports|join(' ') }} {{ cell }}

.control
set num_threads=1
{% for point in points %}

alter v{{ pin|lower }} dc={{ '%.6g' % point.voltage }}
echo "@@ point {{ point.index }}"
ac lin 1 {{ '%g' % frequency }} {{ '%g' % frequency }}
let current_imag = imag(i(v{{ pin|lower }}))
print current_imag
destroy all
{% endfor %}
echo "@@ end"
.endc

.end
