"""Agreement of otlibcheck with the router over the case pins, and the printed report."""

from studies.abutment.score import CLEAN, FLAGGED, percent


def agreement(pins, verdicts):
    """otlibcheck against the router over the pins that both judge.

    pins is a list of (case, pin); verdicts maps each to {"otlibcheck": (verdict, reason), "router": (verdict,
    reason)}, a verdict being flagged, clean or None where that side gives none.
    """
    judged, agree, not_judged, not_audited, disagreements = 0, 0, [], [], []
    for case, pin in pins:
        ours, theirs = verdicts[case, pin]["otlibcheck"], verdicts[case, pin]["router"]
        if theirs[0] is None:
            not_judged.append({"case": case, "pin": pin, "reason": theirs[1]})
            continue
        if ours[0] is None:
            not_audited.append({"case": case, "pin": pin, "reason": ours[1]})
            continue
        judged += 1
        if ours[0] == theirs[0]:
            agree += 1
        else:
            disagreements.append({"case": case, "pin": pin, "otlibcheck": ours[0], "router": theirs[0],
                                  "otlibcheck_reason": ours[1], "router_reason": theirs[1]})
    return {"judged": judged, "agree": agree, "agreement": agree / judged if judged else None,
            "not_judged": not_judged, "not_audited": not_audited, "disagreements": disagreements}


def intent_table(cases, verdicts):
    """Each side against the verdict each edited pin was drawn for."""
    found = {}
    for side in ("otlibcheck", "router"):
        judged, misses = 0, []
        for case in cases:
            verdict = verdicts[case.name, case.pin][side][0]
            if verdict is None:
                continue
            judged += 1
            if verdict != (FLAGGED if case.intent == "violating" else CLEAN):
                misses.append(case.name)
        found[side] = {"judged": judged, "as_drawn": judged - len(misses), "misses": misses}
    return found


def family_rows(definitions, cases, edited):
    """(name, kind, cases, limit, agree, judged) for each family, over its edited pins."""
    wrong = {(row["case"], row["pin"]) for row in edited["disagreements"]}
    skipped = {(row["case"], row["pin"]) for row in edited["not_judged"] + edited["not_audited"]}
    rows = []
    for family in definitions.families:
        members = [case for case in cases if case.family == family.name]
        judged = [case for case in members if (case.name, case.pin) not in skipped]
        agree = [case for case in judged if (case.name, case.pin) not in wrong]
        limit = f"{family.clean / 1000:.3f} / {family.violating / 1000:.3f}"
        rows.append((family.name, family.kind, len(members), limit, len(agree), len(judged)))
    return rows


def _disagreement_lines(rows, cases):
    by_name = {case.name: case for case in cases}
    lines = []
    for row in rows:
        case = by_name[row["case"]]
        drawn = f"{case.family}, drawn {case.intent}" if row["pin"] == case.pin else f"{case.family}, not edited"
        lines.append(f"  {row['case']:<8} {row['pin']:<3} otlibcheck {row['otlibcheck']:<8} router "
                     f"{row['router']:<8} ({drawn})")
        lines.append(f"      otlibcheck: {row['otlibcheck_reason']}")
        lines.append(f"      router: {row['router_reason']}")
    return lines


def text_report(run, definitions, cases, tables, intent, audit_error=None):
    edited, other = tables["edited"], tables["other"]
    clean = sum(case.intent == "clean" for case in cases)
    lines = [f"pin-access study: {len(cases)} cases, {clean} drawn clean and {len(cases) - clean} violating",
             f"run: {run}", ""]
    lines.append(f"{'family':<12} {'kind':<9} {'cases':>5}  {'limit (um)':<14} {'agree':>5} {'judged':>6}")
    for name, kind, count, limit, agree, judged in family_rows(definitions, cases, edited):
        lines.append(f"{name:<12} {kind:<9} {count:>5}  {limit:<14} {agree:>5} {judged:>6}")

    lines += ["", f"{'pins':<12} {'judged':>6} {'agree':>6} {'agreement':>9} {'not judged':>10} {'not audited':>11}"]
    for label, table in (("edited pins", edited), ("other pins", other)):
        lines.append(f"{label:<12} {table['judged']:>6} {table['agree']:>6} {percent(table['agreement']):>9} "
                     f"{len(table['not_judged']):>10} {len(table['not_audited']):>11}")
    if audit_error:
        lines += ["", f"otlibcheck did not run: {audit_error}"]

    unjudged = edited["not_judged"] + other["not_judged"]
    lines += ["", f"pins the router does not judge: {len(unjudged)}"]
    lines += [f"  {row['case']:<8} {row['pin']:<3} {row['reason']}" for row in unjudged]
    for label, table in (("edited pins", edited), ("other pins", other)):
        lines += ["", f"disagreements on {label}: {len(table['disagreements'])}"]
        lines += _disagreement_lines(table["disagreements"], cases)

    lines += ["", f"{'side':<12} {'judged':>6} {'as drawn':>8}  edited pins not as drawn"]
    for side in ("otlibcheck", "router"):
        row = intent[side]
        lines.append(f"{side:<12} {row['judged']:>6} {row['as_drawn']:>8}  {' '.join(row['misses']) or '-'}")
    return "\n".join(lines)
