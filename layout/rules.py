"""Layout rule values by name, read from the kit's own technology file."""

import json
import math
import os
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_FILE = Path("libs.tech") / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


class RuleError(RuntimeError):
    pass


def tech_file() -> Path:
    """Path of the kit's sg13g2_tech.json under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layout rules cannot be read")
    return Path(pdk_root) / KIT / TECH_FILE


@cache
def _tech_params(path: Path) -> dict:
    try:
        with open(path, encoding="utf-8") as file:
            data = json.load(file)
    except FileNotFoundError:
        raise RuleError(f"the kit's technology file {path} is missing") from None
    except OSError as error:
        raise RuleError(f"cannot read the kit's technology file {path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"the kit's technology file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("techParams"), dict):
        raise RuleError(f"the kit's technology file {path} has no techParams table")
    return data["techParams"]


def rule(name: str) -> float:
    """Value of one rule of techParams, such as rule("NW_b") for NW.b."""
    path = tech_file()
    params = _tech_params(path)
    if name not in params:
        raise RuleError(f"the kit's technology file {path} has no rule {name!r}")
    value = params[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name!r} in {path} is not a number: {value!r}")
    return value
