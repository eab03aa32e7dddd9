"""Agreement of two characterisations of one cell and corner, table point by table point."""
import json

# a point agrees within either bound
RELATIVE = 1e-3
ABSOLUTE_NS = 1e-4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class AgreementError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            results = json.load(handle)
    except OSError as error:
        raise AgreementError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise AgreementError(f"{path}: is not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(results, dict) or not isinstance(results.get("arcs"), list) or not results["arcs"]:
        raise AgreementError(f"{path}: holds no arcs")
    return results


def arcs_of(results, where):
    arcs = {}
    for arc in results["arcs"]:
        try:
            key = (arc["pin"], arc["output"])
            arcs[key] = {table: arc[table] for table in TABLES}
        except (KeyError, TypeError):
            raise AgreementError(f"{where}: an arc lacks its pin, output or one of {', '.join(TABLES)}") from None
    return arcs


def compare(old, new):
    """Every delay and transition point of new against old: the points that
    disagree, as (arc, table, i, j, old, new), and the largest difference in ns."""
    old_arcs, new_arcs = arcs_of(old, "old"), arcs_of(new, "new")
    if set(old_arcs) != set(new_arcs):
        raise AgreementError(f"the arcs differ: {sorted(old_arcs)} and {sorted(new_arcs)}")
    disagree, largest = [], 0.0
    for key, tables in old_arcs.items():
        for table, rows in tables.items():
            other = new_arcs[key][table]
            if len(rows) != len(other) or any(len(row) != len(row_new) for row, row_new in zip(rows, other)):
                raise AgreementError(f"{key[0]} to {key[1]}: the {table} tables differ in size")
            for i, (row, row_new) in enumerate(zip(rows, other)):
                for j, (value, value_new) in enumerate(zip(row, row_new)):
                    if not all(isinstance(number, (int, float)) for number in (value, value_new)):
                        raise AgreementError(f"{key[0]} to {key[1]}: {table}[{i}][{j}] is not a number")
                    difference = abs(value_new - value)
                    largest = max(largest, difference)
                    if difference > ABSOLUTE_NS and difference > RELATIVE * abs(value):
                        disagree.append((f"{key[0]} to {key[1]}", table, i, j, value, value_new))
    return disagree, largest
