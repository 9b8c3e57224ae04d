{#- Enable blocks only (spec rows 'applies_to: enable'): the static bench in every IN/EN state,
    states = zapshift.sim.static_states("static_en", ...): (IN, EN) = (0, 1), (1, 1), (1, 0), (0, 0);
    both rails, DC operating points (full form: also the states reached by toggling IN and EN).
    The deck it renders is the static bench's, with the EN source driven per state. -#}
{% include "benches/static.cir.j2" %}
