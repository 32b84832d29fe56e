{% import "common.sp" as common -%}
* egcapwatch latch constraints: {{ deck.cell }} {{ deck.data_pin }} against {{ deck.enable_pin }} at {{ deck.config }}
{{ common.head(deck) }}

* Each point sets the enable, the data, the crossing mark and the load with alter
vin in 0 pwl(0 {{ deck.swing }} 1e-10 {{ deck.swing }} 2e-10 0)
vdata data 0 pwl(0 0 4e-10 0 5e-10 {{ deck.data_swing }})
xcell {{ deck.ports }} {{ deck.cell }}
cload out 0 1e-15

* The mark leaves the output threshold after the sample, so a crossing always exists
vmark mark 0 pwl(0 {{ deck.mark }} 1e-9 {{ deck.mark }})

{{ common.control(deck) }}
.end
