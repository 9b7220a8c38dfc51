import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIGURATION = ROOT / "signoff" / "leakfit.toml"
# Accuracy rows judge the written models. They gate what is written, so they
# never stand on the list. A stretch row is a study that gates nothing, and it
# may stand there while it has no figure.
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


def study_rows(path=CONFIGURATION):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"cannot read the stretch rows of {path}: {error}") from error
    return {spec["name"] for spec in data.get("spec", []) if spec.get("stretch") is True}


def accuracy_rows(rows, studies=frozenset()):
    found = []
    for key in rows:
        fields = key.split(":")
        if len(fields) >= 3 and fields[1] == "spec" and ACCURACY.search(fields[2]) and fields[2] not in studies:
            found.append(key)
    return found


def check(rows, studies=None):
    found = accuracy_rows(rows, study_rows() if studies is None else studies)
    if found:
        raise PendingError(f"accuracy rows stand on the pending list: {', '.join(found)}")
    return rows
