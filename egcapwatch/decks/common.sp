{#- Shared deck parts: models, options, cell netlists, supplies -#}
{% macro head(deck) -%}
.lib "{{ deck.models }}" {{ deck.section }}
.temp {{ deck.temp }}
.option {{ deck.options }}
{% for text in deck.subckts %}
{{ text }}
{% endfor %}
* supplies
{% for name, volts in deck.supplies %}
vsupply_{{ name }} {{ name }} 0 {{ volts }}
{% endfor %}
{%- endmacro %}

{% macro control(deck) -%}
.control
set num_threads=1
{% for point in deck.points %}
echo @point {{ point.id }}
{% for name, value in point.alters %}
alter {{ name }} = {{ value }}
{% endfor %}
{% for line in point.commands %}
{{ line }}
{% endfor %}
tran {{ point.step }} {{ point.stop }}
{% for name, text in point.measures %}
meas tran {{ name }} {{ text }}
{% endfor %}
{% for name, text in point.measures %}
echo @value {{ name }} $&{{ name }}
{% endfor %}
echo @end {{ point.id }}
{% endfor %}
quit
.endc
{%- endmacro %}
