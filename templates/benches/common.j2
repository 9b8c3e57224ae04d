{#- Shared bench pieces: models for a corner, rails, the block under test with its 2 pF load. -#}
{% macro models(corner, mismatch=False) %}
{% for ln in lib_lines(corner, mismatch) %}
{{ ln }}
{% endfor %}
{% for ln in kit.data.spice.preamble %}
{{ ln }}
{% endfor %}
{% endmacro %}

{#- The block connected by its own pins (io.pins, from netlist.BLOCK_PINS: IN [EN] OUT VDDL VDDH
    VSS) to the bench nets in [en] out vddl vddh 0; without io, a plain block. A bench that has an
    EN pin to drive writes its source for net en itself. -#}
{% macro dut(topology, block, cload, io=none) %}
.include {{ block }}
XDUT {{ (io.nodes if io else ["in", "out", "vddl", "vddh", "0"]) | join(" ") }} {{ topology }}
CL out 0 {{ cload }}
{% endmacro %}

{#- EN of an enable block held at VDDL (enabled) in the regular benches: a DC source, or (ramped
    supplies) a copy of the VDDL rail's own waveform. Nothing for a block without EN. -#}
{% macro en_on(io, level, wave=none) %}
{% if io and io.enable %}
* EN held at VDDL: the block enabled, as in normal operation
VEN en 0 {{ wave if wave else num(level) }}
{% endif %}
{% endmacro %}

{#- The block's polarity (record option invert): the OUT edge that follows an IN (or EN) edge. -#}
{% macro out_edge(io, edge) %}{% if io and io.invert %}{{ "fall" if edge == "rise" else "rise" }}{% else %}{{ edge }}{% endif %}{% endmacro %}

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
