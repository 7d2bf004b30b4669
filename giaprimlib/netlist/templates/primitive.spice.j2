* {{ name }} ({{ kit }})
.subckt {{ name }} {{ ports | join(" ") }}
{% for device in devices -%}
{{ device[0] }} {{ device[1:] | join(" ") }} {{ model }} {{ sizes.get(device[0], size) }}
{% endfor -%}
{% for child in children -%}
{{ child[0] }} {{ child[1:-1] | join(" ") }} {{ child[-1] }}
{% endfor -%}
.ends {{ name }}
