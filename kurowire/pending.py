from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def pending_rows(path=PENDING):
    """Rows of the list of what is not met yet: key, then the reason after two or more spaces."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, separator, reason = line.partition("  ")
        if not separator or not reason.strip() or " " in key.strip():
            raise ValueError(f"{path}:{number}: a row is a key, two or more spaces and a reason: {line!r}")
        rows[key.strip()] = reason.strip()
    return rows
