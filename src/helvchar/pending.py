# Pending list

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.-]+:[a-z]+(?::\S+)?)\s+(?P<reason>\S.*)$")

# accuracy gates never stand on the list: kit median, points the fit never saw, timed paths
ACCURACY = (
    re.compile(r"^[^:]+:reference(:|$)"),
    re.compile(r"^[^:]+:arcs:.*/between$"),
    re.compile(r"kit_median_error"),
    re.compile(r"^[^:]+:goals:.*(median|between|path)"),
)


class PendingError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: not a row (KEY REASON): {line.strip()}")
        rows.append((match["key"], match["reason"]))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if any(pattern.search(key) for pattern in ACCURACY)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 1

    # print every row, then refuse accuracy gates
    print(f"pending: {len(rows)} rows in {path}")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = accuracy_rows(rows)
    for key, _ in gates:
        print(f"pending: error: accuracy gate {key} stands on the list; it must be met, not listed", file=sys.stderr)
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
