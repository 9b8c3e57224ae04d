"""Regenerate the faulty spec files from spec/spec.yaml, one fault each:
    python tests/cases/make_spec_cases.py"""
import re
from pathlib import Path

here = Path(__file__).parent
real = (here.parent.parent / "spec" / "spec.yaml").read_text()


def one(name: str, old: str, new: str, regex: bool = False):
    s = re.sub(old, new, real, count=1) if regex else real.replace(old, new, 1)
    assert s != real, name
    (here / name).write_text(s)


one("spec_malformed.yaml", "  - id: trf\n", "  - id: trf\n   bad: [indent\n")
one("spec_missing_row.yaml", r"  - id: trf\n(    .*\n)+", "", regex=True)
one("spec_bad_unit.yaml", "    brief: 3.0\n    limit: 3.0\n    unit: ns", "    brief: 3.0\n    limit: 3.0\n    unit: nanoseconds")
one("spec_unrevised_limit.yaml", "    brief: 30.0\n    limit: 30.0", "    brief: 30.0\n    limit: 35.0")
one("spec_bad_condition.yaml", "    condition: all\n    condition_reason: \"issue 9: the brief holds each measured figure at typical and the extremes (was typical at milestone 1)\"\n    bench: transient\n    measure: duty",
    "    condition: sometimes\n    bench: transient\n    measure: duty")
one("spec_no_bench.yaml", "    bench: transient\n    measure: trf\n", "    measure: trf\n")
one("spec_no_brief.yaml", "    brief: 30.0\n    limit: 30.0", "    limit: 30.0")
# issue 14: a per-point limit without its written reason; a row held at an unknown kit point
one("spec_limit_at_no_reason.yaml", r"(      sky130_5v:\n        limit: 68.9\n        ideal: 50.0 .*\n)        reason: >-\n(          .*\n)+",
    r"\1", regex=True)
one("spec_hold_at_unknown.yaml", "    hold_at: [sky130_5v]", "    hold_at: [sky130_9v]")
# enable rows (issue 14): an unknown applies_to, an applies_to row without its reason, an EN bench
# on a row that does not say it applies to enable blocks only
one("spec_bad_applies_to.yaml", "    measure: ten\n    applies_to: enable\n", "    measure: ten\n    applies_to: enabled\n")
one("spec_no_reason.yaml", r"(  - id: istatic_en\n(?:    (?!reason).*\n)+)    reason: >-\n(      .*\n)+", r"\1", regex=True)
one("spec_en_bench_unmarked.yaml", "    measure: hold\n    applies_to: enable\n", "    measure: hold\n")
