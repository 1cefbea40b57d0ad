"""Print the README's results table, or with --datasheet the datasheet's, from the values that signoff run wrote."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["ss_hot_lowv", "ff_cold_highv", "ff_hot_lowv", "ff_hot_lowv_rclow", "tt_cold_lowv"]
CONFIGS = {"ingavar": "signoff/ingavar.toml", "ingavar_crossings": "signoff/ingavar_crossings.toml",
           "ingavar_dmgtr": "signoff/ingavar_dmgtr.toml"}


# rows whose status depends on the core's view; the chain runs take the core extracted with capacitance only
VIEW_STATUS = {
    "dmgtr_stretch": "met at code 6, which the search holds at tt on the extracted core and on its schematic",
}


def status_of(name, row, misses):
    status = "stretch, " if row.get("stretch") else ""
    if not misses and name in VIEW_STATUS:
        return status + VIEW_STATUS[name]
    return status + ("met" if not misses else "missed at " + ", ".join(sorted(misses)))


def rows_of(config):
    table = tomllib.loads(Path(config).read_text())
    includes = table.get("include", [])
    rows = []
    for path in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(path)
    return rows + table.get("spec", [])


def values_of(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no values; run signoff run first")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


def figure(value):
    return "" if value is None else f"{value:.4g}"


def worst(row, found):
    if not found:
        return None
    return min(found) if "min" in row else max(found)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(root):
    values = {name: values_of(Path(root) / name) for name in CONFIGS}
    crossing_rows = {row["name"]: row for row in rows_of(CONFIGS["ingavar_crossings"])}
    print("| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | "
          + " | ".join(CROSSINGS) + " | Status |")
    print("|" + "---|" * (7 + len(CROSSINGS)))
    rows = [(name, row) for name, row in ((row["name"], row) for row in rows_of(CONFIGS["ingavar"]))
            if "samples" not in row and row["name"] in values["ingavar"]]
    rows += [(row["name"], row) for row in rows_of(CONFIGS["ingavar_dmgtr"]) if row["name"] in values["ingavar_dmgtr"]]
    for name, row in rows:
        config = "ingavar_dmgtr" if name in values["ingavar_dmgtr"] and name not in values["ingavar"] else "ingavar"
        own = values[config].get(name, {})
        # mismatch rows sample the chain at tt, so they belong to its rows and not to a stretch goal
        sampled = config == "ingavar" and not row.get("stretch")
        samples = [value for mismatch in rows_of(CONFIGS["ingavar"]) if sampled and mismatch.get("samples")
                   and mismatch["figure"] == row["figure"] for where, value in values["ingavar"].get(mismatch["name"], {}).items()
                   if "sample" in where]
        crossed = values["ingavar_crossings"].get(name, {}) if name in crossing_rows and config == "ingavar" else {}
        limit = " and ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                               f"at most {row['max']:g}" if "max" in row else "") if part)
        measured = {**own, **crossed}
        # a row with no limit, such as the core's area, is given in the text
        if (not measured and not samples) or ("min" not in row and "max" not in row):
            continue
        misses = [where for where, value in measured.items() if not meets(row, value)]
        misses += ["mismatch"] if samples and not meets(row, worst(row, samples)) else []
        status = status_of(name, row, misses)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        cells = [figure(own.get(corner)) for corner in CORNERS]
        cells.append(f"{figure(worst(row, samples))} of {len(samples)}" if samples else "")
        cells += [figure(crossed.get(corner)) for corner in CROSSINGS]
        print(f"| {row.get('about', name)}{unit} | {limit or 'reported'} | " + " | ".join(cells) + f" | {status} |")
    return 0


# what each bench simulates, for the datasheet
SOURCES = {
    "model": "model against the chain, core extracted",
    "logic_bench": "model with the RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow": "routed standard cells",
    "input_loop": "input stage schematic",
    "bias_loop": "bias block schematic",
    "bias_op": "bias block schematic, DMGTR tail at DC",
    "dmgtr_iip3": "DMGTR block, core extracted",
}

# the core's own configuration runs signoff's extraction with wiring resistance
CORE_SOURCES = {
    "dmgtr_mid_cap": "DMGTR core alone, extracted with wiring resistance",
}


def datasheet(root, run):
    values = {name: values_of(Path(root) / name) for name in CONFIGS}
    print("| Row | Limit | Worst | Where | Source | Run | Status |")
    print("|---|---|---|---|---|---|---|")
    for config in CONFIGS:
        for row in rows_of(CONFIGS[config]):
            name = row["name"]
            if "samples" in row or name not in values[config] or ("min" not in row and "max" not in row):
                continue
            if config == "ingavar_crossings" and name in values["ingavar"]:
                continue
            measured = dict(values[config][name])
            if config == "ingavar":
                measured.update(values["ingavar_crossings"].get(name, {}))
                for mismatch in rows_of(CONFIGS["ingavar"]):
                    if mismatch.get("samples") and mismatch["figure"] == row["figure"] and not row.get("stretch"):
                        measured.update({f"mismatch {where}": value
                                         for where, value in values["ingavar"].get(mismatch["name"], {}).items()})
            where = (min if "min" in row else max)(measured, key=measured.get)
            limit = " and ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                                   f"at most {row['max']:g}" if "max" in row else "") if part)
            unit = f" {row['unit']}" if row.get("unit") else ""
            bench = row["figure"].split(".")[0]
            if config == "ingavar_dmgtr":
                source = CORE_SOURCES.get(bench, "chain, core extracted with wiring resistance")
            else:
                source = SOURCES.get(bench, "chain, core extracted")
            misses = sorted(place for place, value in measured.items() if not meets(row, value))
            status = status_of(name, row, misses)
            print(f"| {row.get('about', name)} | {limit}{unit} | {figure(measured[where])}{unit} | {where} | {source} | {run} | {status} |")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--datasheet":
            sys.exit(datasheet(sys.argv[2], sys.argv[3]))
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
