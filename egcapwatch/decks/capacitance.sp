{% import "common.sp" as common -%}
* egcapwatch input capacitance: {{ deck.cell }} at {{ deck.config }}
{{ common.head(deck) }}
.param ramp={{ deck.ramp }} window={{ deck.window }} start={{ deck.start }} cload={{ deck.cload }}

{% for bench in deck.benches %}
* {{ bench.pin }}: switching copy, side state {{ bench.switching_label }}
vswitch_{{ bench.key }} in_switch_{{ bench.key }} 0 pwl(0 0 {start} 0 {start+ramp} {{ bench.swing }} {start+window} {{ bench.swing }} {start+window+ramp} 0 {start+2*window} 0 {start+2*window+ramp} {{ bench.swing }} {start+3*window} {{ bench.swing }} {start+3*window+ramp} 0)
xswitch_{{ bench.key }} {{ bench.switching_ports }} {{ deck.cell }}
{% for node in bench.switching_loads %}
cswitch_{{ bench.key }}_{{ loop.index }} {{ node }} 0 {cload}
{% endfor %}
* {{ bench.pin }}: held copy, {{ bench.held_label }}
vheld_{{ bench.key }} in_held_{{ bench.key }} 0 pwl(0 0 {start} 0 {start+ramp} {{ bench.swing }} {start+window} {{ bench.swing }} {start+window+ramp} 0 {start+2*window} 0 {start+2*window+ramp} {{ bench.swing }} {start+3*window} {{ bench.swing }} {start+3*window+ramp} 0)
xheld_{{ bench.key }} {{ bench.held_ports }} {{ bench.held_cell }}
{% for node in bench.held_loads %}
cheld_{{ bench.key }}_{{ loop.index }} {{ node }} 0 {cload}
{% endfor %}
{% for clamp in bench.clamps %}
v{{ clamp.node }} {{ clamp.node }} 0 0
{% endfor %}

{% endfor %}
{{ common.control(deck) }}
.end
