"""Reading sizing records."""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_SIZES = ROOT / "design" / "cells.sizes.json"


class SizingError(ValueError):
    """A sizing record that is missing, unreadable or incomplete."""


def load(path=CELL_SIZES, need=()):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing record {path} is missing") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing record {path} is not valid JSON: {error}") from None
    missing = [key for key in need if key not in record]
    if missing:
        raise SizingError(f"sizing record {path} has no entry for {', '.join(missing)}")
    return record
