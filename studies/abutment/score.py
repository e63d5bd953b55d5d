"""Verdicts of each reference in each case's window, and otlibcheck's agreement with them."""

import json

REFERENCES = {"magic": "Magic DRC", "klayout": "KLayout deck", "extraction": "Magic extraction"}
FLAGGED, CLEAN = "flagged", "clean"

# a well tie joins the well label to its rail, which is no short
SAME_NET = {"VPB": "VPWR", "VNB": "VGND"}


def in_window(junction, box, window):
    return junction.distance(box) <= window + 1e-9


def window_markers(markers, junction, window):
    return [marker for marker in markers if in_window(junction, marker.box, window)]


def drc_verdict(case, tool, markers, junction, window):
    """flagged when a marker of the case's rule (any marker, for a control) lies in the window.

    None when the tool does not judge the case.
    """
    names = case.judges.get(tool)
    if not names:
        return None
    seen = window_markers(markers, junction, window)
    if "*" in names:
        return FLAGGED if seen else CLEAN
    return FLAGGED if any(set(marker.rules) & set(names) for marker in seen) else CLEAN


def extraction_verdict(case, groups, labels):
    """flagged when the edit's net and the target's net are one node, or for a control any two nets of the pair."""
    if not case.judges.get("extraction"):
        return None
    if case.kind == "control":
        for group in groups:
            nets = {labels[name][1] for name in group if name in labels and labels[name][0] == case.name}
            nets = {SAME_NET.get(net, net) for net in nets}
            if len(nets) > 1:
                return FLAGGED
        return CLEAN
    edit, target = f"{case.name}_edit", f"{case.name}_target"
    where = {}
    for number, group in enumerate(groups):
        for name in (edit, target):
            if name in group:
                where[name] = number
    if len(where) < 2:
        missing = sorted({edit, target} - set(where))
        raise LookupError(f"Magic's extraction holds no node labelled {', '.join(missing)}")
    return FLAGGED if where[edit] == where[target] else CLEAN


def reference_verdicts(cases, array, markers, groups, window):
    verdicts, seen = {}, {}
    for case in cases:
        junction = array.junctions[case.name]
        verdicts[case.name] = {
            "magic": drc_verdict(case, "magic", markers["magic"], junction, window),
            "klayout": drc_verdict(case, "klayout", markers["klayout"], junction, window),
            "extraction": extraction_verdict(case, groups, array.labels),
        }
        seen[case.name] = {tool: sorted({" ".join(marker.rules) for marker in window_markers(found, junction, window)})
                           for tool, found in markers.items()}
    return verdicts, seen


def score(cases, verdicts):
    """Agreement of otlibcheck with each reference over the cases that both judge.

    cases is a list of (name, rule); verdicts maps each name to {"otlibcheck": ..., reference: ...},
    each flagged, clean or None where that party does not judge the case.
    """
    table = {}
    for tool in REFERENCES:
        judged, agree, unjudged, unaudited, disagreements = 0, 0, [], [], []
        for name, rule in cases:
            ours, theirs = verdicts[name].get("otlibcheck"), verdicts[name].get(tool)
            if theirs is None:
                unjudged.append(name)
                continue
            if ours is None:
                unaudited.append(name)
                continue
            judged += 1
            if ours == theirs:
                agree += 1
            else:
                disagreements.append({"case": name, "otlibcheck": ours, "reference": theirs, "rule": rule})
        table[tool] = {"judged": judged, "agree": agree, "agreement": agree / judged if judged else None,
                       "not_judged": len(unjudged), "not_judged_cases": unjudged,
                       "not_audited": len(unaudited), "not_audited_cases": unaudited,
                       "disagreements": disagreements}
    return table


def intent_table(cases, verdicts):
    """otlibcheck and each reference against the verdict the case was drawn for."""
    found = {}
    for tool in ("otlibcheck", *REFERENCES):
        judged = [case for case in cases if verdicts[case.name][tool] is not None]
        misses = [case.name for case in judged
                  if verdicts[case.name][tool] != (FLAGGED if case.intent == "violating" else CLEAN)]
        found[tool] = {"judged": len(judged), "as_drawn": len(judged) - len(misses), "misses": misses}
    return found


def percent(value):
    return "-" if value is None else f"{100 * value:.1f}%"


def text_report(run, cases, table, intent, controls, families, rail):
    lines = [f"abutment study: {len(cases)} cases, {sum(case.intent == 'clean' for case in cases)} drawn clean and "
             f"{sum(case.intent == 'violating' for case in cases)} violating",
             f"run: {run}", ""]
    lines.append(f"{'family':<14} {'cases':>5}  {'rule':<16} references")
    for name, (count, rule, tools) in families.items():
        lines.append(f"{name:<14} {count:>5}  {rule:<16} {', '.join(tools) or 'none'}")
    lines += ["", f"{'reference':<18} {'judged':>6} {'agree':>6} {'agreement':>9} {'not judged':>10} "
                  f"{'not audited':>11}"]
    for tool, label in REFERENCES.items():
        row = table[tool]
        lines.append(f"{label:<18} {row['judged']:>6} {row['agree']:>6} {percent(row['agreement']):>9} "
                     f"{row['not_judged']:>10} {row['not_audited']:>11}")
    lines += ["", f"junctions across a shared rail: {rail}"]
    for tool, label in REFERENCES.items():
        rows = table[tool]["disagreements"]
        lines += ["", f"disagreements with {label}: {len(rows)}"]
        for row in rows:
            lines.append(f"  {row['case']:<18} otlibcheck {row['otlibcheck']:<8} reference {row['reference']:<8} "
                         f"{row['rule']}")
    lines += ["", f"{'reference':<18} {'judged':>6} {'as drawn':>8}  cases not as drawn"]
    for tool, label in {"otlibcheck": "otlibcheck", **REFERENCES}.items():
        row = intent[tool]
        lines.append(f"{label:<18} {row['judged']:>6} {row['as_drawn']:>8}  {' '.join(row['misses']) or '-'}")
    lines += ["", f"controls with a marker or merge in their window: {' '.join(controls) or 'none'}"]
    return "\n".join(lines)


def write_json(path, payload):
    path.write_text(json.dumps(payload, indent=1, sort_keys=True) + "\n")

