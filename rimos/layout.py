# Tcl sizing file for the Magic script
from pathlib import Path

from .design import load_sizing

DEVICE_KEYS = ("type", "d", "g", "s", "b", "w", "l", "fingers")


def tcl_word(value):
    text = str(value)
    return text if text and all(ch.isalnum() or ch in "._-" for ch in text) else "{" + text + "}"


def sizing_tcl(sizing, source):
    lines = [f"# written by rimos layout-params from {source}; do not edit",
             f"set block {sizing['block']}",
             f"set cells {{{' '.join(sizing['cells'])}}}"]
    for cell, body in sizing["cells"].items():
        names = [device["name"] for device in body.get("devices", [])]
        lines.append(f"set devices({cell}) {{{' '.join(names)}}}")
        lines.append(f"set ports({cell}) {{{' '.join(body['ports'])}}}")
        for device in body.get("devices", []):
            pairs = " ".join(f"{key} {tcl_word(device[key])}" for key in DEVICE_KEYS)
            lines.append(f"set device({cell},{device['name']}) {{{pairs}}}")
        for instance in body.get("instances", []):
            lines.append(f"lappend instances({cell}) {{{instance['name']} {instance['cell']} {{{' '.join(instance['pins'])}}}}}")
    return "\n".join(lines) + "\n"


def write_sizing_tcl(sizing_path, out_path):
    sizing = load_sizing(sizing_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(sizing_tcl(sizing, Path(sizing_path).name))
    return out_path
