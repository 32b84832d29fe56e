{% import "common.sp" as common -%}
* egcapwatch input capacitance: {{ deck.cell }} at {{ deck.config }}
{{ common.head(deck) }}
.param cload={{ deck.cload }}

{% for bench in deck.benches %}
* {{ bench.pin }}: switching copy, side state {{ bench.switching_label }}
vswitch_{{ bench.key }} in_switch_{{ bench.key }} 0 pwl({{ bench.pwl }})
xswitch_{{ bench.key }} {{ bench.switching_ports }} {{ deck.cell }}
{% for node in bench.switching_loads %}
cswitch_{{ bench.key }}_{{ loop.index }} {{ node }} 0 {cload}
{% endfor %}
* {{ bench.pin }}: held copy, {{ bench.held_label }}
vheld_{{ bench.key }} in_held_{{ bench.key }} 0 pwl({{ bench.pwl }})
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
