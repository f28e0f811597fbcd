* oxsyncsheet testbench {{ cell }} at {{ point }}
{% if header %}
.include "{{ header }}"
{% else %}
.lib "{{ models }}" {{ process }}
.temp {{ temp }}
{% endif %}
.include "{{ netlist }}"
.option {{ options }}

* temperature probe read back after every analysis
Btemp ntemp 0 V=temper

* supplies
Vpwr vpwr 0 {{ vdd }}
Vgnd vgnd 0 0

* stimuli, replaced by alter before each run
Vclock clock 0 pwl(0 {{ clock_level }} 1 {{ clock_level }})
Vdata data 0 pwl(0 0 1 0)
{% for pin, level in held.items() %}
Vheld_{{ pin | lower }} held_{{ pin | lower }} 0 {{ level * vdd }}
{% endfor %}

* loads
{% for output in outputs %}
Cload_{{ output | lower }} out_{{ output | lower }} 0 {{ load }}
{% endfor %}

* release switches across the latch nodes, open unless a release closes them
.model release_switch sw vt=0.5 vh=0 ron=1 roff=1e13
{% for latch in latches %}
Vopen_{{ latch }} open_{{ latch }} 0 pwl(0 0 1 0)
Voffset_{{ latch }} {{ latch }}_b_offset {{ latch }}_b 0
Srelease_{{ latch }} {{ latch }}_a {{ latch }}_b_offset open_{{ latch }} 0 release_switch
{% endfor %}

Xdut {{ connections | join(" ") }} {{ subckt }}
.end
