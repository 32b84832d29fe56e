{% import "common.sp" as common -%}
* egcapwatch delay and transition: {{ deck.cell }} {{ deck.related_pin }} to {{ deck.pin }} at {{ deck.config }}
{{ common.head(deck) }}
.param ramp=1e-10 first=1e-10 second=1e-9 cload=1e-15

* {{ deck.related_pin }} rises at first and falls at second, side state {{ deck.side_label }}
vin in 0 pwl(0 0 {first} 0 {first+ramp} {{ deck.swing }} {second} {{ deck.swing }} {second+ramp} 0)
xcell {{ deck.ports }} {{ deck.cell }}
cload out 0 {cload}
{% for node in deck.other_loads %}
cother_{{ loop.index }} {{ node }} 0 {cload}
{% endfor %}

{{ common.control(deck) }}
.end
