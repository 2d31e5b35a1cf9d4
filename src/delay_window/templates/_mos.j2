{%- macro mos(name, d, g, s, b, role) -%}
{%- set size = sizes[role] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ models[role] }} W={{ "%g" % (size.w / size.nf) }} L={{ "%g" % size.l }} m={{ size.nf }}
{%- endmacro -%}
