import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
# Accuracy rows judge the written models. They gate what is written, so they
# never stand on the list.
ACCURACY = re.compile(r"(worst|pct|mv|error)", re.IGNORECASE)


class PendingError(Exception):
    pass


def read(path=PENDING):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from error
    return parse(text, str(path))


def parse(text, source="pending"):
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{source}:{number}: row '{parts[0]}' has no reason")
        key, reason = parts[0], parts[1].strip()
        if key in rows:
            raise PendingError(f"{source}:{number}: row '{key}' stands twice")
        rows[key] = reason
    return rows


def accuracy_rows(rows):
    found = []
    for key in rows:
        fields = key.split(":")
        if len(fields) >= 3 and fields[1] == "spec" and ACCURACY.search(fields[2]):
            found.append(key)
    return found


def check(rows):
    found = accuracy_rows(rows)
    if found:
        raise PendingError(f"accuracy rows stand on the pending list: {', '.join(found)}")
    return rows
