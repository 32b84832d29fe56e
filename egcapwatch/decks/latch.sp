{% import "common.sp" as common -%}
* egcapwatch enable delay and transition: {{ deck.cell }} {{ deck.related_pin }} to {{ deck.pin }} at {{ deck.config }}
{{ common.head(deck) }}

* {{ deck.related_pin }} opens the latch once a run, {{ deck.data_pin }} changes while it is closed
* Each run sets both waveforms and the loads with alter, which needs no reset, and
* starts from the transparent DC state with {{ deck.data_pin }} at its old level
vin in 0 pwl(0 {{ deck.swing }} 1e-10 {{ deck.swing }} 2e-10 0 1e-9 0 1.1e-9 {{ deck.swing }})
vdata data 0 pwl(0 0 4e-10 0 5e-10 {{ deck.data_swing }})
xcell {{ deck.ports }} {{ deck.cell }}
cload out 0 1e-15
{% for node in deck.other_loads %}
cother_{{ loop.index }} {{ node }} 0 1e-15
{% endfor %}

{{ common.control(deck) }}
.end
