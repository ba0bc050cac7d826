"""Stored corner data of tests/cases: the blocks bench's corner data with what made it."""

import argparse
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES_FOLDER = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ss_cold", "ff")

# What the corner data of the blocks bench depends on: every circuit, the channel, the bench
# configuration with its corners, and the code that writes, runs and measures the block decks.
DEPENDENCIES = ("circuits/*.sp", "circuits/tops/*.sp", "benches/channel_lines.sp",
                "signoff/stolvo.toml", "signoff/stolvo.limits.toml",
                "stolvo/blocks.py", "stolvo/lane.py", "stolvo/sources.py", "stolvo/measure.py",
                "stolvo/pipeline.py")


class StaleCaseError(ValueError):
    pass


def dependency_paths(root=ROOT):
    paths = set()
    for pattern in DEPENDENCIES:
        found = sorted(Path(root).glob(pattern))
        if not found:
            raise StaleCaseError(f"no file matches {pattern} under {root}")
        paths.update(found)
    return sorted(paths, key=lambda path: path.relative_to(root).as_posix())


def dependency_digest(root=ROOT):
    """SHA-256 over the name and bytes of every dependency, in a fixed order."""
    digest = hashlib.sha256()
    for path in dependency_paths(root):
        name = path.relative_to(root).as_posix().encode()
        content = path.read_bytes()
        digest.update(len(name).to_bytes(4, "big") + name)
        digest.update(len(content).to_bytes(8, "big") + content)
    return digest.hexdigest()


def made_by(corner):
    return f"make cases (signoff sim signoff/stolvo.toml blocks --corner {corner}, its corner_data.json)"


def stamped(data, corner, digest):
    if data.get("format") != 1 or data.get("corner") != corner:
        raise StaleCaseError(f"the blocks run gave no format-1 corner data of {corner}")
    return {**data, "made_by": made_by(corner), "depends_on": list(DEPENDENCIES),
            "depends_digest": digest}


def check_case(path, root=ROOT):
    """Raise StaleCaseError unless the stored file names its maker and matches the tree."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StaleCaseError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise StaleCaseError(f"{path}: not corner data")
    for key in ("made_by", "depends_on", "depends_digest"):
        if key not in data:
            raise StaleCaseError(f"{path}: no {key}")
    if tuple(data["depends_on"]) != DEPENDENCIES:
        raise StaleCaseError(f"{path}: made with other dependencies {data['depends_on']}")
    if data["depends_digest"] != dependency_digest(root):
        raise StaleCaseError(f"{path}: the circuits or code changed since it was made; "
                             "run make cases")
    return data


# REGENERATION

def bench_corner_data(out, corner):
    """The corner data that the blocks bench writes in its own run folder; its block runs
    leave a copy in a folder below, which is not read."""
    found = sorted(Path(out).glob(f"*/blocks/{corner}/corner_data.json"))
    if len(found) != 1:
        raise StaleCaseError(f"{out}: {len(found)} corner data files of the blocks bench at {corner}")
    return found[0]


def regenerate(corner, build):
    out = Path(build) / corner
    shutil.rmtree(out, ignore_errors=True)
    digest = dependency_digest()
    result = subprocess.run(["signoff", "sim", "signoff/stolvo.toml", "blocks", "--corner", corner,
                             "--out", str(out)], cwd=ROOT)
    if result.returncode != 0:
        raise StaleCaseError(f"the blocks bench failed at {corner}")
    if dependency_digest() != digest:
        raise StaleCaseError("the tree changed while the blocks bench ran")
    data = json.loads(bench_corner_data(out, corner).read_text())
    target = CASES_FOLDER / f"corner_{corner}.json"
    target.write_text(json.dumps(stamped(data, corner, digest), indent=1) + "\n")
    print(f"wrote {target.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.corner_cases")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cases")
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    try:
        for corner in args.corners:
            regenerate(corner, args.build)
    except StaleCaseError as error:
        print(f"corner_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
