"""CODE and SIGNATURE of the rows that `make row` simulated, on lines of their own."""

import sys
from pathlib import Path

from .measure import MeasureError


def figure(folder, name):
    logs = sorted(Path(folder).glob("spec/*/*/post.log"))
    if len(logs) != 1:
        raise MeasureError(f"{folder} holds {len(logs)} finished runs, not one")
    for line in logs[0].read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return int(float(words[2]))
    raise MeasureError(f"{logs[0]} gives no {name}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m goucol.row FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        code = figure(folder / "conversion", "code")
        signature = figure(folder / "test_mode", "signature")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"CODE = {code}")
    print(f"SIGNATURE = {signature}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
