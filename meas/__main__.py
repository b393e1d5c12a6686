# ============================================================================
# meas/__main__.py             post step: prints one bench's figures
# ============================================================================

import os
import sys

from .figures import BENCHES, LISTEN_RECORDS, SCALES
from .waves import MeasureError, load


# benches that write several records, each read from the run folder
MULTI = {"listen": LISTEN_RECORDS}


def measure_folder(records, folder):
    figures = {}
    for name, (measure, needed, scale) in records.items():
        figures.update(measure(load(os.path.join(folder, f"{name}.txt"), needed, scale)))
    return figures


def main(argv):
    benches = list(BENCHES) + list(MULTI)
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: python3 -m meas {{{'|'.join(benches)}}} [record, or folder for {'|'.join(MULTI)}]",
              file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("meas: SIGNOFF_DIR is not set and no record was named", file=sys.stderr)
            return 2
        path = folder if bench in MULTI else os.path.join(folder, f"{bench}.txt")

    try:
        if bench in MULTI:
            figures = measure_folder(MULTI[bench], path)
        else:
            measure, needed = BENCHES[bench]
            figures = measure(load(path, needed, SCALES.get(bench, "time")))
    except MeasureError as error:
        print(f"meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv))
