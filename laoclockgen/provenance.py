"""Source hash of model parameter sets"""

import argparse
import hashlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The blocks, the layout script and the benches whose runs give the model its parameters
SOURCES = ("blocks/*.spice", "layout/prescaler.py", "benches/model.py", "benches/vco.py", "benches/loop.py",
           "laoclockgen/measure.py", "laoclockgen/spice.py")
LINE_PREFIX = "# sources "


class StaleParameters(RuntimeError):
    """A parameter set made from other blocks or benches than the ones in the tree."""


def source_files(root=ROOT):
    files = sorted({path for pattern in SOURCES for path in Path(root).glob(pattern) if path.is_file()})
    if not files:
        raise StaleParameters(f"no block or bench sources under {root}")
    return files


def source_hash(root=ROOT):
    """SHA-256 over the relative path and content of every source file."""
    digest = hashlib.sha256()
    for path in source_files(root):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def stamp(root=ROOT):
    """The comment line that a parameter file carries."""
    return f"{LINE_PREFIX}{source_hash(root)}"


def recorded_hash(text):
    hashes = [line[len(LINE_PREFIX):].strip() for line in text.splitlines() if line.startswith(LINE_PREFIX)]
    if len(hashes) != 1:
        raise StaleParameters(f"expected one '{LINE_PREFIX.strip()} <sha256>' line, found {len(hashes)}")
    if len(hashes[0]) != 64 or any(digit not in "0123456789abcdef" for digit in hashes[0]):
        raise StaleParameters(f"the '{LINE_PREFIX.strip()}' line holds {hashes[0]!r}, not a SHA-256 in hex")
    return hashes[0]


def check(path, root=ROOT):
    """Fail unless the file at PATH was made from the blocks and benches now in ROOT."""
    path = Path(path)
    if not path.is_file():
        raise StaleParameters(f"{path}: no such parameter file")
    try:
        recorded = recorded_hash(path.read_text())
    except UnicodeDecodeError:
        raise StaleParameters(f"{path}: not a text file") from None
    except StaleParameters as error:
        raise StaleParameters(f"{path}: {error}") from None
    current = source_hash(root)
    if recorded != current:
        raise StaleParameters(
            f"{path} was made from other blocks or benches (sources {recorded[:12]}, now {current[:12]}); "
            f"run the model bench again and copy its parameter file with benches/record.py")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("hash", "check"))
    parser.add_argument("files", nargs="*")
    options = parser.parse_args()
    if options.command == "hash":
        print(source_hash())
        return 0
    if not options.files:
        parser.error("check needs one or more parameter files")
    try:
        for name in options.files:
            check(name)
            print(f"provenance: {name} matches the blocks and benches")
    except StaleParameters as error:
        print(f"provenance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
