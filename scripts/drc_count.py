"""Count the violations in KLayout report databases; exit 1 if there are any or a report is missing."""

import sys
import xml.etree.ElementTree as tree
from collections import Counter


def violations(path):
    root = tree.parse(path).getroot()
    return Counter(item.findtext("category", "").strip("'") for item in root.iter("item"))


def main(paths):
    total = 0
    for path in paths:
        try:
            found = violations(path)
        except (OSError, tree.ParseError) as error:
            print(f"{path}: no report ({error})")
            return 1
        total += sum(found.values())
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(found.items()))
        print(f"{path}: {sum(found.values())} violations{': ' + rules if rules else ''}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
