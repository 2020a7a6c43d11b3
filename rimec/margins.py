import csv
import math
from pathlib import Path


class MarginError(Exception):
    pass


# ROWS
def rows_of(limits, config):
    """Every row of the limits and the project's configuration, with its bench and corners."""
    rows = []
    for row in limits.get("spec", []) + config.get("spec", []):
        bench = row["figure"].split(".", 1)[0]
        if "min" not in row and "max" not in row:
            raise MarginError(f"row {row['name']} has neither min nor max")
        rows.append({"name": row["name"], "bench": bench, "corners": row.get("corners"),
                     "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                     "stretch": bool(row.get("stretch"))})
    return rows


def margin(row, value):
    """Distance of value inside the row's limits, in the row's unit; negative outside."""
    if not math.isfinite(value):
        raise MarginError(f"row {row['name']}: figure {value} is not a number")
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise MarginError(f"row {row['name']} has no limit")
    return min(sides)


def margin_lost(before, after):
    """Share of the nominal margin that the change took: 0 unchanged, 1 at the limit, above 1 past it.

    A margin that was already 0 and stayed there lost nothing; one that was 0 and went below
    lost all it had and more, which reads as infinite.
    """
    if before < 0:
        raise MarginError(f"the nominal figure is already outside its limit (margin {before:g})")
    if before == 0:
        return 0.0 if after >= 0 else math.inf
    return (before - after) / before


# VALUES
def read_values(path):
    """{(row, corner): value} from a signoff values.csv; an unparsed line fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MarginError(f"{path}: cannot read ({error})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MarginError(f"{path}: no row, where and value columns")
    values = {}
    for number, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MarginError(f"{path}:{number}: value {record['value']!r} is not a number") from None
        key = (record["row"], record["where"])
        if key in values:
            raise MarginError(f"{path}:{number}: {key[0]} at {key[1]} given twice")
        values[key] = value
    return values


# COMPARISON
def compare(rows, nominal, changed):
    """One record a row and corner: both figures, both margins and the move of the margin.

    A row or corner in nominal but missing from changed is kept, with changed None, so that
    the report shows it as not measured.
    """
    records = []
    for row in rows:
        corners = sorted({where for name, where in nominal if name == row["name"]} |
                         {where for name, where in changed if name == row["name"]})
        # a bench run at more corners than a row's prints figures that the row does not judge
        if row.get("corners"):
            corners = [corner for corner in corners if corner in row["corners"]]
        for corner in corners:
            before, after = nominal.get((row["name"], corner)), changed.get((row["name"], corner))
            record = {"row": row["name"], "corner": corner, "unit": row["unit"], "nominal": before,
                      "changed": after, "stretch": row["stretch"],
                      "limit": " and ".join(text for text in (
                          f">= {row['min']:g}" if row.get("min") is not None else "",
                          f"<= {row['max']:g}" if row.get("max") is not None else "") if text)}
            record["margin_nominal"] = margin(row, before) if before is not None else None
            record["margin_changed"] = margin(row, after) if after is not None else None
            if before is not None and after is not None:
                record["move"] = record["margin_changed"] - record["margin_nominal"]
                # a row already missed at the nominal load has no margin to lose
                record["lost"] = (margin_lost(record["margin_nominal"], record["margin_changed"])
                                  if record["margin_nominal"] >= 0 else None)
            else:
                record["move"] = record["lost"] = None
            records.append(record)
    return records


def largest_moves(records, count=5):
    """The records that lost the largest share of their nominal margin, and lost some; ties keep their order."""
    moved = [record for record in records if record["lost"] is not None and record["lost"] > 0]
    return sorted(moved, key=lambda record: -record["lost"])[:count]
