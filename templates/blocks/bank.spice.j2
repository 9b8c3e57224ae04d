{#- A bank: `channels` copies of one block in one subckt, bank_<topology>. Kit- and topology-generic.

    Context (render(kit, "blocks/bank.spice.j2", rec=..., block=..., block_pins=..., channels=4)):
      rec         the block's sizing record (rec.topology names the block subckt)
      block       the block's own netlist text, included verbatim: `.subckt <topology> <block_pins>`
                  ... `.ends` (the rendered block, netlist.render_block, for simulation; the same
                  subckt as CDL for LVS)
      block_pins  the block subckt's pins in order (netlist.BLOCK_PINS[topology])
      channels    number of channels (default 4)
      shared      the pins every channel shares (default VDDL VDDH VSS)
    Pins of bank_<topology>: for every block pin that is not shared, in block order, one per channel
    (IN0..IN3, EN0..EN3 for an enable block, OUT0..OUT3), then the shared pins. Instances X0..X3:
    channel k takes its own pins <pin>k and the shared rails. -#}
{% set n = channels | default(4) %}
{% set common = shared | default(["VDDL", "VDDH", "VSS"]) %}
{% set own = block_pins | reject("in", common) | list %}
{% set ns = namespace(pins=[]) %}
{% for p in own %}{% for k in range(n) %}{% set ns.pins = ns.pins + [p ~ k] %}{% endfor %}{% endfor %}
{% set ns.pins = ns.pins + (block_pins | select("in", common) | list) %}
* Bank of {{ n }} channels of {{ rec.topology }}, {{ kit.data.title }}
* Rendered from templates/blocks/bank.spice.j2; the block subckt below is the block's own netlist.
* Pins: {{ ns.pins | join(" ") }}

{{ block }}

.subckt bank_{{ rec.topology }} {{ ns.pins | join(" ") }}
{% for k in range(n) %}
X{{ k }} {% for p in block_pins %}{{ p ~ k if p in own else p }} {% endfor %}{{ rec.topology }}
{% endfor %}
.ends bank_{{ rec.topology }}
