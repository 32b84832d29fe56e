{% import "common.sp" as common -%}
* egcapwatch stage delays: {{ deck.cell }} at {{ deck.config }}
{{ common.head(deck) }}

* Every input has its own source; each run sets all of them and the output loads
* with alter and starts from the operating point of the levels at time zero
{% for pin in deck.inputs %}
v{{ pin }} {{ pin }} 0 pwl(0 0 1e-10 0)
{% endfor %}
xcell {{ deck.ports }} {{ deck.cell }}
{% for node in deck.outputs %}
cload_{{ node }} {{ node }} 0 1e-15
{% endfor %}

{{ common.control(deck) }}
.end
