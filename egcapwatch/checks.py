# Capacitance invariants

import math
from pathlib import Path

from . import devices, kit, report

HELD = "held-at-most-switching"
MILLER = "miller-at-least-zero"
DRIVE = "clkinvkapwr-rises-with-drive"
EQUATION4 = "held-gate-above-equation-4"
LIMITS = {
    HELD: "held at most switching",
    MILLER: "Miller part at least 0",
    DRIVE: "A rises strictly with drive",
    EQUATION4: "held at least the equation-4 sum",
}
FAMILY_NAME = "sky130_fd_sc_hd__lpflow_clkinvkapwr"
FAMILY_SIZES = (1, 2, 4, 8, 16)
FAMILY_PIN = "A"
PENDING_WIDTH = 62


class CheckError(Exception):
    pass


def finding(check, cell, pin, config_name, met, figures, text):
    return {"check": check, "cell": cell, "pin": pin, "config": config_name, "met": met,
            "figures": figures, "text": text}


# Figures from the records

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {value!r} is not a number")
    return float(value)


def pins(record, cell, config_name):
    found = record.get("capacitance") if isinstance(record, dict) else None
    if not isinstance(found, dict) or not found:
        raise CheckError(f"{cell} at {config_name}: no capacitance records")
    for pin, values in found.items():
        if not isinstance(values, dict):
            raise CheckError(f"{cell} {pin} at {config_name}: unreadable capacitance record")
    return found


def edge_mean(values, copy, where):
    edges = values.get(copy)
    if not isinstance(edges, dict):
        raise CheckError(f"{where}: no {copy} figures")
    for edge in ("rise", "fall"):
        if edge not in edges:
            raise CheckError(f"{where}: no {copy} {edge} figure")
    return (number(edges["rise"], f"{where} {copy} rise")
            + number(edges["fall"], f"{where} {copy} fall")) / 2


def held_kind(values, where):
    kind = values.get("held_kind")
    if kind not in ("held", "clamped"):
        raise CheckError(f"{where}: held_kind is {kind!r}, not held or clamped")
    return kind


def short(cell):
    return cell.replace(kit.CELL_PREFIX, "")


# Invariants

def held_at_most_switching(config_name, results):
    found = []
    for cell, record in results.items():
        for pin, values in pins(record, cell, config_name).items():
            where = f"{cell} {pin} at {config_name}"
            held = edge_mean(values, "held", where)
            switching = edge_mean(values, "switching", where)

            # Take a pin whose states end alike as met, since held equals switching by definition
            by_definition = zero_by_definition(values, where)
            text = f"held {held:.4f} fF, switching {switching:.4f} fF"
            if by_definition:
                text += ", equal by definition"
            found.append(finding(HELD, cell, pin, config_name, by_definition or held <= switching,
                                 {"held": held, "switching": switching,
                                  "by_definition": by_definition}, text))
    return found


def zero_by_definition(values, where):
    flag = values.get("miller_zero_by_definition", False)
    if not isinstance(flag, bool):
        raise CheckError(f"{where}: miller_zero_by_definition is {flag!r}")
    return flag


def miller_at_least_zero(config_name, results):
    found = []
    for cell, record in results.items():
        for pin, values in pins(record, cell, config_name).items():
            where = f"{cell} {pin} at {config_name}"
            measured = edge_mean(values, "switching", where) - edge_mean(values, "held", where)
            flag = zero_by_definition(values, where)

            # Take a pin whose Miller part is zero by definition as met, with its measure beside it
            if flag:
                if "miller_measured" not in values:
                    raise CheckError(f"{where}: zero by definition but no miller_measured")
                reported = number(values["miller_measured"], f"{where} miller_measured")
                found.append(finding(MILLER, cell, pin, config_name, True,
                                     {"miller": 0.0, "measured": reported,
                                      "by_definition": True},
                                     f"Miller 0 fF by definition, measured {reported:.4f} fF"))
                continue
            found.append(finding(MILLER, cell, pin, config_name, measured >= 0,
                                 {"miller": measured, "by_definition": False},
                                 f"Miller {measured:.4f} fF"))
    return found


