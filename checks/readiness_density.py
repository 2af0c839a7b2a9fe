#!/usr/bin/env python3
# Density rules and markers of the kit's deck

import os
import re
import sys

import klayout.rdb as krdb

EXECUTING = re.compile(r"""^\s*logger\.info\((['"])Executing rule (.+)\1\)\s*$""")
LOOP = re.compile(r"^\s*(\w+)(?:\.zip\(([^)]*)\))?\.(each|each_with_index) do \|([^|]*)\|\s*$")
INTERPOLATED = re.compile(r"#\{(\w+)\}")


class DensityError(Exception):
    pass


def array_items(lines, before, name):
    """Give the items of the last array literal assigned to name above line before."""
    for line in reversed(lines[:before]):
        found = re.match(rf"^\s*{name}\s*=\s*(?:%w\[([^\]]*)\]|\[([^\]]*)\])\s*$", line)
        if found:
            if found.group(1) is not None:
                return found.group(1).split()
            return [item.strip() for item in found.group(2).split(",")]
    raise DensityError(f"the deck assigns no array to {name}")


def integer_value(lines, before, name):
    """Give the last integer assigned to name above line before."""
    for line in reversed(lines[:before]):
        found = re.match(rf"^\s*{name}\s*=\s*(\d+)\s*$", line)
        if found:
            return int(found.group(1))
    raise DensityError(f"the deck assigns no integer to {name}")


def loop_values(lines, index, variable):
    """Give the values that a variable takes in the loop around line index.

    The variable is either a block parameter bound to an array, or a counter
    set from the loop index plus a start value."""
    for start in range(index - 1, -1, -1):
        loop = LOOP.match(lines[start])
        if loop:
            break
    else:
        raise DensityError(f"line {index + 1} of the deck names #{{{variable}}} outside a loop")
    receiver, zipped, kind, parameters = loop.groups()
    parameters = [parameter.strip() for parameter in parameters.split(",")]
    arrays = [receiver] + ([array.strip() for array in zipped.split(",")] if zipped else [])

    # a block parameter
    if variable in parameters and kind == "each" and parameters.index(variable) < len(arrays):
        return array_items(lines, start, arrays[parameters.index(variable)])

    # a counter from the loop index
    if kind == "each_with_index":
        for line in lines[start + 1:index]:
            found = re.match(rf"^\s*{variable}\s*=\s*{parameters[-1]}\s*\+\s*(\w+)\s*$", line)
            if found:
                first = integer_value(lines, start, found.group(1))
                return [str(first + step) for step in range(len(array_items(lines, start, receiver)))]
    raise DensityError(f"cannot expand #{{{variable}}} on line {index + 1} of the deck")


def deck_rules(path):
    """Give every rule that the deck logs as it executes it, in deck order."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DensityError(f"cannot read {path}: {error.strerror}")
    rules = []
    for index, line in enumerate(lines):
        found = EXECUTING.match(line)
        if not found:
            continue
        name = found.group(2)
        variables = INTERPOLATED.findall(name)
        if len(variables) > 1:
            raise DensityError(f"line {index + 1} of the deck names more than one variable: {name}")
        if variables:
            names = [name.replace(f"#{{{variables[0]}}}", value) for value in loop_values(lines, index, variables[0])]
        else:
            names = [name]
        for rule in names:
            if not re.fullmatch(r"[\w.]+", rule):
                raise DensityError(f"line {index + 1} of the deck gives the rule name '{rule}'")
            if rule not in rules:
                rules.append(rule)
    if not rules:
        raise DensityError(f"{path} logs no rule")
    return rules


def markers(path):
    """Give (rule, ratio, limit) of every marker in the report database."""
    if not os.path.isfile(path):
        raise DensityError(f"cannot read {path}")
    database = krdb.ReportDatabase("density")
    try:
        database.load(path)
    except Exception as error:
        raise DensityError(f"cannot read {path}: {str(error).splitlines()[0]}")

    # take each marker's ratio and limit from its text values
    rows = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        ratio = limit = None
        for value in item.each_value():
            text = value.string() if value.is_string() else ""
            found = re.match(r"\s*ratio_percent\s*:\s*(\S+)", text)
            if found:
                ratio = found.group(1)
            found = re.match(r"\s*limit_percent\s*:\s*(\S+)", text)
            if found:
                limit = found.group(1)
        if ratio is None or limit is None:
            raise DensityError(f"a marker of {rule} has no ratio and limit")
        rows.append((rule, ratio, limit))
    return rows


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("rules", "markers"):
        print("readiness_density: usage: readiness_density.py rules DECK.drc | markers REPORT.lyrdb")
        return 1
    try:
        if sys.argv[1] == "rules":
            rules = deck_rules(sys.argv[2])
            for rule in rules:
                print(f"rule {rule}")
            print(f"readiness_density: {len(rules)} rules in the deck")
        else:
            rows = markers(sys.argv[2])
            for rule, ratio, limit in rows:
                print(f"marker {rule} {ratio} {limit}")
            print(f"readiness_density: {len(rows)} markers read")
    except DensityError as error:
        print(f"readiness_density: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
