{#- PLANTED FAULT (tests/test_enable.py): cross_coupled_en whose enable gate ignores EN. The two EN
    transistors of the NAND (MNA2, MPA2) have their gates tied to VDDL instead of EN, so the gate is
    an inverter of IN and the EN pin connects to nothing: EN low no longer holds OUT at VSS and an EN
    edge never reaches OUT. Everything else is the committed template's (same macros, same sizes). -#}
{% from "blocks/driver.j2" import header with context %}
{% import "blocks/shifters.j2" as hv with context %}
{% set s = rec.shifter %}
{{ header(rec, "Cross-coupled, with enable (PLANTED FAULT: EN has no effect)") }}

.subckt cross_coupled_en IN EN OUT VDDL VDDH VSS
* enable gate with its EN inputs tied to VDDL (the fault)
{{ dev("MNA1", "lv_nmos", "A", "IN", "NA", "VSS", s.MNA1.w, s.MNA1.l, s.MNA1.nf) }}
{{ dev("MNA2", "lv_nmos", "NA", "VDDL", "VSS", "VSS", s.MNA2.w, s.MNA2.l, s.MNA2.nf) }}
{{ dev("MPA1", "lv_pmos", "A", "IN", "VDDL", "VDDL", s.MPA1.w, s.MPA1.l, s.MPA1.nf) }}
{{ dev("MPA2", "lv_pmos", "A", "VDDL", "VDDL", "VDDL", s.MPA2.w, s.MPA2.l, s.MPA2.nf) }}
{{ dev("MNI", "lv_nmos", "AB", "A", "VSS", "VSS", s.MNI.w, s.MNI.l, s.MNI.nf) }}
{{ dev("MPI", "lv_pmos", "AB", "A", "VDDL", "VDDL", s.MPI.w, s.MPI.l, s.MPI.nf) }}
{{ hv.cross_coupled(rec, "AB", "A") -}}
.ends cross_coupled_en
