# ------------------------------------------------------------------
# __main__.py: layout of a built point, redrawn
# ------------------------------------------------------------------

import json
import sys
from pathlib import Path

from ..errors import UlucapError
from . import build


def main(argv):
    if len(argv) != 1:
        print("usage: python -m ulucap.layout build/POINT", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    path = folder / "design.json"
    try:
        if not path.is_file():
            raise UlucapError(f"{path} is missing; `ulucap build` writes it", 2)
        build.every_cell(json.loads(path.read_text()), folder / "layout")
    except UlucapError as error:
        print(f"ulucap layout: {error}", file=sys.stderr)
        return error.code
    print(f"wrote {folder / 'layout'}")
    return 0


sys.exit(main(sys.argv[1:]))
