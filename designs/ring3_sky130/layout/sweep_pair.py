# Pair cell size sweep
import argparse
import concurrent.futures
import copy
import csv
import datetime
import json
import queue
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SIZING = Path("designs/ring3_sky130/sizing.json")
PAIR_TCL = ROOT / "designs" / "ring3_sky130" / "layout" / "pair.tcl"
LAYOUT_LOG = Path("build/ring3_sky130/layout.log")
GDS = Path("build/ring3_sky130/ring3_sky130.gds")
SIGNOFF = ["signoff", "run", "signoff/ring3_sky130.toml", "--only", "drc,lvs"]

PAIR_CELLS = {"ring3_stage": ("MPS", "MPC", "MD", "MCL"),
              "ring3_iface": ("MRN", "MRC", "MRP", "MON", "MOP")}
ALL_DEVICES = frozenset(name for names in PAIR_CELLS.values() for name in names)
SOURCES = ("MPS", "MRP")

# Swept values
FINGERS = tuple(range(1, 9))
WIDTHS = (0.42, 0.5, 0.63, 0.84, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
LENGTHS = (0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
SOURCE_LENGTHS = LENGTHS + (3.0, 4.0)

RULE_LINE = re.compile(r"^\s*(\*|M[A-Z]+)(?:\s+(with|without)\s+(M[A-Z]+))?\s+(fingers|w|l)\s+(is|min|max|grid)"
                       r"\s+(\S+)\s+\{.*\}\s*$")
VERDICT_LINE = re.compile(r"^(PASS|FAIL)\s+(drc|lvs)\b.*$")
REFUSAL = re.compile(r"(pair cell: .*)$")
SCRIPT_ERROR = re.compile(r"^Error parsing \"[^\"]*\": (.*)$")


class SweepError(RuntimeError):
    pass


def pair_devices(sizing, complete=True):
    devices = {}
    for cell, names in PAIR_CELLS.items():
        for device in sizing["cells"][cell]["devices"]:
            if device["name"] in names:
                devices[device["name"]] = device
    missing = ALL_DEVICES - set(devices)
    if missing and complete:
        raise SweepError("sizing file lacks pair devices " + ", ".join(sorted(missing)))
    return devices


def read_rules(path=PAIR_TCL):
    text = path.read_text()
    start = text.find("set pair_sizes {")
    if start < 0:
        raise SweepError(f"{path.name}: no pair_sizes table")
    rules = []
    for line in text[start:].splitlines()[1:]:
        if line.strip() == "}":
            return rules
        if not line.strip() or line.strip().startswith("#"):
            continue
        match = RULE_LINE.match(line)
        if not match:
            raise SweepError(f"{path.name}: rule line not readable: {line.strip()}")
        device, word, other, size, relation, value = match.groups()
        rules.append((device, size, relation, value, (word, other) if word else None))
    raise SweepError(f"{path.name}: pair_sizes has no closing brace")


# Check a rule's condition against the pair devices drawn
def holds(rule, names):
    condition = rule[4]
    return condition is None or (condition[1] in names) == (condition[0] == "with")


def describe(devices):
    return " ".join(f"{name} {device['fingers']}x{device['w']:g}/{device['l']:g}"
                    for name, device in devices.items())


# One size at a time round the committed sizing
def single_variants(sizing, rules):
    variants = [("committed", "", "", sizing)]
    for name, device in pair_devices(sizing).items():
        lengths = SOURCE_LENGTHS if name in SOURCES else LENGTHS
        for size, values in (("fingers", FINGERS), ("w", WIDTHS), ("l", lengths)):
            for value in values:
                if value == device[size]:
                    continue
                variant = copy.deepcopy(sizing)
                pair_devices(variant)[name][size] = value
                variants.append((name, size, value, variant))
    return variants


# Random sizings inside the size table, every pair device at once. The joint limits are
# left to the pair cell, which refuses a sizing that breaks one.
def bounds(rules, name, size, names=ALL_DEVICES):
    found = {}
    for rule in rules:
        device, rule_size, relation, value = rule[:4]
        if relation == "grid" or not holds(rule, names):
            continue
        if rule_size == size and (device == name or (device == "*" and (relation, "own") not in found)):
            found[relation] = float(value)
            if device == name:
                found[(relation, "own")] = True
    if "is" in found:
        return found["is"], found["is"]
    low = found.get("min", 1.0 if size == "fingers" else None)
    if low is None or "max" not in found:
        raise SweepError(f"size table gives no range for {name} {size}")
    return low, found["max"]


def sample_variant(sizing, rules, generator):
    variant = copy.deepcopy(sizing)
    devices = pair_devices(variant)
    for name, device in devices.items():
        low, high = bounds(rules, name, "fingers")
        device["fingers"] = generator.randint(int(low), int(high))
        for size in ("w", "l"):
            low, high = bounds(rules, name, size)
            device[size] = round(generator.uniform(low, high), 2)
    return variant


# Drop a device from its cell and join its source net to its drain net, keeping whichever
# of the two is a port of the cell
def drop_device(sizing, name):
    for cell in PAIR_CELLS:
        body = sizing["cells"][cell]
        device = next((item for item in body["devices"] if item["name"] == name), None)
        if device is None:
            continue
        ports = [net for net in (device["d"], device["s"]) if net in body["ports"]]
        if len(ports) != 1:
            raise SweepError(f"{name}=none would join {device['d']} and {device['s']}, and only a device with "
                             f"exactly one of its drain and source on a port of {cell} can be dropped")
        kept = ports[0]
        gone = device["s"] if kept == device["d"] else device["d"]
        body["devices"].remove(device)
        for item in body["devices"]:
            for terminal in ("d", "g", "s", "b"):
                if item[terminal] == gone:
                    item[terminal] = kept
        return
    raise SweepError(f"variant item '{name}=none' does not name a pair device")


# Sizings given on the command line as lists of DEVICE.SIZE=VALUE and DEVICE=none
def given_variant(sizing, text):
    variant = copy.deepcopy(sizing)
    for item in text.split(","):
        if item.endswith("=none") and "." not in item:
            drop_device(variant, item[:-len("=none")])
            continue
        try:
            key, value = item.split("=")
            name, size = key.split(".")
            pair_devices(variant, complete=False)[name][size] = int(value) if size == "fingers" else float(value)
        except (KeyError, ValueError) as error:
            raise SweepError(f"variant item '{item}' is not DEVICE.SIZE=VALUE or DEVICE=none "
                             f"for a pair device") from error
    return variant


# Scratch copies of the worktree
def make_slots(scratch, jobs):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.split("\0")
    slots = queue.Queue()
    for index in range(jobs):
        slot = scratch / f"slot{index}"
        if slot.exists():
            shutil.rmtree(slot)
        for name in filter(None, files):
            if (ROOT / name).is_file():
                (slot / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(ROOT / name, slot / name)
        slots.put(slot)
    return slots


# Build one variant and run sign-off on it, keeping both logs
def run_variant(slot, variant, logs):
    shutil.rmtree(slot / "build", ignore_errors=True)
    logs.mkdir(parents=True, exist_ok=True)
    (slot / SIZING).write_text(json.dumps(variant, indent=2) + "\n")
    (logs / "sizing.json").write_text(json.dumps(variant, indent=2) + "\n")
    views = subprocess.run(["make", "views"], cwd=slot, capture_output=True, text=True)
    log = (slot / LAYOUT_LOG).read_text() if (slot / LAYOUT_LOG).is_file() else ""
    (logs / "layout.log").write_text(log)
    if not (slot / GDS).is_file():
        for line in log.splitlines():
            match = REFUSAL.search(line)
            if match:
                return "refused", match.group(1)
        errors = [SCRIPT_ERROR.match(line).group(1) for line in log.splitlines() if SCRIPT_ERROR.match(line)]
        lines = errors or (views.stdout + views.stderr).strip().splitlines() or ["no output"]
        return "error", f"no GDS, make views exit {views.returncode}: {lines[-1]}"

    signoff = subprocess.run(SIGNOFF + ["-v"], cwd=slot, capture_output=True, text=True)
    (logs / "signoff.txt").write_text(signoff.stdout + signoff.stderr)
    verdicts = [line.strip() for line in signoff.stdout.splitlines() if VERDICT_LINE.match(line.strip())]
    words = {VERDICT_LINE.match(line).group(2): VERDICT_LINE.match(line).group(1) for line in verdicts}
    if set(words) != {"drc", "lvs"}:
        tail = signoff.stdout.strip().splitlines()[-1:] or ["no output"]
        return "error", f"signoff exit {signoff.returncode} without both verdict lines: {tail[0]}"
    result = "pass" if set(words.values()) == {"PASS"} else "fail"
    return result, " | ".join(verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="build pair cell size variants and run signoff drc,lvs on each")
    parser.add_argument("--out", required=True, help="CSV table to write")
    parser.add_argument("--sample", type=int, default=0, help="drawn random sizings wanted instead of the sweep")
    parser.add_argument("--seed", type=int, default=19)
    parser.add_argument("--variant", action="append", default=[],
                        help="DEVICE.SIZE=VALUE,... or DEVICE=none,... instead of the sweep")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--scratch", default=str(ROOT / "build" / "pairsweep"))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: give 1 or more scratch copies")

    sizing = json.loads((ROOT / SIZING).read_text())
    rules = read_rules()
    if args.variant:
        variants = [("given", "", text, given_variant(sizing, text)) for text in args.variant]
    elif args.sample:
        generator = random.Random(args.seed)
        variants = [("sample", "seed", f"{args.seed}.{index}", sample_variant(sizing, rules, generator))
                    for index in range(20 * args.sample)]
    else:
        variants = single_variants(sizing, rules)
    print(f"sweep: {len(variants)} variants, {len(rules)} size rows read, {args.jobs} scratch copies", flush=True)
    slots = make_slots(Path(args.scratch), args.jobs)

    def work(index, variant):
        slot = slots.get()
        try:
            return run_variant(slot, variant, Path(args.scratch) / "logs" / f"{index:03d}")
        finally:
            slots.put(slot)

    # Run in batches, so that a sample stops once enough sizings were drawn
    rows = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for start in range(0, len(variants), args.jobs):
            batch = variants[start:start + args.jobs]
            futures = [pool.submit(work, start + offset + 1, variant[3]) for offset, variant in enumerate(batch)]
            for offset, ((device, size, value, variant), future) in enumerate(zip(batch, futures)):
                result, detail = future.result()
                print(f"sweep: {start + offset + 1}/{len(variants)} {device} {size} {value}: {result}, {detail}",
                      flush=True)
                rows.append([device, size, value, describe(pair_devices(variant, complete=False)), result, detail])
            if args.sample and sum(row[4] != "refused" for row in rows) >= args.sample:
                break

    # Write the table with the command that made it
    words = sys.argv[1:] if argv is None else argv
    command = "python3 " + " ".join([str(Path(__file__).resolve().relative_to(ROOT))] + words)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    with open(args.out, "w", newline="") as handle:
        handle.write(f"# made by {command} on {today}\n")
        writer = csv.writer(handle)
        writer.writerow(["device", "size", "value", "pair sizing", "result", "signoff lines or refusal"])
        writer.writerows(rows)
    counts = {result: sum(row[4] == result for row in rows) for result in ("pass", "fail", "refused", "error")}
    print("sweep: " + ", ".join(f"{count} {result}" for result, count in counts.items()) + f", table in {args.out}")
    return 1 if counts["error"] or counts["fail"] or (args.sample and len(rows) - counts["refused"] < args.sample) else 0


if __name__ == "__main__":
    sys.exit(main())