def rises_with_drive(config_name, results, family=FAMILY_NAME, sizes=FAMILY_SIZES,
                     pin=FAMILY_PIN):
    """One finding for the family, with the capacitance of the pin at every size."""
    sequence, missing = [], []
    for size in sizes:
        cell = f"{family}_{size}"
        if cell not in results:
            missing.append(size)
            sequence.append((size, None))
            continue
        values = pins(results[cell], cell, config_name).get(pin)
        if values is None:
            raise CheckError(f"{cell} at {config_name}: no record of pin {pin}")
        sequence.append((size, edge_mean(values, "switching_bounded",
                                         f"{cell} {pin} at {config_name}")))

    # Name every step that does not rise, and every size without a record
    present = [(size, value) for size, value in sequence if value is not None]
    falls = [(before, after) for before, after in zip(present, present[1:])
             if after[1] <= before[1]]
    listed = ", ".join(f"_{size} {value:.4f}" for size, value in present)
    parts = [f"{listed} fF" if present else "no member measured"]
    parts += [f"_{after[0]} {after[1]:.4f} fF not above _{before[0]} {before[1]:.4f} fF"
              for before, after in falls]
    if missing:
        parts.append("no record of " + ", ".join(f"_{size}" for size in missing))
    text = "; ".join(parts)
    return [finding(DRIVE, family, pin, config_name, not falls and not missing,
                    {"sequence": sequence, "missing": missing}, text)]


def held_above_equation4(config_name, results, sums):
    """Held capacitance against the Miller-free gate sum of every pin, sums in fF."""
    found = []
    for cell, record in results.items():
        for pin, values in pins(record, cell, config_name).items():
            where = f"{cell} {pin} at {config_name}"
            try:
                entry = sums[cell][pin]
            except (KeyError, TypeError):
                raise CheckError(f"{where}: no equation-4 sum") from None
            total = number(entry["sum"] if isinstance(entry, dict) else entry,
                           f"{where} equation-4 sum")
            if total <= 0:
                raise CheckError(f"{where}: equation-4 sum {total} fF is not positive")
            held = edge_mean(values, "held", where)
            kind = held_kind(values, where)
            ratio = held / total
            label = "held" + (" (clamped)" if kind == "clamped" else "")
            found.append(finding(EQUATION4, cell, pin, config_name, held >= total,
                                 {"held": held, "sum": total, "ratio": ratio, "held_kind": kind},
                                 f"{label} {held:.2f} fF is {ratio:.2f} of the equation-4 sum"
                                 f" {total:.2f} fF"))
    return found


def run(results_by_config, sums_by_config):
    """Every invariant at every configuration, in order of configuration."""
    found = []
    for config_name, results in results_by_config.items():
        if config_name not in sums_by_config:
            raise CheckError(f"no equation-4 sums at {config_name}")
        found += held_at_most_switching(config_name, results)
        found += miller_at_least_zero(config_name, results)
        found += rises_with_drive(config_name, results)
        found += held_above_equation4(config_name, results, sums_by_config[config_name])
    return found


def evaluate(configs, results_by_config, run_root, store=None):
    """Equation-4 sums of every measured cell, then every invariant, per configuration."""
    sums = {}
    for config in configs:
        if config.name not in results_by_config:
            raise CheckError(f"no results at {config.name}")
        sums[config.name] = devices.equation4_sums(
            config, list(results_by_config[config.name]), Path(run_root) / config.name / "cards",
            store)
    return run(results_by_config, sums), sums


# Report and pending rows

def render(findings, run_name):
    lines = [
        "# Capacitance invariants",
        "",
        f"Generated by egcapwatch/checks.py from {run_name}.",
        "Capacitances are in fF. Held, switching and Miller figures are means of the rising",
        "and falling whole-edge charges. The drive sequence is the written capacitance, the",
        "mean of the rising and falling charges up to the output's delay threshold.",
        "The equation-4 sum is W (CGSO + CGDO) + W Leff Cox over the devices whose gate is",
        "the pin, with the model card values that ngspice resolves at the configuration.",
        "",
        "| invariant | limit |",
        "|---|---|",
    ]
    lines += [f"| {name} | {limit} |" for name, limit in LIMITS.items()]
    lines.append("")
    configs = list(dict.fromkeys(item["config"] for item in findings))
    for config_name in configs:
        lines += [f"## {config_name}", "",
                  "| invariant | cell | pin | figures | result |", "|---|---|---|---|---|"]
        for item in findings:
            if item["config"] == config_name:
                result = "met" if item["met"] else "**broken**"
                lines.append(f"| {item['check']} | {short(item['cell'])} | {item['pin']}"
                             f" | {item['text']} | {result} |")
        lines.append("")
    return "\n".join(lines)


def pending_rows(findings):
    rows = []
    for item in findings:
        if item["met"]:
            continue
        key = f"spec:invariant:{item['check']}:{item['cell']}:{item['pin']}/{item['config']}"
        rows.append(f"{key.ljust(PENDING_WIDTH - 2)}  broken: {item['text']}")
    return rows


def write(findings, path, run_name=None):
    if run_name is None:
        run_name = report.commit()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(findings, run_name))
    return path
