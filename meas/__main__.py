# ============================================================================
# meas/__main__.py             post step: prints one bench's figures
# ============================================================================

import os
import sys

from .figures import BENCHES, SCALES
from .waves import MeasureError, load


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas {{{'|'.join(BENCHES)}}} [record]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("meas: SIGNOFF_DIR is not set and no record was named", file=sys.stderr)
            return 2
        path = os.path.join(folder, f"{bench}.txt")

    measure, needed = BENCHES[bench]
    try:
        figures = measure(load(path, needed, SCALES.get(bench, "time")))
    except MeasureError as error:
        print(f"meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv))
