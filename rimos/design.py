# Sizing file access
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SizingError(ValueError):
    pass


def design_dir(block):
    return ROOT / "designs" / block


def load_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file not found: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from error
    for key in ("kit", "block", "cells"):
        if key not in data:
            raise SizingError(f"{path}: no '{key}' entry")
    for cell, body in data["cells"].items():
        if "ports" not in body:
            raise SizingError(f"{path}: cell {cell} has no ports")
        for device in body.get("devices", []):
            for key in ("name", "type", "d", "g", "s", "b", "w", "l", "fingers"):
                if key not in device:
                    raise SizingError(f"{path}: {cell}.{device.get('name', '?')} has no '{key}'")
            if device["fingers"] < 1 or device["w"] <= 0 or device["l"] <= 0:
                raise SizingError(f"{path}: {cell}.{device['name']} has a non-positive size")
    return data
