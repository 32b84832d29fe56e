{% import "common.sp" as common -%}
* egcapwatch delay and transition: {{ deck.cell }} {{ deck.related_pin }} to {{ deck.pin }} at {{ deck.config }}
{{ common.head(deck) }}

* {{ deck.related_pin }} rises in one run and falls in the next, side state {{ deck.side_label }}
* Each run sets the ramp and the loads with alter, which needs no reset, and starts
* from the operating point of the input's level before its edge
vin in 0 pwl(0 0 1e-10 0 2e-10 {{ deck.swing }})
xcell {{ deck.ports }} {{ deck.cell }}
cload out 0 1e-15
{% for node in deck.other_loads %}
cother_{{ loop.index }} {{ node }} 0 1e-15
{% endfor %}

{{ common.control(deck) }}
.end
