{#- Shared bench pieces: models for a corner, rails, the block under test with its 2 pF load. -#}
{% macro models(corner, mismatch=False) %}
{% for ln in lib_lines(corner, mismatch) %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}
{% endmacro %}

{% macro dut(topology, block, cload) %}
.include {{ block }}
XDUT in out vddl vddh 0 {{ topology }}
CL out 0 {{ cload }}
{% endmacro %}

{#- The sample suffixes of a run: one plain run, or Monte Carlo samples #0..#n-1, each after
    '{{ reseed }}' redraws the mismatch parameters (reproducible from setseed). -#}
{% macro samples(mc) %}
{% if mc %}
setseed {{ mc.seed }}
{% for k in range(mc.n) %}
{{ caller("#" ~ k, kit.data.spice.mc_reseed) }}
destroy all
{% endfor %}
{% else %}
{{ caller("", "") }}
{% endif %}
{% endmacro %}
