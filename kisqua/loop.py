import os
import re
import sys
from pathlib import Path

from kisqua.lock import LockError, judge
from kisqua.waves import WaveError, print_figure, read_wrdata

RECORD = "loop.txt"
LOG = "run.log"
SIGN_LINE = re.compile(r"^\s*kvco_sign\s*=\s*(\S+)\s*$")


def read_kvco_sign(path):
    """The oscillator's gain sign as the deck printed it; every such line must agree."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LockError(f"cannot read {path}: {error}") from error
    signs = set()
    for line in text.splitlines():
        match = SIGN_LINE.match(line)
        if match:
            try:
                signs.add(float(match.group(1)))
            except ValueError:
                raise LockError(f"{path}: unreadable kvco_sign line: {line.strip()}") from None
    if not signs:
        raise LockError(f"{path}: the deck printed no kvco_sign")
    if len(signs) > 1 or not signs <= {-1.0, 1.0}:
        raise LockError(f"{path}: kvco_sign must be -1 or 1 wherever it is printed")
    return int(signs.pop())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        sign = read_kvco_sign(folder / LOG)
        result = judge(read_wrdata(folder / RECORD), sign)
        for name, value in result.figures():
            print_figure(name, value)
    except WaveError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
