#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.rst from a whole sign-off run."""
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/matlo/spec/values.csv"
RUN = "signoff run signoff/matlo.toml"

# rows of the README, by row name and the conditions shown
TYPICAL = [
    ("vout_accuracy", "tt"), ("vout_untrimmed", "tt"), ("noise", "tt"), ("psrr", "tt"),
    ("phase_margin", "tt"), ("wake_time", "tt"), ("wake_overshoot", "tt"), ("pgood_early", "tt"),
    ("quiescent", "tt"), ("shutdown", "tt"), ("discharge", "tt"), ("function_typ", "tt"),
    ("fbb_nwp_cold", "tt temp=-20"), ("fbb_nwt_cold", "tt temp=-20"), ("fbb_nwc_cold", "tt temp=-20"),
    ("fbb_nwp_hot", "tt temp=85"), ("fbb_nwt_hot", "tt temp=85"), ("fbb_nwc_hot", "tt temp=85"),
    ("ota_tail", "tt"), ("pass_gate", "tt"), ("divider_current", "tt"), ("pg_trip", "tt"),
    ("pgcomp_headroom", "tt"), ("noise_corners", "tt"), ("wake_count_margin", "tt"), ("droop_transistors", "tt"),
    ("model_psrr", "tt"), ("droop", "tt"), ("logic_bench", "tt"), ("logic_reset", "tt"), ("flow_slack", "tt"),
    ("flow_routing", "tt"), ("noise_settle", "tt"), ("refilt_corner", "tt"), ("refilt_offset", "tt"),
    ("refilt_offset_change", "tt"), ("refilt_supply", "tt"), ("refilt_ripple", "tt"),
    ("refilt_noise_reference", "tt"), ("refilt_bypass_step", "tt"), ("refilt_droop_vreff", "tt"),
    ("refilt_vinramp_vreff", "tt"), ("vinramp_off_vout", "tt"),
]


def rows():
    specs = {}
    for name in ("signoff/matlo.limits.toml", "signoff/matlo.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            specs[spec["name"]] = spec
    return specs


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) or "reported"


def values():
    if not VALUES.is_file():
        sys.exit(f"results: no {VALUES.relative_to(ROOT)}; run {RUN} first")
    table = {}
    with VALUES.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)
    return table


def bench(spec):
    return spec["figure"].split(".")[0]


# subcircuits that hold matlo_ea, whose drawn layout is simulated from its extraction
HOLDS_EA = {"matlo_ea", "matlo_core", "matlo_loop"}

# command benches whose figures come from no transistor netlist alone
OWN_VIEWS = {
    "model": "model, against the extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed sequencer",
}


def deck_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("$ROOT/"):
            lines += deck_lines(ROOT / words[1].removeprefix("$ROOT/"))
        elif words and not words[0].startswith("*"):
            lines.append(words)
    return lines


def views():
    """The view that each bench simulates: the extracted core or the schematic netlists."""
    config = tomllib.loads((ROOT / "signoff/matlo.toml").read_text())
    found = {}
    for entry in config.get("bench", []):
        if "deck" in entry:
            names = {next((word for word in reversed(words) if "=" not in word), "").lower()
                     for words in deck_lines(ROOT / entry["deck"]) if words[0][0].lower() == "x"}
        else:
            names = set(entry.get("cell", []))
        found[entry["name"]] = OWN_VIEWS.get(entry["name"], "extracted core" if names & HOLDS_EA else "schematic")
    return found


def span(records):
    numbers = [float(record["value"]) for record in records]
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def typical_table(specs, table, view):
    lines = ["| Figure | Limit | At typical | Unit | Bench | View |", "|---|---|---|---|---|---|"]
    for name, where in TYPICAL:
        spec = specs[name]
        records = [r for r in table.get(name, []) if re.fullmatch(rf"{re.escape(where)}( iload=\S+)?( sample \d+)?", r["where"])]
        value = span(records) if records else "not measured"
        lines.append(f"| {spec['about']} | {limit(spec)} | {value} | {spec.get('unit', '')} | {bench(spec)} "
                     f"| {view.get(bench(spec), 'not built')} |")
    return lines


def corner_table(specs, table, view):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Values over the corners",
             "     - Unit", "     - Bench", "     - View"]
    for name, spec in specs.items():
        records = table.get(name, [])
        value = span(records) if records else "not measured"
        lines += [f"   * - {name}: {spec['about']}", f"     - {limit(spec)}", f"     - {value}",
                  f"     - {spec.get('unit', '')}", f"     - {bench(spec)}",
                  f"     - {view.get(bench(spec), 'not built')}"]
    return lines


def replace(path, start, end, lines):
    text = path.read_text()
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + start + "\n" + "\n".join(lines) + "\n" + end + tail)


def main():
    specs, table, view = rows(), values(), views()
    note = (f"Generated by tools/results.py from `{RUN}`. A bench that holds matlo_ea simulates its extracted "
            "layout (extracted core) with every other block from its schematic; a block bench simulates the "
            "schematic alone. A row with iload or sample in its conditions shows the range over them.")
    replace(ROOT / "README.md", "<!-- results start -->", "<!-- results end -->",
            [note, ""] + typical_table(specs, table, view))
    rst_note = (f"Generated by tools/results.py from ``{RUN}``, at the four corners of the specification. "
                "The view column tells whether the bench simulates the extracted layout of matlo_ea "
                "(extracted core) or the schematic netlists alone.")
    replace(ROOT / "doc/datasheet.rst", ".. results start", ".. results end",
            [rst_note, ""] + corner_table(specs, table, view) + [""])


if __name__ == "__main__":
    main()
