"""Reading YAML with errors that name the file and the field."""
from pathlib import Path

import yaml

from . import ZapError


def load_yaml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ZapError(f"{path}: file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f" (line {mark.line + 1})" if mark else ""
        raise ZapError(f"{path}{where}: malformed YAML: {getattr(e, 'problem', e)}") from None
    if not isinstance(data, dict):
        raise ZapError(f"{path}: expected a mapping at the top level")
    return data


def need(d: dict, key: str, path: Path, where: str, types=None):
    """d[key], or a ZapError naming file and field."""
    if not isinstance(d, dict) or key not in d or d[key] is None:
        raise ZapError(f"{path}: missing field '{where}{key}'")
    v = d[key]
    if types is not None and not isinstance(v, types):
        names = "/".join(t.__name__ for t in (types if isinstance(types, tuple) else (types,)))
        raise ZapError(f"{path}: field '{where}{key}' should be {names}, got {v!r}")
    return v
